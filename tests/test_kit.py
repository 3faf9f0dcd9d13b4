import os
import shutil
from pathlib import Path

import pytest

from lepsizer import kit


def path_without(tmp_path, missing):
    """A PATH folder of links to every build tool except the missing one."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in kit.TOOLS:
        if name != missing and shutil.which(name):
            (folder / name).symlink_to(shutil.which(name))
    return str(folder)


def test_preflight_passes():
    kit.preflight()


@pytest.mark.parametrize("missing", ["xschem", "ngspice", "klayout"])
def test_preflight_names_missing_tool(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setenv("PATH", path_without(tmp_path, missing))
    assert kit.main([]) == 1
    assert f"{missing} is not on PATH" in capsys.readouterr().err


def test_preflight_unset_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit.main(["xschem"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_preflight_wrong_kit(tmp_path, monkeypatch, capsys):
    (tmp_path / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.main(["xschem"]) == 1
    assert "kit ihp-sg13g2 not found" in capsys.readouterr().err


def test_missing_pcell_folder(tmp_path, monkeypatch):
    tech = tmp_path / "ihp-sg13g2" / "libs.tech"
    (tech / "klayout" / "python").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="pycell4klayout-api"):
        kit.klayout_python()


def test_installed(tmp_path, monkeypatch):
    assert kit.installed("xschem")
    monkeypatch.setenv("PATH", path_without(tmp_path, "xschem"))
    assert kit.installed()
    assert not kit.installed("xschem")


def test_installed_without_pcell_folder(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert not kit.installed()


def test_environment_names_kit():
    environment = kit.environment()
    assert environment["PDK"] == "ihp-sg13g2"
    assert Path(environment["PDK_ROOT"], "ihp-sg13g2").is_dir()
