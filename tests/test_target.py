import math
from pathlib import Path

import pytest

from lepsizer import target

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_default_target():
    design = target.load(ROOT / "targets" / "bandpass_10k_q5.toml")
    assert design.f0 == pytest.approx(10e3)
    assert design.q == 5
    assert (design.bandpass, design.lowpass) == (-9, 1.8)


def test_transfer_form_equals_section_form():
    section = target.load(ROOT / "targets" / "bandpass_10k_q5.toml")
    transfer = target.load(CASES / "target_transfer.toml")
    for name in ("w0", "q", "bandpass", "lowpass"):
        assert getattr(transfer, name) == pytest.approx(getattr(section, name), rel=1e-9)


@pytest.mark.parametrize("case, words", [
    ("target_garbled", "not TOML"),
    ("target_missing_q", r"\[section\]: q is missing"),
    ("target_zero_f0", "f0_hz = 0 must be above zero"),
    ("target_negative_f0", "f0_hz = -10000 must be above zero"),
    ("target_low_q", "q = 0.5 gives real poles"),
    ("target_high_q", "q = 2000 is above Qmax"),
    ("target_rhp", "right half-plane"),
    ("target_text_q", "q must be a finite number"),
    ("target_positive_bandpass", "band-pass output of the biquad inverts"),
    ("target_nothing", "not found"),
])
def test_bad_target_names_field(case, words):
    with pytest.raises(target.TargetError, match=words):
        target.load(CASES / f"{case}.toml")


def test_q_limits_just_inside():
    assert target.check_q(0.5001, "q") == 0.5001
    assert target.check_q(target.Q_MAX, "q") == target.Q_MAX
    with pytest.raises(target.TargetError):
        target.check_q(target.Q_MAX * 1.0001, "q")
    with pytest.raises(target.TargetError, match="right half-plane"):
        target.check_q(-5, "q")


def test_qmax_is_eq17_at_72_db():
    gain = 10 ** (72 / 20)
    assert target.Q_MAX == pytest.approx(gain * gain / (gain + gain))
    assert math.isclose(target.Q_MAX, 1990.5, rel_tol=1e-3)
