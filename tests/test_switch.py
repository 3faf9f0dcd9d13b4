"""The trim switch bench against a hand estimate, and its refusals."""

import math

import pytest

from lepsizer import spice, switch

LOG = """No. of Data Rows : 1
ron_ohm = 2796.12
ron_low_ohm = 2564.45
ron_high_ohm = 3247.47
con_ff = 9.26939
coff_ff = 1.44864
"""


def hand_ron(width_um, vdd=3.3):
    # Square-law triode conductance of both devices. KP and threshold are round figures for 3.3 V devices,
    # the threshold raised by the body effect at VCM, and good to about 30%.
    kp_n, kp_p, threshold = 180e-6, 50e-6, 1.0
    vcm = vdd / 2
    ratio = width_um / switch.LENGTH_UM
    return 1 / (kp_n * ratio * (vdd - vcm - threshold) + kp_p * switch.PMOS_RATIO * ratio * (vcm - threshold))


def test_one_width_at_tt(tmp_path):
    figures = switch.characterise(1, workers=1, root=tmp_path, cases=("tt",))["tt"]
    print(f"Ron {figures['ron_ohm']:.0f} ohm, hand {hand_ron(1):.0f} ohm, "
          f"Con {figures['con_ff']:.2f} fF, Coff {figures['coff_ff']:.2f} fF")
    assert 0.7 < figures["ron_ohm"] / hand_ron(1) < 1.3
    assert figures["con_ff"] > figures["coff_ff"] > 0


@pytest.mark.parametrize("widths", [(1, 4), (4, 1)])
def test_ron_falls_with_width_in_either_order(tmp_path, widths):
    rows = switch.table(widths, workers=4, root=tmp_path)
    assert [row["wn_um"] for row in rows] == [width for width in widths for _ in switch.CASES]
    for case in switch.CASES:
        ron = {row["wn_um"]: row["ron_ohm"] for row in rows if row["case"] == case}
        assert 3 < ron[1] / ron[4] < 5, case


def test_log_figures():
    assert switch.figures(LOG) == {"ron_ohm": 2796.12, "ron_low_ohm": 2564.45, "ron_high_ohm": 3247.47,
                                   "con_ff": 9.26939, "coff_ff": 1.44864}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("con_ff = 9.26939\n", ""), "con_ff missing"),
    (LOG.replace("9.26939", "9.2x6"), "con_ff = 9.2x6 is not a number"),
    (LOG.replace("2796.12", "nan"), "ron_ohm = nan is not a positive"),
    (LOG.replace("1.44864", "-1.44864"), "coff_ff = -1.44864 is not a positive"),
    ("", "ron_ohm missing")])
def test_bad_log_is_refused(log, message):
    with pytest.raises(switch.SwitchError, match=message):
        switch.figures(log, "run")


@pytest.mark.parametrize("width", [0, -1, math.nan, math.inf, True, "1"])
def test_width_is_refused(tmp_path, width):
    with pytest.raises(switch.SwitchError, match="width"):
        switch.table([width], workers=1, root=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("arguments, message", [
    (dict(widths_um=[1, 2, 1]), "widths repeat"),
    (dict(widths_um=[]), "no width"),
    (dict(widths_um=[1], workers=5), "workers"),
    (dict(widths_um=[1], workers=0), "workers"),
    (dict(widths_um=[1], cases=["tt", "sf"]), "unknown case sf")])
def test_arguments_are_refused(tmp_path, arguments, message):
    with pytest.raises(switch.SwitchError, match=message):
        switch.table(root=tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


def test_bench_without_size_line(tmp_path, monkeypatch):
    bench = tmp_path / "trim_switch.sp"
    bench.write_text(switch.BENCH.read_text().replace(".param wn=1u wp=2u l=0.45u ngn=1 ngp=1\n", ""))
    monkeypatch.setattr(switch, "BENCH", bench)
    with pytest.raises(switch.SwitchError, match="holds 0 lines"):
        switch.deck(1, "tt")


def test_ngspice_error_is_raised(tmp_path, monkeypatch):
    bench = tmp_path / "trim_switch.sp"
    bench.write_text(switch.BENCH.read_text().replace("sg13_hv_pmos w=", "sg13_hv_pmosx w="))
    monkeypatch.setattr(switch, "BENCH", bench)
    with pytest.raises(spice.SpiceError, match="ngspice"):
        switch.characterise(1, workers=1, root=tmp_path / "runs", cases=("tt",))
