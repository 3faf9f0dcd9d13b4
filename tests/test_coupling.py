import os
import subprocess
import sys
from pathlib import Path

import pytest

from lepsizer import coupling, model
from lepsizer.coupling import CouplingError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

CLEAN = {"c_hp_n1_ff": 1.7, "c_bp_n2_ff": 1.2, "c_lp_n1_ff": 3.6, "net_ff": 0.7,
         "wiring_n0_ff": 2.0, "wiring_p0_ff": 2.25, "wiring_n1_ff": 12.65, "wiring_n2_ff": 4.05,
         "c_bp_n1_ff": 3.0, "c_lp_n2_ff": 0.6, "c_lp_n0_ff": 0.5, "c_hp_n0_ff": 0.0,
         "c_hp_n2_ff": 0.0, "c_n0_n1_ff": 0.0, "c_n0_n2_ff": 0.0, "wiring_r8_ff": 1.0, "wiring_r9_ff": 0.0}


def figures(name):
    return coupling.read(CASES / f"coupling_{name}.spice").figures()


def printed(text):
    lines = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in lines}


def test_clean_netlist():
    found = figures("clean")
    assert list(found) == list(CLEAN)
    for name, value in CLEAN.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("name, hp, bp, lp, net", [
    ("net_high", 3.0, 2.0, 9.05, 4.05),
    ("net_low", 2.55, 2.5, 1.0, -4.05),
])
def test_net_just_past_the_bound(name, hp, bp, lp, net):
    found = figures(name)
    assert (found["c_hp_n1_ff"], found["c_bp_n2_ff"], found["c_lp_n1_ff"]) == pytest.approx((hp, bp, lp))
    assert found["net_ff"] == pytest.approx(lp - hp - bp)
    assert found["net_ff"] == pytest.approx(net)
    assert abs(found["net_ff"]) > 4


def test_both_orders_of_the_nodes():
    found = figures("orders")
    assert (found["c_hp_n1_ff"], found["c_bp_n2_ff"], found["c_lp_n1_ff"]) == pytest.approx((3.0, 4.5, 6.25))


def test_hp_into_a2_and_between_virtual_grounds():
    # HP to A2- is no capacitance to ground
    found = figures("virtual_pairs")
    assert (found["c_hp_n2_ff"], found["c_n0_n1_ff"], found["c_n0_n2_ff"]) == pytest.approx((13.5, 1.5, 2.25))
    assert (found["wiring_n0_ff"], found["wiring_n1_ff"], found["wiring_n2_ff"]) == pytest.approx((3.75, 1.5, 15.75))
    assert found["c_bp_n2_ff"] == found["net_ff"] == 0.0


def test_capacitors_between_one_pair_add():
    assert figures("repeated")["c_hp_n1_ff"] == pytest.approx(3.875)


def test_pieces_count_as_their_net():
    found = figures("pieces")
    assert found["c_hp_n1_ff"] == pytest.approx(15.0)
    assert found["c_bp_n2_ff"] == pytest.approx(0.75)


def test_nets_inside_the_opamps_are_not_the_virtual_grounds():
    found = figures("subinstance")
    assert (found["c_hp_n1_ff"], found["c_bp_n2_ff"], found["c_lp_n1_ff"]) == pytest.approx((1.0, 0.0, 0.0))
    assert found["wiring_n1_ff"] == pytest.approx(1.0)


def test_suffix_forms():
    found = figures("suffixes")
    expected = {"c_hp_n1_ff": 1.5, "c_bp_n2_ff": 2.5, "c_lp_n1_ff": 3.5,
                "wiring_n0_ff": 4.5, "wiring_p0_ff": 5.5, "wiring_n2_ff": 3.0}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value), name


# Inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("garbled", r"coupling_garbled.spice:11: cannot read the value '2.5e-1x5' of Cw1"),
    ("no_value", r"coupling_no_value.spice:11: cannot read 'Cw1 BP n2'"),
    ("negative", r"Cw1 = -2.5f is not a capacitance"),
    ("no_n2", r"^n2 not in .subckt biquad"),
])
def test_bad_netlist(name, message):
    with pytest.raises(CouplingError, match=message):
        coupling.read(CASES / f"coupling_{name}.spice")


def test_missing_file(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "absent.spice")]) != 0
    assert "absent.spice not found" in capsys.readouterr().err


def test_folder_is_no_netlist(tmp_path, capsys):
    assert coupling.main([str(tmp_path)]) != 0
    assert "is not a file" in capsys.readouterr().err


def test_garbled_fails_from_the_command(capsys):
    assert coupling.main([str(CASES / "coupling_garbled.spice")]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "cannot read the value" in captured.err


def test_no_netlist_at_all(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main([]) != 0
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


# As sign-off runs it

def test_netlist_without_r8_fails(tmp_path):
    text = (CASES / "coupling_clean.spice").read_text().replace("X16 r8_1 n1 VSS rppd", "X16 r8_1 n9 VSS rppd")
    path = tmp_path / "biquad.spice"
    path.write_text(text)
    with pytest.raises(CouplingError, match="no rppd chain from HP to n1"):
        coupling.read(path)


def test_signoff_netlist_from_the_environment(tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "coupling_clean.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "lepsizer.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert list(found) == list(CLEAN)
    for name, value in CLEAN.items():
        assert found[name] == pytest.approx(value, abs=1e-5), name


def test_argument_before_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_garbled.spice"))
    assert coupling.main([str(CASES / "coupling_repeated.spice")]) == 0
    assert printed(capsys.readouterr().out)["c_hp_n1_ff"] == pytest.approx(3.875)


# Signs against the model

def test_weights_have_the_sign_of_the_model():
    values = model.plan()
    nominal = model.analyse(values).bp_gain_error
    for name, (_, _, weight, element) in coupling.COUPLINGS.items():
        moved = model.analyse(dict(values, **{element: 1e-15})).bp_gain_error - nominal
        assert abs(moved) > 0.01, f"{element} moves the centre gain by only {moved:+.4f} %"
        assert (moved > 0) == (weight > 0), f"{name} has weight {weight:+d}, {element} moves {moved:+.4f} % per fF"


# Trim cells

def test_segment_nodes_of_a_trim_cell():
    found = figures("trimmed")
    taps = {bit: found[f"wiring_r8_tap{bit}_ff"] for bit in range(7)}
    assert taps == pytest.approx({0: 2.0, 1: 0.0, 2: 0.0, 3: 0.5, 4: 0.0, 5: 0.0, 6: 1.0})
    assert found["wiring_r8_ff"] == pytest.approx(0.9)
    assert not any(name.startswith("wiring_r9_tap") for name in found)


def test_chain_with_some_segment_nodes_fails(tmp_path):
    text = (CASES / "coupling_trimmed.spice").read_text().replace("xt1_tap2", "xt1_mid")
    path = tmp_path / "biquad.spice"
    path.write_text(text)
    with pytest.raises(CouplingError, match="only some of its trim cell's segment nodes"):
        coupling.read(path)
