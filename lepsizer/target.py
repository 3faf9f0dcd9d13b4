"""Second-order targets in the factored form of the Kerwin-Huelsman-Newcomb report.

A target gives one second-order section either as f0, Q and the output gains,
or as the coefficients of numerator and denominator of the report's Eq. 1 with
n = 2, T(p) = (a3 p^2 + a2 p + a1) / (p^2 + b2 p + b1). Either form is checked
and reduced to w0, Q and the band-pass centre gain and low-pass DC gain.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lepsizer.kit import KIT

# Q at or below 0.5 gives real poles, which belong in first-order sections
Q_MIN = 0.5
# Eq. 17 at the design gain of 72 dB
Q_MAX = 10 ** (72 / 20) / 2
OUTPUTS = ("bandpass", "lowpass")


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    name: str
    w0: float
    q: float
    bandpass: float
    lowpass: float

    @property
    def f0(self):
        return self.w0 / (2 * math.pi)


def number(table, key, where):
    if key not in table:
        raise TargetError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def check_q(q, field):
    if q <= 0:
        raise TargetError(f"{field} = {q:g} puts a pole in the right half-plane or on the axis")
    if q <= Q_MIN:
        raise TargetError(f"{field} = {q:g} gives real poles; the biquad needs Q above {Q_MIN:g}")
    if q > Q_MAX:
        raise TargetError(f"{field} = {q:g} is above Qmax = {Q_MAX:g} of op-amps with 72 dB of gain")
    return q


def check_signs(bandpass, lowpass, where):
    # Eqs. 6c and 6d: the band-pass output inverts, the low-pass output does not
    if bandpass >= 0:
        raise TargetError(f"{where} bandpass = {bandpass:g}: the band-pass output of the biquad inverts")
    if lowpass <= 0:
        raise TargetError(f"{where} lowpass = {lowpass:g}: the low-pass output of the biquad does not invert")


def from_section(section, gains, name):
    f0 = number(section, "f0_hz", "[section]")
    if f0 <= 0:
        raise TargetError(f"[section]: f0_hz = {f0:g} must be above zero")
    q = check_q(number(section, "q", "[section]"), "[section] q")
    values = {output: number(gains, output, "[gains]") for output in OUTPUTS}
    for output, value in values.items():
        if value == 0:
            raise TargetError(f"[gains]: {output} must not be zero")
    check_signs(values["bandpass"], values["lowpass"], "[gains]")
    return Target(name, 2 * math.pi * f0, q, values["bandpass"], values["lowpass"])


def from_transfer(transfer, name):
    """Band-pass numerator a2 p and low-pass numerator a1 over p^2 + b2 p + b1."""
    for key in ("denominator", "bandpass", "lowpass"):
        if key not in transfer:
            raise TargetError(f"[transfer]: {key} is missing")
    denominator = transfer["denominator"]
    if not isinstance(denominator, list) or len(denominator) != 3:
        raise TargetError("[transfer]: denominator must list 3 coefficients, p^2 first")
    leading, b2, b1 = (number({"coefficient": value}, "coefficient", "[transfer] denominator")
                       for value in denominator)
    if leading != 1:
        raise TargetError("[transfer]: denominator must be monic (first coefficient 1), as in Eq. 1")
    if b1 <= 0 or b2 <= 0:
        raise TargetError(f"[transfer]: denominator p^2 + {b2:g} p + {b1:g} has a pole in the right "
                          "half-plane or on the axis")
    w0 = math.sqrt(b1)
    q = check_q(w0 / b2, "[transfer] denominator Q")
    a2 = number(transfer, "bandpass", "[transfer]")
    a1 = number(transfer, "lowpass", "[transfer]")
    if a2 == 0 or a1 == 0:
        raise TargetError("[transfer]: bandpass and lowpass numerators must not be zero")
    check_signs(a2 / b2, a1 / b1, "[transfer]")
    return Target(name, w0, q, a2 / b2, a1 / b1)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"target {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TargetError(f"{path}: not TOML ({error})") from None
    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise TargetError(f"{path}: name must be a text")
    forms = [key for key in ("section", "transfer") if key in data]
    if len(forms) != 1:
        raise TargetError(f"{path}: give exactly one of [section] and [transfer]")
    unknown = set(data) - {"name", "kit", "section", "gains", "transfer"}
    if unknown:
        raise TargetError(f"{path}: unknown key {sorted(unknown)[0]}")
    named = data.get("kit", KIT)
    if named != KIT:
        raise TargetError(f"{path}: the target is for kit {named!r}; lepsizer sizes for {KIT}")
    try:
        if forms[0] == "section":
            if "gains" not in data:
                raise TargetError("[gains] is missing")
            return from_section(data["section"], data["gains"], name)
        return from_transfer(data["transfer"], name)
    except TargetError as error:
        raise TargetError(f"{path}: {error}") from None


def describe(target):
    return "\n".join([
        f"target {target.name}",
        f"f0 = {target.f0:.6g} Hz",
        f"w0 = {target.w0:.6g} rad/s",
        f"q = {target.q:.6g}",
        f"bandpass centre gain = {target.bandpass:.6g}",
        f"lowpass DC gain = {target.lowpass:.6g}",
    ])
