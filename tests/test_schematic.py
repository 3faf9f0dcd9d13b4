import re
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from lepsizer import biquad, netlist, schematic, target
from lepsizer.schematic import SchematicError

ROOT = Path(__file__).parent.parent
CELLS = ("opamp.sym", "opamp.sch", "bias.sym", "bias.sch", "biquad.sym")


@pytest.fixture(scope="module")
def sizing():
    return biquad.draw(target.load(ROOT / "targets" / "bandpass_10k_q5.toml"))


def sizing_record(sizing):
    return {"biquad": {"elements": {name: asdict(element) for name, element in sizing.elements().items()}}}


def devices_by_name(circuit):
    return {device.name.lower(): (device.nets, device.model, device.params) for device in circuit.devices}


# missing or garbled records

@pytest.mark.parametrize("record", [{}, {"opamp": {}}, {"biquad": {}}, {"biquad": None}, None])
def test_record_without_biquad_fails(record):
    with pytest.raises(SchematicError, match="has no biquad elements"):
        schematic.draw(record)


@pytest.mark.parametrize("name", ["R1", "Rz2", "C2", "Cx"])
def test_record_missing_element_fails(sizing, name):
    record = sizing_record(sizing)
    del record["biquad"]["elements"][name]
    with pytest.raises(SchematicError, match=f"has no element {name}$"):
        schematic.draw(record)


def test_element_without_length_fails(sizing):
    record = sizing_record(sizing)
    del record["biquad"]["elements"]["R8"]["length"]
    with pytest.raises(SchematicError, match="R8"):
        schematic.draw(record)


# netlist of the generated drawing

def test_generated_schematic_netlists_as_subcircuit(tmp_path, sizing):
    for name in CELLS:
        shutil.copy(ROOT / "xschem" / name, tmp_path / name)
    (tmp_path / "biquad.sch").write_text(schematic.draw(sizing_record(sizing)))
    built = netlist.build(tmp_path / "biquad.sch", tmp_path / "biquad.spice")

    found = netlist.parse(built.read_text(), built.name)["biquad"]
    expected = netlist.parse(biquad.subcircuit(sizing))["biquad"]
    assert found.ports == biquad.PORTS
    assert len(expected.devices) == len(biquad.device_lines(sizing)) + 4
    assert devices_by_name(found) == devices_by_name(expected)


# committed drawing

def test_committed_schematic_names_every_instance(sizing):
    text = (ROOT / "xschem" / "biquad.sch").read_text()
    names = set(re.findall(r"^C \{.*?\{name=([^\s}]+)", text, re.MULTILINE))
    assert set(biquad.instances(sizing)) <= names
