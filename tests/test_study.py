"""Statistics, sample files and kit set-up of the Monte Carlo study."""

import math
from pathlib import Path

import pytest

from lepsizer import biquad, spice, study, target
from lepsizer.study import Limit, StudyError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
WINDOW = Limit(-10.0, 10.0)


# Statistics by hand

def test_statistics_by_hand():
    found = study.summarise([(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0), (5, 5.0)], WINDOW)
    # sigma = sqrt(2.5); chi-square 5% point of 4 degrees of freedom 0.710723
    bound = math.sqrt(2.5) * math.sqrt(4 / 0.710723)
    assert (found.count, found.mean, found.sigma) == (5, 3.0, pytest.approx(1.5811388))
    assert found.sigma_upper == pytest.approx(bound, rel=1e-5)
    assert (found.low, found.high) == (pytest.approx(3 - 3 * bound), pytest.approx(3 + 3 * bound))
    # the high side is past the limit by 4.2532 of a 20 wide window
    assert found.left == pytest.approx((10 - 3 - 3 * bound) / 20)
    assert found.outside == 0


def test_bound_of_sixty_samples():
    # chi-square 5% point of 59 degrees of freedom 42.3393
    assert study.sigma_bound(1.0, 60) == pytest.approx(math.sqrt(59 / 42.3393), rel=1e-5)


@pytest.mark.parametrize("samples", [[(7, 2.5), (3, -1.0), (5, 0.5)], [(5, 0.5), (3, -1.0), (7, 2.5)]])
def test_least_and_greatest_in_both_orders(samples):
    found = study.summarise(samples, WINDOW)
    assert found.least == (3, -1.0)
    assert found.greatest == (7, 2.5)


@pytest.mark.parametrize("value, outside", [(10.001, 1), (9.999, 0), (-10.001, 1), (-9.999, 0)])
def test_sample_just_past_each_limit(value, outside):
    assert study.summarise([(1, 0.0), (2, value)], WINDOW).outside == outside


def test_one_sided_limit():
    found = study.summarise([(1, 100.0), (2, 110.0)], Limit(None, 300.0))
    assert found.left == pytest.approx((300 - found.high) / 300)
    assert found.outside == 0


def test_sigma_over_mean_row():
    found = study.summarise([(1, 4.9), (2, 5.1)], Limit(None, 0.01, "sigma/mean"))
    assert found.low == found.high == pytest.approx(study.sigma_bound(math.sqrt(0.02), 2) / 5.0)
    assert found.outside is None


@pytest.mark.parametrize("left, short", [(0.099, True), (0.101, False)])
def test_window_just_short(left, short):
    # mean + 3 bound lands so that the share left is just under or just over a tenth
    high = 10 - 20 * left
    summary = study.Summary(60, 0.0, 1.0, (1, 0.0), (2, 0.0), 0, 1.0, -high, high, study.window_left(-high, high, WINDOW))
    assert (study.short({"row": summary}) == ["row"]) == short


@pytest.mark.parametrize("samples", [[(1, 1.0)], [(1, 1.0), (2, math.nan)], [(1, 1.0), (2, "2")]])
def test_too_few_or_bad_samples_fail(samples):
    with pytest.raises(StudyError):
        study.summarise(samples, WINDOW)


# Runs of signoff sim

def sample_folder(root, corner, number, seed, log):
    folder = root / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed} reltol=1e-5\n")
    (folder / "run.log").write_text(log)


def test_samples_with_their_seeds(tmp_path):
    sample_folder(tmp_path, "tt", 1, 1, "offset_mv = -1.25\n")
    sample_folder(tmp_path, "tt", 2, 2, "note = 3\noffset_mv = 0.5\n")
    assert study.read_samples(tmp_path, "tt", ("offset_mv",), 2) == [(1, 1, {"offset_mv": -1.25}),
                                                                    (2, 2, {"offset_mv": 0.5})]


@pytest.mark.parametrize("log, says", [
    ("idd_ua = 40\n", "printed no offset_mv"),
    ("offset_mv = 1.2.3\n", "is not a number"),
    ("offset_mv = nan\n", "is not finite"),
    ("offset_mv = 1\noffset_mv = 2\n", "2 times"),
    ("", "printed no offset_mv"),
])
def test_garbled_run_fails(tmp_path, log, says):
    sample_folder(tmp_path, "tt", 1, 1, log)
    with pytest.raises(StudyError, match=says):
        study.read_samples(tmp_path, "tt", ("offset_mv",), 1)


def test_missing_sample_fails(tmp_path):
    sample_folder(tmp_path, "tt", 1, 1, "offset_mv = 1\n")
    sample_folder(tmp_path, "tt", 3, 3, "offset_mv = 1\n")
    with pytest.raises(StudyError, match="not 1 to 2"):
        study.read_samples(tmp_path, "tt", ("offset_mv",), 2)


