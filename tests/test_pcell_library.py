import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from lepsizer import kit
from lepsizer.layout import tech

ROOT = Path(__file__).resolve().parents[1]
LOAD = "from lepsizer.layout import tech; tech.library()"

# records every preprocessed module the kit removes
RECORD = """
import json, os, tempfile
removed = []
remove = os.remove
def recorded(path, *args, **kwargs):
    removed.append(str(path))
    remove(path, *args, **kwargs)
os.remove = recorded
before = tempfile.tempdir
from lepsizer.layout import tech
tech.library()
print(json.dumps({"removed": removed, "before": before, "after": tempfile.tempdir}))
"""

needs_kit = pytest.mark.skipif(not kit.installed(), reason="the SG13G2 kit is not installed")


def environment(folder):
    return {**os.environ, "TMPDIR": str(folder)}


def test_private_tempdir_own_and_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with tech.private_tempdir() as folder:
        assert tempfile.gettempdir() == folder
        assert Path(folder).parent == tmp_path
        assert not any(Path(folder).iterdir())
        (Path(folder) / "via_stack_code_pre.py").write_text("")
    assert not Path(folder).exists()
    assert tempfile.tempdir == str(tmp_path)
    assert not any(tmp_path.iterdir())


def test_private_tempdir_removed_after_error(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(ImportError, match="garbled"):
        with tech.private_tempdir() as folder:
            (Path(folder) / "via_stack_code_pre.py").write_text("garbled")
            raise ImportError("garbled module")
    assert not Path(folder).exists()
    assert tempfile.tempdir == str(tmp_path)


def test_private_tempdirs_differ(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with tech.private_tempdir() as outer, tech.private_tempdir() as inner:
        assert outer != inner
        assert tempfile.gettempdir() == inner
    assert tempfile.tempdir == str(tmp_path)


@needs_kit
def test_library_loads_in_private_tempdir(tmp_path):
    run = subprocess.run([sys.executable, "-c", RECORD], cwd=ROOT, env=environment(tmp_path),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    found = json.loads(run.stdout.strip().splitlines()[-1])
    modules = [Path(path) for path in found["removed"] if path.endswith("_pre.py")]
    assert modules, "the kit preprocessed no module, so nothing was checked"
    folders = {path.parent for path in modules}
    assert len(folders) == 1
    folder = folders.pop()
    assert folder != tmp_path and folder.parent == tmp_path
    assert not folder.exists()
    assert found["before"] is None and found["after"] is None
    assert not any(tmp_path.iterdir())


@needs_kit
def test_four_loads_at_once(tmp_path):
    """Three rounds of four processes that load the library in one shared TMPDIR."""
    failed = []
    for number in range(3):
        loads = [subprocess.Popen([sys.executable, "-c", LOAD], cwd=ROOT, env=environment(tmp_path),
                                  stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
                 for _ in range(4)]
        for index, load in enumerate(loads):
            _, errors = load.communicate(timeout=120)
            if load.returncode != 0:
                failed.append(f"round {number + 1} load {index + 1}: {errors.strip().splitlines()[-1:]}")
    assert not failed
    assert not any(tmp_path.iterdir())
