import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, departure, margin, overshoot, read_columns, read_complex, return_ratio, settle_time, undershoot, value_at

CASES = Path(__file__).resolve().parent / "cases"


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def exponential_step(time, start, before, after, tau):
    return np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))


# reading

def test_columns_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write(tmp_path / "a.dat", [(t, 2 * t, t, -t) for t in time])
    sweep, (first, second) = read_columns(tmp_path / "a.dat", 2)
    assert np.allclose(first, 2 * time) and np.allclose(second, -time)


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 1\n1 x\n", "0 1\n0 2\n", "0 nan\n1 1\n"])
def test_garbled_columns_fail(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "bad.dat", 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "none.dat", 1)


def test_value_outside_run_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        value_at(time, time, 2.0)


# step figures

def test_settle_time_of_exponential():
    # 20 mV step with tau = 100 ns enters 5 mV after tau * ln(4)
    time = np.linspace(0, 5e-6, 50001)
    signal = exponential_step(time, 1e-6, 1.0, 1.02, 100e-9)
    settled = settle_time(time, signal, 1.02, 0.005, 1e-6, 5e-6)
    assert settled == pytest.approx(100e-9 * math.log(4), rel=0.01)


def test_settle_time_from_below_and_above_agree():
    time = np.linspace(0, 5e-6, 50001)
    rising = exponential_step(time, 1e-6, 1.0, 1.02, 100e-9)
    falling = exponential_step(time, 1e-6, 1.04, 1.02, 100e-9)
    assert settle_time(time, rising, 1.02, 0.005, 1e-6, 5e-6) == pytest.approx(settle_time(time, falling, 1.02, 0.005, 1e-6, 5e-6), rel=1e-3)


def test_settle_time_none_when_outside_at_end():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, 1 + time * 1e5, 1.0, 0.005, 0.0, 1e-6) is None


def test_settle_time_of_a_signal_that_never_leaves_the_band_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.full_like(time, 1.0), 1.0, 0.005, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(time, 1.0 + 0.004 * np.sin(time * 1e7), 1.0, 0.005, 0.0, 1e-6)
    # leaving the band by one sample is an event
    bump = np.where(np.arange(101) == 50, 1.006, 1.0)
    assert settle_time(time, bump, 1.0, 0.005, 0.0, 1e-6) == pytest.approx(0.5e-6 + 0.01e-6 / 6, rel=1e-6)


def test_undershoot_and_overshoot_signs():
    time = np.linspace(0, 1e-6, 1001)
    dip = 1.5 - 0.07 * np.exp(-((time - 0.5e-6) / 50e-9) ** 2)
    assert undershoot(time, dip, 1.5, 0.2e-6, 0.9e-6) == pytest.approx(0.07, rel=1e-3)
    assert overshoot(time, dip, 1.5, 0.2e-6, 0.9e-6) == pytest.approx(0.0, abs=1e-6)
    bump = 1.5 + 0.03 * np.exp(-((time - 0.5e-6) / 50e-9) ** 2)
    assert overshoot(time, bump, 1.5, 0.2e-6, 0.9e-6) == pytest.approx(0.03, rel=1e-3)
    assert undershoot(time, bump, 1.5, 0.2e-6, 0.9e-6) == pytest.approx(0.0, abs=1e-6)


# loop figures

def analytic_loop(frequency, gain=1000.0, poles=(1e3, 1e6)):
    s = 1j * frequency
    value = gain + 0j
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def test_return_ratio_of_known_two_port():
    # driver Thevenin -K*Vb behind Za, receiver Zb: T = K*Zb/(Za+Zb)
    frequency = np.logspace(1, 8, 300)
    forward_gain = analytic_loop(frequency)
    driver, receiver = 100.0, 1e4
    forward = np.ones_like(frequency, dtype=complex)
    returned = -(forward_gain + driver / receiver) * forward
    node = 1.0 / ((forward_gain + 1) / driver + 1 / receiver)
    current_from_driver = -node * (forward_gain + 1) / driver
    expected = forward_gain * receiver / (driver + receiver)
    assert np.allclose(return_ratio(forward, returned, current_from_driver), expected)


def test_margin_of_two_pole_loop():
    frequency = np.logspace(1, 9, 4001)
    crossover, phase = margin(frequency, analytic_loop(frequency))
    assert crossover == pytest.approx(0.786e6, rel=0.01)
    assert phase == pytest.approx(180 - math.degrees(math.atan(crossover / 1e3)) - math.degrees(math.atan(crossover / 1e6)), abs=0.2)
    assert 50 < phase < 54


def test_margin_rejects_positive_feedback():
    frequency = np.logspace(1, 9, 401)
    with pytest.raises(MeasureError):
        margin(frequency, -analytic_loop(frequency))


def test_margin_rejects_loop_below_one():
    frequency = np.logspace(1, 9, 401)
    with pytest.raises(MeasureError):
        margin(frequency, analytic_loop(frequency, gain=0.5))


def test_probe_in_ngspice_matches_known_loop(tmp_path):
    shutil.copy(CASES / "tian_known.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "tian_known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, (forward, returned) = read_complex(tmp_path / "known_v.dat", 2)
    _, (current,) = read_complex(tmp_path / "known_i.dat", 1)
    crossover, phase = margin(frequency, return_ratio(forward, returned, -current))
    # gain 1000 * 1M/(1M+1k) * 1.001M/(1.001M+100): crossover near 786 kHz, margin near 51.9 degrees
    assert crossover == pytest.approx(0.786e6, rel=0.01)
    assert phase == pytest.approx(51.9, abs=0.5)


@pytest.mark.parametrize("text", ["", "1 2 3 4\n", "1 2 x\n", "2 1 0\n1 1 0\n"])
def test_garbled_complex_fails(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(MeasureError):
        read_complex(tmp_path / "bad.dat", 1)


# departure either way

@pytest.mark.parametrize("heights", [(0.03, -0.07), (-0.07, 0.03), (0.07, -0.03), (-0.03, 0.07)])
def test_departure_takes_the_larger_move_either_way(heights):
    time = np.linspace(0, 1e-6, 1001)
    signal = 1.5 + sum(height * np.exp(-((time - centre) / 20e-9) ** 2) for height, centre in zip(heights, (0.4e-6, 0.7e-6)))
    assert departure(time, signal, 1.5, 0.2e-6, 0.9e-6) == pytest.approx(0.07, rel=1e-3)
    # measured from the level given, not from the signal's own mean or start
    assert departure(time, signal, 1.49, 0.2e-6, 0.9e-6) == pytest.approx(0.07 + (0.01 if max(heights) > 0.05 else -0.01), rel=1e-3)


def test_departure_sees_only_its_window():
    time = np.linspace(0, 1e-6, 1001)
    signal = 1.5 + 0.05 * np.exp(-((time - 0.1e-6) / 20e-9) ** 2) + 0.002 * np.exp(-((time - 0.6e-6) / 20e-9) ** 2)
    assert departure(time, signal, 1.5, 0.3e-6, 1e-6) == pytest.approx(0.002, rel=1e-3)
    with pytest.raises(MeasureError):
        departure(time, signal, 1.5, 0.3e-6, 1.2e-6)
