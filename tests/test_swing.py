"""THD, the 1% amplitude and the dynamic range of the swing post script."""

import math

import numpy as np
import pytest

from lepsizer import swing
from lepsizer.swing import SwingError

FREQUENCY = 10e3
POINTS = 128


def wave(harmonics, periods=swing.PERIODS, points=POINTS):
    """Uniform samples of four periods and the closing one, of a sine with the given peak harmonics."""
    time = np.arange(periods * points + 1) / (points * FREQUENCY)
    value = 1.65 + sum(amplitude * np.sin(2 * math.pi * (k + 1) * FREQUENCY * time)
                       for k, amplitude in enumerate(harmonics))
    return time, value


def write_wave(path, harmonics):
    time, value = wave(harmonics)
    path.write_text(" time v(bp)\n" + "".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(time, value)))


def test_harmonics_by_hand():
    found = swing.harmonics(*wave([1.5, 0.0, 0.012, 0.0, 0.009]))
    assert found == pytest.approx([1.5, 0.0, 0.012, 0.0, 0.009], abs=1e-9)
    # sqrt(0.012^2 + 0.009^2) / 1.5 = 1%
    assert swing.thd(found) == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("points", [[(1.6, 0.002), (1.7, 0.02)], [(1.7, 0.02), (1.6, 0.002)]])
def test_amplitude_at_one_percent_in_both_orders(points):
    # log THD halfway between 0.2% and 2% is 0.632%; 1% lies at log(5)/log(10) of the way
    assert swing.amplitude_at(points) == pytest.approx(1.6 + 0.1 * math.log10(5))


@pytest.mark.parametrize("points", [[(1.6, 0.002), (1.7, 0.0099)], [(1.6, 0.0101), (1.7, 0.02)]])
def test_no_crossing_fails(points):
    with pytest.raises(SwingError, match="does not cross 1%"):
        swing.amplitude_at(points)


def test_measure_from_a_run_folder(tmp_path):
    write_wave(tmp_path / "swing_0.17", [1.5, 0.0, 0.0015])
    write_wave(tmp_path / "swing_0.2", [1.8, 0.0, 0.036])
    (tmp_path / "run.log").write_text("noise_bp_uv = 75\n")
    lines = dict(line.split(" = ") for line in swing.measure(tmp_path))
    amplitude = 1.5 + 0.3 * math.log(0.01 / 0.001) / math.log(0.02 / 0.001)
    assert float(lines["bp_amplitude_v"]) == pytest.approx(amplitude, rel=1e-5)
    assert float(lines["dynamic_range_db"]) == pytest.approx(20 * math.log10(amplitude / math.sqrt(2) / 75e-6), abs=1e-4)
    assert float(lines["thd_pct_0p2"]) == pytest.approx(2.0, rel=1e-5)


@pytest.mark.parametrize("log, says", [("", "printed no noise_bp_uv"), ("noise_bp_uv = 7x5\n", "not a number"),
                                       ("noise_bp_uv = 0\n", "not a positive noise")])
def test_bad_noise_fails(tmp_path, log, says):
    write_wave(tmp_path / "swing_0.17", [1.5, 0.0, 0.0015])
    write_wave(tmp_path / "swing_0.2", [1.8, 0.0, 0.036])
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(SwingError, match=says):
        swing.measure(tmp_path)


def test_garbled_wave_fails(tmp_path):
    write_wave(tmp_path / "swing_0.17", [1.5])
    (tmp_path / "swing_0.2").write_text(" time v(bp)\n 0.0 1.6x5\n")
    with pytest.raises(SwingError, match="not a number"):
        swing.measure(tmp_path)


def test_one_wave_is_not_enough(tmp_path, capsys):
    write_wave(tmp_path / "swing_0.17", [1.5])
    assert swing.main([str(tmp_path)]) == 1
    assert "two or more are needed" in capsys.readouterr().err


def test_uneven_step_fails():
    time, value = wave([1.5])
    time[10] += 1e-8
    with pytest.raises(SwingError, match="not uniform"):
        swing.harmonics(time, value)
