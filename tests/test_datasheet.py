"""The datasheet from a sign-off report: rows, worst figures, margins and refusals."""

import json
import shutil
from pathlib import Path

import pytest

from lepsizer import datasheet
from lepsizer.datasheet import DatasheetError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, report=None, values=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(report if report is not None else (CASES / "datasheet_report.json").read_text())
    (run / "spec" / "values.csv").write_text(values if values is not None else (CASES / "datasheet_values.csv").read_text())
    return run


def written(tmp_path, **changes):
    output = tmp_path / "doc" / "datasheet.rst"
    output.parent.mkdir(exist_ok=True)
    return datasheet.write(run_folder(tmp_path, **changes), output=output, plots=False), output


def test_worst_q_against_the_report(tmp_path):
    text, output = written(tmp_path)
    report = json.loads((CASES / "datasheet_report.json").read_text())
    # the least margin of the five corners is 4.98676 at ff_cold_slow_rc, 0.23676 above 4.75
    assert "   * - q\n     - at least 4.75 and at most 5.25\n     - 4.987\n     - ff_cold_slow_rc\n     - 0.2368\n" in text
    assert f"{report['figures']['spec.q']:.4g}" == "4.987"
    assert output.read_text() == text


@pytest.mark.parametrize("values, row", [([("a", 5.1, ""), ("b", 4.8, "")], "b"), ([("b", 4.8, ""), ("a", 5.1, "")], "b"),
                                        ([("a", 5.2, ""), ("b", 4.85, "")], "a")])
def test_worst_in_both_orders(values, row):
    assert datasheet.worst(values, {"name": "q", "min": 4.75, "max": 5.25})[0] == row


def test_characterisation_at_every_corner(tmp_path):
    text, _ = written(tmp_path)
    assert "   * - noise_bp (uV)\n     - 74.9\n     - 70.1\n     - 80.2\n     - 80.9\n     - 69.8\n" in text


@pytest.mark.parametrize("section", ["checks", "figures", "verdict"])
def test_report_without_a_section_fails_and_writes_nothing(tmp_path, section):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    del report[section]
    with pytest.raises(DatasheetError, match=f"no section {section}"):
        written(tmp_path, report=json.dumps(report))
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_unreadable_row_fails(tmp_path):
    values = (CASES / "datasheet_values.csv").read_text().replace("q,ss_cold,4.99042", "q,ss_cold,4.99x42")
    with pytest.raises(DatasheetError, match="cannot read the value '4.99x42' of q"):
        written(tmp_path, values=values)
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_missing_characterisation_corner_fails(tmp_path):
    values = "".join(line for line in (CASES / "datasheet_values.csv").read_text().splitlines(keepends=True)
                     if not line.startswith("psrr_lp,ff_hot"))
    with pytest.raises(DatasheetError, match="lacks psrr_lp at ff_hot"):
        written(tmp_path, values=values)


def test_garbled_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        written(tmp_path, report="{not json")


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "none"), "--output", str(tmp_path / "datasheet.rst")]) == 1
    assert "run signoff first" in capsys.readouterr().err


def test_pending_row_is_open_and_a_failed_row_fails(tmp_path):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    items = report["checks"]["spec"]["items"]
    items.append({"name": "f0_trimmed", "status": "fail", "text": "there is no [[bench]] named biquad_trim yet",
                  "pending": "the f0 trim of the second release is not built yet"})
    items.append({"name": "q_trimmed", "status": "fail", "text": "there is no [[bench]] named biquad_trim yet"})
    text, _ = written(tmp_path, report=json.dumps(report))
    assert "   * - f0_trimmed\n     - at least -1 % and at most 1 %\n     - \n     - \n     - \n     - pending\n" in text
    assert "   * - q_trimmed\n     - at least 4.75 and at most 5.25\n     - \n     - \n     - \n     - fail\n" in text


def test_row_named_at_fewer_corners_shows_the_others_not_run(tmp_path):
    values = "".join(line for line in (CASES / "datasheet_values.csv").read_text().splitlines(keepends=True)
                     if not line.startswith("noise_bp,ff_hot"))
    rows = datasheet.read_rows(ROOT / "signoff" / "biquad.toml")
    assert [row.get("corners") for row in rows if row["name"] == "noise_bp"] == [["tt", "ss_hot_fast_rc"]]
    written(tmp_path, values=values)
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert "not run" in text


def test_committed_page_has_the_ports_and_conditions_of_the_generator():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    assert datasheet.ports_table() in text
    assert f"bias cell and VCM included. {datasheet.CONDITIONS}\n" in text


def test_written_page_names_the_load_and_the_conditions(tmp_path):
    text, _ = written(tmp_path)
    assert "with IN driven from an ideal source at mid-supply and the outputs unloaded" in text
    assert "no heavier than the op-amp's design load of 160 kOhm in parallel with 2 pF" in text
    assert "20 pF oscillates at ff_hot" in text
