import shutil
from pathlib import Path

import pytest

from lepsizer import kit, netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_good_netlist_lists_devices():
    text = (CASES / "netlist_good.spice").read_text()
    assert netlist.check(text, "opamp") == ["XM1", "XR1", "XC1"]


@pytest.mark.parametrize("case, words", [
    ("netlist_garbled", "cannot read the number '\\?'"),
    ("netlist_unknown_device", "unknown device"),
    ("netlist_truncated", "has no .ends"),
    ("netlist_unconnected", "unconnected pin"),
    ("netlist_wrong_pins", "has 3 nets"),
])
def test_bad_netlist_fails(case, words):
    text = (CASES / f"{case}.spice").read_text()
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.check(text, "opamp")


def test_other_cell_name_fails():
    text = (CASES / "netlist_good.spice").read_text()
    with pytest.raises(netlist.NetlistError, match="no .subckt bias"):
        netlist.check(text, "bias")


def test_empty_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.check("", "opamp")


def test_opamp_schematic_netlists(tmp_path):
    output = tmp_path / "opamp.spice"
    netlist.build(ROOT / "xschem" / "opamp.sch", output)
    devices = netlist.check(output.read_text(), "opamp")
    assert sorted(devices) == sorted(["XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8", "XR1", "XC1"])


def test_missing_symbol_fails_and_writes_nothing(tmp_path):
    text = (ROOT / "xschem" / "opamp.sch").read_text()
    text = text.replace("sg13g2_pr/sg13_hv_nmos.sym} 260 -100", "sg13g2_pr/nokit_nmos.sym} 260 -100")
    schematic = tmp_path / "opamp.sch"
    schematic.write_text(text)
    output = tmp_path / "out" / "opamp.spice"
    with pytest.raises(netlist.NetlistError, match="IS MISSING"):
        netlist.build(schematic, output)
    assert not output.exists()


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.build(tmp_path / "opamp.sch", tmp_path / "opamp.spice")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="xschem is not on PATH"):
        netlist.build(ROOT / "xschem" / "opamp.sch", tmp_path / "opamp.spice")
    assert not (tmp_path / "opamp.spice").exists()


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        netlist.build(ROOT / "xschem" / "opamp.sch", tmp_path / "opamp.spice")
    assert not (tmp_path / "opamp.spice").exists()


def test_wrong_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2 not found"):
        kit.xschemrc()
    with pytest.raises(kit.KitError, match="models of nokit not found"):
        kit.models("nokit")


def test_main_reports_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert netlist.main([str(ROOT / "xschem" / "opamp.sch"), str(tmp_path / "opamp.spice")]) == 1
    assert "ihp-sg13g2 not found" in capsys.readouterr().err
    assert not (tmp_path / "opamp.spice").exists()


def test_xschem_is_on_path():
    assert shutil.which("xschem")


@pytest.mark.parametrize("text, number", [
    ("60u", 60e-6), ("0.5e-6", 0.5e-6), ("1meg", 1e6), ("2", 2.0), ("35e-6", 35e-6), ("1.5p", 1.5e-12)])
def test_number(text, number):
    assert netlist.number(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "u60", "1..2", "?", "--1"])
def test_number_garbled(text):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text)


# cells of ours inside a top cell

def hierarchy(old="", new=""):
    return (CASES / "netlist_hierarchy.spice").read_text().replace(old, new)


def test_own_cell_counts_as_device():
    assert netlist.check(hierarchy(), "top") == ["xA", "xB", "XR1"]


def test_own_cell_with_wrong_pins_fails():
    with pytest.raises(netlist.NetlistError, match="xB has 3 nets, buffer needs 4"):
        netlist.check(hierarchy("xB VDD VSS mid OUT buffer", "xB VDD mid OUT buffer"), "top")


def test_undefined_cell_fails():
    with pytest.raises(netlist.NetlistError, match="unknown device in top: xB inverter"):
        netlist.check(hierarchy("xB VDD VSS mid OUT buffer", "xB VDD VSS mid OUT inverter"), "top")
