import math

import pytest

from lepsizer import devices, kit, model, spice

RESISTANCE = 796e3
WIDTH = 0.5e-6
FREQUENCY = 1e6


def chain_deck(units):
    length = devices.rppd_length(RESISTANCE / units, WIDTH)
    nodes = ["in"] + [f"n{k}" for k in range(1, units)] + ["out"]
    lines = [f"* rppd chain of {units}", ".lib cornerRES.lib res_typ", "vin in 0 dc 0 ac 1", "vsense out 0 dc 0"]
    lines += [f"xr{k} {nodes[k]} {nodes[k + 1]} 0 rppd w={WIDTH:.6g} l={length:.6g} m=1 b=0" for k in range(units)]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let phase_rad = cph(i(vsense))", "let magnitude = abs(i(vsense))",
              'echo "phase_rad = $&phase_rad"', 'echo "magnitude = $&magnitude"', ".endc", ".end"]
    return spice.Deck(f"rppd_chain_{units}", "\n".join(lines) + "\n", measures=("phase_rad", "magnitude"))


@pytest.fixture(scope="module")
def phases(tmp_path_factory):
    root = tmp_path_factory.mktemp("rppd")
    results = spice.run_all([chain_deck(1), chain_deck(16)], 2, root)
    return [result.measures["phase_rad"] for result in results]


def test_single_rppd_has_no_distributed_delay(phases):
    assert abs(phases[0]) < 1e-3


def test_chain_delay_matches_body_capacitance(phases):
    units = 16
    body = model.rppd_body_capacitance(RESISTANCE, WIDTH, units)
    expected = -2 * math.pi * FREQUENCY * RESISTANCE * body / 6 * (units ** 2 - 1) / units ** 2
    assert phases[1] == pytest.approx(expected, rel=0.1)


def resistance_deck(name, width, length):
    lines = [f"* rppd {width:g} x {length:g}", ".lib cornerRES.lib res_typ", "v1 a 0 1",
             f"xr1 a 0 0 rppd w={width:.6g} l={length:.6g} m=1 b=0",
             ".control", "op", "let ohm = -1/i(v1)", 'echo "ohm = $&ohm"', ".endc", ".end"]
    return spice.Deck(name, "\n".join(lines) + "\n", measures=("ohm",))


def test_resistance_agrees_with_ngspice(tmp_path):
    shapes = [(0.5e-6, 10e-6), (0.5e-6, 100e-6), (1e-6, 100e-6), (4e-6, 20e-6)]
    decks = [resistance_deck(f"rppd_{index}", *shape) for index, shape in enumerate(shapes)]
    for shape, result in zip(shapes, spice.run_all(decks, 2, tmp_path)):
        assert devices.rppd_resistance(*shape) == pytest.approx(result.measures["ohm"], rel=1e-3), shape


def test_length_inverts_resistance():
    length = devices.rppd_length(6.62e3, 0.5e-6)
    assert devices.rppd_resistance(0.5e-6, length) == pytest.approx(6.62e3)


def test_resistance_below_heads_fails():
    with pytest.raises(devices.DeviceError, match="below the heads"):
        devices.rppd_length(100.0, 0.5e-6)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2 not found"):
        devices.rppd_sheet()


def test_mismatch_coefficients():
    assert devices.mos_mismatch("sg13_hv_nmos") == (0.007, 0.005)
    assert devices.mos_mismatch("sg13_hv_pmos") == (0.0045, 0.004)
    with pytest.raises(devices.DeviceError):
        devices.mos_mismatch("nokit_nmos")


def test_corner_sections():
    assert devices.cmim_density() == pytest.approx(1.5e-3)
    assert devices.cmim_density("bcs") == pytest.approx(0.9 * 1.5e-3)
    assert devices.rppd_sheet("wcs") > devices.rppd_sheet() > devices.rppd_sheet("bcs")
    with pytest.raises(devices.DeviceError, match="section cap_nokit"):
        devices.cmim_density("nokit")


@pytest.mark.parametrize("text", ["1.5E-15*x", "__import__('os')", "1.5e-15 +", ""])
def test_arithmetic_refuses_garbled(text):
    with pytest.raises(devices.DeviceError):
        devices.arithmetic(text)
