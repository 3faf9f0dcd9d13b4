import json

import pytest

from lepsizer import startup
from lepsizer.startup import StartupError

PREDICTED = 5.0
# the lines of a bias_tran run.log around the operating point
RUN_LOG = """Note: vdd: dc value used for op instead of transient time=0 value.
No. of Data Rows : 1
i_running_ua = {running}
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i_settled           =  5.03533e-06
startup_ratio = 1
"""


def write_sizing(folder, branch):
    path = folder / "sizing.json"
    path.write_text(json.dumps({"bias": {"predicted": {"branch_ua": branch}}}))
    return path


@pytest.fixture
def sizing(tmp_path):
    return write_sizing(tmp_path, {"tt": PREDICTED, "ss_cold": 3.77})


@pytest.mark.parametrize("ratio", [0.51, 1.0, 1.99])
def test_ratio_inside_limits(sizing, ratio):
    log = RUN_LOG.format(running=ratio * PREDICTED)
    assert startup.check(log, sizing, "tt") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.49, 2.01])
def test_ratio_past_limits(sizing, ratio):
    with pytest.raises(StartupError, match=f"{ratio:.3g} times the predicted"):
        startup.check(RUN_LOG.format(running=ratio * PREDICTED), sizing, "tt")


@pytest.mark.parametrize("log, message", [
    ("startup_ratio = 1\n", "printed no i_running_ua"),
    ("i_running_ua = abc\n", "abc is not a number"),
    ("i_running_ua = nan\n", "nan is not finite"),
])
def test_bad_log(sizing, log, message):
    with pytest.raises(StartupError, match=message):
        startup.check(log, sizing, "tt")


def test_missing_sizing(tmp_path):
    with pytest.raises(StartupError, match="is missing; run lepsizer size"):
        startup.check("i_running_ua = 5\n", tmp_path / "sizing.json", "tt")


def test_garbled_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"bias": {"predicted": ')
    with pytest.raises(StartupError, match="is not JSON"):
        startup.check("i_running_ua = 5\n", path, "tt")


def test_sizing_without_corner(sizing):
    with pytest.raises(StartupError, match="no branch current at corner ff_hot"):
        startup.check("i_running_ua = 5\n", sizing, "ff_hot")


@pytest.mark.parametrize("branch", [0, -5])
def test_predicted_not_positive(tmp_path, branch):
    path = write_sizing(tmp_path, {"tt": branch})
    with pytest.raises(StartupError, match=f"predicted branch current at tt is {branch}"):
        startup.check("i_running_ua = 5\n", path, "tt")


# main as the bench's post script

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    write_sizing(tmp_path / "build", {"tt": PREDICTED})
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def test_main_without_corner(signoff, monkeypatch, capsys):
    (signoff / "run.log").write_text(RUN_LOG.format(running=PREDICTED))
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert startup.main([]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_main_without_log(signoff, capsys):
    assert startup.main([]) == 1
    assert "run.log is missing" in capsys.readouterr().err


def test_main_good(signoff, capsys):
    (signoff / "run.log").write_text(RUN_LOG.format(running=5.2))
    assert startup.main([]) == 0
    assert capsys.readouterr().out == "running_over_predicted = 1.04\n"
