import json

from lepsizer import cli


def test_size_writes_sizing(tmp_path, capsys):
    output = tmp_path / "sizing.json"
    assert cli.main(["size", "--output", str(output)]) == 0
    record = json.loads(output.read_text())["opamp"]
    assert set(record["devices"]) == {f"XM{number}" for number in range(1, 9)}
    assert min(record["dc_gain_db"].values()) >= 72
    assert "phase_margin_deg = " in capsys.readouterr().out
    assert "RB[1:4]" in json.loads(output.read_text())["bias"]["instances"]


def test_size_refuses_no_current(tmp_path, capsys):
    output = tmp_path / "sizing.json"
    for current in ("0", "-5"):
        assert cli.main(["size", "--branch-ua", current, "--output", str(output)]) == 1
        assert "branch current must be positive" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_netlist_without_kit_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    assert cli.main(["netlist", "opamp"]) == 1
    assert "ihp-sg13g2 not found" in capsys.readouterr().err


def test_target_prints_design(capsys):
    assert cli.main(["target"]) == 0
    assert "q = 5" in capsys.readouterr().out


def test_bad_target_fails(tmp_path, capsys):
    before = sorted(tmp_path.iterdir())
    assert cli.main(["target", str(tmp_path / "nokit.toml")]) == 1
    assert "not found" in capsys.readouterr().err
    assert sorted(tmp_path.iterdir()) == before