def test_run_without_log_fails(tmp_path):
    sample_folder(tmp_path, "tt", 1, 1, "offset_mv = 1\n")
    (tmp_path / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(StudyError, match="run.log not found"):
        study.read_samples(tmp_path, "tt", ("offset_mv",), 1)


# Sample files

def test_sample_file_round_trip(tmp_path):
    path = tmp_path / "samples.csv"
    study.write_samples(path, [("tt", 1, 1, "q", "4.99"), ("tt", 2, 2, "q", "5.01")])
    assert study.load_samples(path) == {("tt", "q"): [(1, 4.99), (2, 5.01)]}


@pytest.mark.parametrize("text, says", [
    ("corner,sample,seed,figure,value\ntt,1,1,q,4.9x9\n", "cannot read"),
    ("corner,sample,seed,figure,value\ntt,1,1,q,\n", "a field is missing"),
    ("corner,sample,seed,figure,value\ntt,1,1,q\n", "a field is missing"),
    ("corner,sample,seed,figure,value\ntt,1,1,q,inf\n", "not finite"),
    ("corner,seed,figure,value\ntt,1,q,4.99\n", "the header"),
    ("corner,sample,seed,figure,value\n", "no sample"),
])
def test_garbled_sample_file_fails(tmp_path, text, says):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(StudyError, match=says):
        study.load_samples(path)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        study.load_samples(tmp_path / "none.csv")


# Limits from the specification

def test_limits_of_the_specification():
    found = study.limits()
    assert found["biquad_ac.q"] == Limit(4.75, 5.25, None, ("q", "q_mismatch"), False)
    assert found["opamp_dc.offset_mv"].statistic == "3sigma"
    assert (found["bias_dc.i_branch2_ua"].high, found["bias_dc.i_branch2_ua"].statistic) == (0.01, "sigma/mean")
    assert found["biquad_ac.f0_error_pct"].stretch


@pytest.mark.parametrize("old, new, says", [
    ('figure = "biquad_op.idd_ua"', 'figure = "biquad_op.idd_ma"', "no row on biquad_op.idd_ua"),
    ('max = 300', 'max = "300"', "not a number"),
    ('statistic = "sigma/mean"\ncell = "bias"\nabout = "bias current delivered to op-amp 1',
     'statistic = "sigma"\ncell = "bias"\nabout = "bias current delivered to op-amp 1', "statistic"),
])
def test_garbled_specification_fails(tmp_path, old, new, says):
    text = (ROOT / "signoff" / "biquad.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=says):
        study.limits(path)


# Predictions

def test_f0_sigma_from_the_kit_by_hand():
    # rppd sheet and cap_cmim area, 3.3% each in the kit's statistical sections, through f0 = 1/(2 pi R8 C1)
    assert study.stat_sigma("resistors_stat.lib", "mc_rsh_rppd") == 0.033
    assert study.stat_sigma("capacitors_stat.lib", "mc_cap_carea") == 0.033
    sizing = biquad.draw(target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))
    assert study.f0_process_sigma_pct(sizing) == pytest.approx(100 * math.hypot(0.033, 0.033), abs=0.05)


def test_cmim_mismatch_by_hand():
    # 1% over the square root of the area in um^2
    assert study.cmim_mismatch(20e-6, 20e-6) == pytest.approx(0.05)
    assert study.cmim_mismatch(5e-6, 20e-6) == pytest.approx(0.1)


# Kit set-up (design review, finding 14)

def probe_runs(tmp_path, order, seeds=(1, 2)):
    return spice.run_all(study.probe_decks(list(seeds), order), 2, tmp_path)


def test_two_seeds_differ(tmp_path):
    first, second = probe_runs(tmp_path, study.ORDER)
    assert first.measures["id1"] != second.measures["id1"]
    assert first.measures["c1"] != second.measures["c1"]
    study.check_probes([first, second], [1, 2])


def test_statistical_sections_first_draw_nothing(tmp_path):
    runs = probe_runs(tmp_path, ("stat", "mismatch"))
    with pytest.raises(StudyError, match="did not act"):
        study.check_probes(runs, [1, 2])


@pytest.mark.xfail(reason="listed miss: cap_cmim loses its mismatch when the statistical sections follow",
                   strict=True)
def test_alike_capacitors_differ_over_process_and_mismatch(tmp_path):
    (run,) = probe_runs(tmp_path, study.ORDER, seeds=(1,))
    assert run.measures["c1"] != run.measures["c2"]


@pytest.mark.parametrize("sigma, fails", [(2.99, True), (3.01, False)])
def test_f0_spread_just_under_three_percent_fails(sigma, fails):
    summary = study.Summary(60, 0.0, sigma, (1, 0.0), (2, 0.0), 0, sigma, 0.0, 0.0, 0.5)
    if fails:
        with pytest.raises(StudyError, match="under 3%"):
            study.check_f0_spread(summary)
    else:
        study.check_f0_spread(summary)
