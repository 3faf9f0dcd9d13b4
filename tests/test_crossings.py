"""Cases, limits, verdicts and decks of the crossings."""

import tomllib
from pathlib import Path

import pytest

from lepsizer import crossings
from lepsizer.crossings import Case, CrossingError, Limit

ROOT = Path(__file__).parent.parent

TYPICAL = """* run at tt, 3 V, 27 C, res typ, cap typ
.lib kit/models/cornerMOSlv.lib mos_tt
.lib kit/models/cornerMOShv.lib mos_tt
.lib kit/models/cornerRES.lib res_typ
.lib kit/models/cornerCAP.lib cap_typ
.lib kit/models/cornerHBT.lib hbt_typ
.option seed=1 reltol=1e-5
.temp 27
.param vdd=3.0
.include cells.spice
Vdd vdd 0 {vdd}
.param vdd=3.0
.end
"""


# Cases

def test_cases_of_the_plan():
    names = [case.name for case in crossings.CASES]
    assert len(names) == len(set(names)) == 13
    assert {case.vdd for case in crossings.CASES} == {3.0, 3.3, 3.6}
    skewed = [case for case in crossings.CASES if case.corner is None]
    assert {(case.process, case.res, case.temperature) for case in skewed} == {
        (mos, rc, temperature) for mos in ("sf", "fs") for rc in ("wcs", "bcs") for temperature in (-40, 125)}


def test_each_corner_case_shares_process_and_passives_with_its_corner():
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())["corner"]}
    for case in crossings.CASES:
        if case.corner is None:
            continue
        corner = corners[case.corner]
        assert (corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")) == (case.process, case.res, case.cap)


# Limits and verdicts

def test_limits_of_the_specification():
    found = crossings.limits()
    assert found["biquad_ac.q"] == Limit("q", 4.75, 5.25)
    assert found["opamp_ac.dc_gain_db"].low == 60 and found["opamp_ac.dc_gain_db"].high is None
    assert found["biquad_ac.f0_error_pct"].stretch
    # sigma/mean of samples says nothing of one run
    assert "bias_dc.i_branch1_ua" not in found
    assert found["opamp_dc.offset_mv"].statistic == "3sigma"


@pytest.mark.parametrize("value, verdict", [(5.2501, "missed"), (5.2499, "met"), (4.7499, "missed"), (4.7501, "met")])
def test_value_just_past_each_limit(value, verdict):
    assert crossings.judge(value, Limit("q", 4.75, 5.25)) == verdict


@pytest.mark.parametrize("value, verdict", [(59.99, "missed"), (60.01, "met")])
def test_one_sided_limit(value, verdict):
    assert crossings.judge(value, Limit("opamp_dc_gain", 60, None)) == verdict


def test_stretch_row_is_reported_apart():
    assert crossings.judge(20.2, Limit("f0_untrimmed", -5, 5, stretch=True)) == "stretch missed"


def test_missing_value_fails_the_case():
    rows = [("case", "biquad_ac", "", "q", None), ("case", "biquad_ac", "", "bp_gain_error_pct", 0.2)]
    judged = crossings.verdicts(rows, crossings.limits())
    assert [row[-1] for row in judged] == ["no value", "met"]
    assert crossings.failures(judged) == [judged[0]]


def test_figure_without_row():
    assert crossings.judge(8.1, None) == "no row"


def test_garbled_specification_fails(tmp_path):
    text = (ROOT / "signoff" / "biquad.limits.toml").read_text().replace("max = 300", 'max = "300"', 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CrossingError, match="not a number"):
        crossings.limits(path)


# Logs and run folders

def test_figures_of_a_log():
    log = "q = 5.01\nbp_gain_error_pct = nan\n"
    assert crossings.figures_of(log, ("q", "bp_gain_error_pct", "f0_error_pct")) == {
        "q": 5.01, "bp_gain_error_pct": None, "f0_error_pct": None}


@pytest.mark.parametrize("name, ramp", [("ss_cold_ramp_1m_temp_-40.0_vdd_3.0", "1m"), ("tt_temp_-40.0_vdd_3.0", None),
                                        ("tt_vdd_3.0_ramp_10u", "10u"), ("ss_cold_ramp_1u_temp_-40.0_vdd_3.0", "1u")])
def test_ramp_of_a_run_folder(name, ramp):
    assert crossings.ramp_of(name) == ramp


def test_empty_bench_folder_fails(tmp_path):
    with pytest.raises(CrossingError, match="holds no run"):
        crossings.run_folders(tmp_path, "biquad_ac")


# Skewed decks

def test_skewed_deck_from_the_typical():
    case = Case("sf_wcs_cold", "sf", "wcs", "wcs", -40, 3.0, None)
    deck = crossings.skewed_deck(TYPICAL, case)
    assert "cornerMOSlv.lib mos_sf\n" in deck and "cornerMOShv.lib mos_sf\n" in deck
    assert "cornerRES.lib res_wcs\n" in deck and "cornerCAP.lib cap_wcs\n" in deck
    assert "mos_tt" not in deck and "hbt_typ" in deck
    assert ".temp -40\n" in deck and ".temp 27" not in deck
    assert deck.count(".param vdd=3\n") == 2


@pytest.mark.parametrize("old, says", [
    (".lib kit/models/cornerCAP.lib cap_typ\n", "sections"),
    (".temp 27\n", "no line .temp"),
])
def test_garbled_typical_deck_fails(old, says):
    with pytest.raises(CrossingError, match=says):
        crossings.skewed_deck(TYPICAL.replace(old, ""), crossings.CASES[-1])


def test_headroom_deck_on_the_typical_header(tmp_path):
    (tmp_path / "run.sp").write_text(TYPICAL.replace("Vdd vdd 0 {vdd}\n", "Vdd vdd 0 {vdd}\nXopamp_dc_body\n"))
    deck = crossings.headroom_template(tmp_path)
    assert deck.startswith(TYPICAL.split(".include cells.spice")[0])
    assert "Xopamp_dc_body" not in deck and 'echo "tail_v = $&tail_v"' in deck


def test_headroom_without_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text(TYPICAL.replace(".include cells.spice\n", ""))
    with pytest.raises(CrossingError, match="includes no cells.spice"):
        crossings.headroom_template(tmp_path)
