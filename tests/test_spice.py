import math

import pytest

from lepsizer import kit, spice

CORNER = 1 / (2 * math.pi * 1e3 * 1e-9)


def lowpass(name, resistance=1e3, extra=""):
    text = f"""* first-order lowpass
v1 in 0 dc 0 ac 1
r1 in out {resistance}
c1 out 0 1n
{extra}
.control
ac lin 1 {CORNER!r} {CORNER!r}
let gain = vdb(out)
let phase = 180 / pi * vp(out)
print gain phase
wrdata bode.txt vdb(out)
.endc
.end
"""
    return spice.Deck(name, text, measures=("gain", "phase"), outputs=("bode.txt",))


def test_lowpass_at_its_corner(tmp_path):
    result = spice.run(lowpass("rc"), tmp_path)
    assert result.measures["gain"] == pytest.approx(20 * math.log10(1 / math.sqrt(2)), abs=1e-6)
    assert result.measures["phase"] == pytest.approx(-45.0, abs=1e-6)
    bode = result.data["bode.txt"]
    assert bode["frequency"][0] == pytest.approx(CORNER)
    assert bode["vdb(out)"][0] == pytest.approx(result.measures["gain"], abs=1e-9)
    assert (tmp_path / "rc" / ".spiceinit").read_text().startswith(kit.spiceinit().read_text())


def test_parallel_runs_keep_deck_order(tmp_path):
    # R of 1k and 3k at the 1k corner give -3.01 dB and -10.0 dB
    decks = [lowpass("slow", 3e3), lowpass("fast", 1e3), lowpass("slow_again", 3e3)]
    gains = [result.measures["gain"] for result in spice.run_all(decks, 2, tmp_path)]
    assert gains[1] == pytest.approx(-3.0103, abs=1e-4)
    assert gains[0] == gains[2] == pytest.approx(-10 * math.log10(10), abs=1e-4)
    with pytest.raises(ValueError):
        spice.run_all(decks, 0, tmp_path)


def test_syntax_error_raises(tmp_path):
    deck = lowpass("broken", extra="x1 out 0 nosuchcell")
    with pytest.raises(spice.SpiceError, match="broken.sp"):
        spice.run(deck, tmp_path)


def test_failed_measure_raises(tmp_path):
    text = """* measure that cannot succeed
v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.meas tran never when v(out)=2
.end
"""
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(spice.Deck("never", text, measures=("never",)), tmp_path)


def test_missing_measure_and_output_raise(tmp_path):
    deck = lowpass("quiet")
    with pytest.raises(spice.SpiceError, match="measure delay missing"):
        spice.run(spice.Deck(deck.name, deck.text, measures=("gain", "delay")), tmp_path)
    with pytest.raises(spice.SpiceError, match="nyquist.txt was not written"):
        spice.run(spice.Deck(deck.name, deck.text, outputs=("bode.txt", "nyquist.txt")), tmp_path)


def test_text_where_a_number_belongs_raises(tmp_path):
    text = """* printed text
r1 a 0 1k
.control
op
echo gain = none
.endc
.end
"""
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.run(spice.Deck("text", text, measures=("gain",)), tmp_path)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="ngspice"):
        spice.run(lowpass("nopath"), tmp_path)


def test_wrong_kit_raises(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        spice.run(lowpass("nokit"), tmp_path / "runs")


# Operating point by the transient fallback

FALLBACK_LOG = """Warning: singular matrix:  check nodes x1.a and x1.b
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
q = 5.0
"""


def test_fallback_log_passes_only_when_allowed():
    assert spice.log_problem(FALLBACK_LOG) == "Warning: singular matrix:  check nodes x1.a and x1.b"
    assert spice.log_problem(FALLBACK_LOG, fallback=True) is None


def test_failure_after_the_fallback_still_fails():
    log = FALLBACK_LOG + "Error: no such vector bpre\n"
    assert spice.log_problem(log, fallback=True) == "Error: no such vector bpre"


def test_fallback_that_did_not_finish_fails():
    log = FALLBACK_LOG.replace("finished successfully", "failed")
    assert spice.log_problem(log, fallback=True).startswith("Warning: singular matrix")


def test_gmin_stepping_after_a_singular_matrix_passes_when_allowed():
    log = ("Warning: singular matrix:  check node x1.net_512\n\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\nq = 4.98\n")
    assert spice.log_problem(log).startswith("Warning: singular matrix")
    assert spice.log_problem(log, fallback=True) is None
