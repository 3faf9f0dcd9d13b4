"""Post script of biquad_swing: the BP amplitude at 1% THD and the dynamic range.

Reads the waveforms swing_<input amplitude> that the deck wrote, each an integer number of periods of BP
at the centre frequency on a uniform time step, and noise_bp_uv from the run's log. Prints the BP
amplitude, peak, at which THD reaches 1%, interpolated between the two amplitudes around it, and the
dynamic range, that amplitude's rms over the rms noise. Exits non-zero when a file or figure is missing
or garbled, or when THD never crosses 1%.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

THD_LIMIT = 0.01
HARMONICS = 5
PERIODS = 4
NOISE = re.compile(r"^\s*noise_bp_uv\s*=\s*(\S+)\s*$", re.MULTILINE)


class SwingError(ValueError):
    pass


def read_wave(path):
    """Time and value columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SwingError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or len(lines[0].split()) != 2:
        raise SwingError(f"{path} holds no two columns of time and BP")
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SwingError(f"{path} holds a value that is not a number") from None
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise SwingError(f"{path} holds a row that is not two finite numbers")
    return values[:, 0], values[:, 1]


def harmonics(time, value, periods=PERIODS, count=HARMONICS):
    """Peak amplitudes of the fundamental and its harmonics up to count, over an integer number of periods."""
    if len(value) < 8 * periods * count:
        raise SwingError(f"{len(value)} points are too few for {count} harmonics over {periods} periods")
    steps = np.diff(time)
    if not np.allclose(steps, steps[0], rtol=1e-3, atol=0.0):
        raise SwingError("the time step is not uniform")
    # the last sample closes the record on the first period's start
    samples = value[:-1] if len(value) % (periods * 2) == 1 else value
    spectrum = np.fft.rfft(samples - np.mean(samples))
    return [2 * abs(spectrum[k * periods]) / len(samples) for k in range(1, count + 1)]


def thd(amplitudes):
    fundamental, *rest = amplitudes
    if not fundamental > 0:
        raise SwingError("no fundamental")
    return math.sqrt(sum(value ** 2 for value in rest)) / fundamental


def amplitude_at(points, limit=THD_LIMIT):
    """BP amplitude where THD reaches the limit, from (amplitude, THD) points, linear in log THD."""
    points = sorted(points)
    for (low, low_thd), (high, high_thd) in zip(points, points[1:]):
        if low_thd <= limit < high_thd:
            share = math.log(limit / low_thd) / math.log(high_thd / low_thd)
            return low + share * (high - low)
    raise SwingError(f"THD does not cross {100 * limit:g}% between the amplitudes: "
                     + ", ".join(f"{value:.3g} V {100 * distortion:.3g}%" for value, distortion in points))


def noise_of(log):
    found = NOISE.findall(log)
    if not found:
        raise SwingError("the run printed no noise_bp_uv")
    try:
        value = float(found[-1])
    except ValueError:
        raise SwingError(f"noise_bp_uv = {found[-1]} is not a number") from None
    if not 0 < value < math.inf:
        raise SwingError(f"noise_bp_uv = {found[-1]} is not a positive noise")
    return value


def measure(folder, log=None):
    """Printed lines of the post script for one run folder; the log is the folder's run.log unless given."""
    folder = Path(folder)
    waves = sorted(path for path in folder.glob("swing_*") if re.fullmatch(r"swing_[0-9.]+", path.name))
    if len(waves) < 2:
        raise SwingError(f"{folder} holds {len(waves)} waveforms swing_*, two or more are needed")
    points, lines = [], []
    for path in waves:
        time, value = read_wave(path)
        found = harmonics(time, value)
        distortion = thd(found)
        points.append((found[0], distortion))
        lines.append(f"thd_pct_{path.name.removeprefix('swing_').replace('.', 'p')} = {100 * distortion:.6g}")
    amplitude = amplitude_at(points)
    log = Path(log) if log else folder / "run.log"
    if not log.is_file():
        raise SwingError(f"{log} is missing")
    noise = noise_of(log.read_text(errors="replace"))
    lines.append(f"bp_amplitude_v = {amplitude:.6g}")
    lines.append(f"dynamic_range_db = {20 * math.log10(amplitude / math.sqrt(2) / (noise * 1e-6)):.6g}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = measure(folder)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
