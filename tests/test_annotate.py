import shutil
from pathlib import Path

import pytest

from lepsizer import annotate, cli

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizing") / "sizing.json"
    assert cli.main(["size", "--output", str(path)]) == 0
    return path


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(Path(folder).iterdir())}


def committed():
    paths = sorted(ROOT.glob("xschem/*.sch")) + sorted(ROOT.glob("xschem/*.sym"))
    return {path.name: path.read_bytes() for path in paths}


def run(sizing, output):
    return cli.main(["annotate", "--sizing", str(sizing), "--output", str(output)])


def test_committed_schematics_reproduced(sizing, tmp_path):
    assert run(sizing, tmp_path / "xschem") == 0
    assert contents(tmp_path / "xschem") == committed()


def test_changed_value_lands_in_copy_only(tmp_path):
    before = committed()
    assert run(CASES / "annotate_changed.json", tmp_path) == 0
    expected = dict(before)
    expected["opamp.sch"] = before["opamp.sch"].replace(b"{name=M1\nl=2u\nw=60u\n", b"{name=M1\nl=2u\nw=70u\n")
    assert expected != before
    assert contents(tmp_path) == expected
    assert committed() == before


@pytest.mark.parametrize("case, says", [
    ("annotate_missing_instance.json", "opamp.sch has no instance M9"),
    ("annotate_missing_attribute.json", "opamp.sch: instance M1 has no attribute width"),
    ("annotate_garbled.json", "annotate_garbled.json is not JSON"),
    ("annotate_number.json", "annotate_number.json: opamp instance M1 attribute ng is 12, not a string"),
    ("annotate_no_schematic.json", "names cell nocell, but there is no"),
    ("missing.json", "missing.json not found"),
])
def test_bad_sizing_fails_and_leaves_output(case, says, sizing, tmp_path, capsys):
    output = tmp_path / "xschem"
    assert run(sizing, output) == 0
    before = contents(output)
    capsys.readouterr()
    assert run(CASES / case, output) == 1
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1
    assert contents(output) == before


@pytest.fixture
def ladder(tmp_path):
    source = tmp_path / "xschem"
    source.mkdir()
    shutil.copy(CASES / "annotate_ladder.sch", source / "ladder.sch")
    return source


def test_instance_array_annotated(ladder, tmp_path):
    annotate.annotate(CASES / "annotate_ladder.json", ladder, tmp_path / "out")
    text = (tmp_path / "out" / "ladder.sch").read_text()
    assert text == (ladder / "ladder.sch").read_text().replace("l=13e-6", "l=14e-6")


def test_instance_array_with_other_range_fails(ladder, tmp_path):
    with pytest.raises(annotate.AnnotateError, match=r"ladder.sch has no instance RB\[1:4\]"):
        annotate.annotate(CASES / "annotate_ladder_range.json", ladder, tmp_path / "out")
    assert not (tmp_path / "out").exists()
