import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import curves  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "curves"


# level and trim

def test_level_errors_of_known_log():
    errors = curves.level_errors(CASES / "level_known.log")
    codes = np.arange(8)
    assert errors[0] == pytest.approx(codes, abs=1e-6)
    assert errors[10] == pytest.approx(-0.5 * (codes + 1), abs=1e-6)


def test_trim_sample_of_known_log():
    before, after, trim = curves.trim_sample(CASES / "level_known.log")
    assert before == pytest.approx(-22.5)
    assert after == pytest.approx(5.0, abs=1e-6)
    assert trim == 12


@pytest.mark.parametrize("case", ["level_nan.log", "level_garbled.log", "level_missing_code.log", "no_such.log"])
def test_bad_level_log_fails(case):
    with pytest.raises(curves.CurveError):
        curves.level_errors(CASES / case)


def test_empty_level_log_fails(tmp_path):
    (tmp_path / "command.log").write_text("\n")
    with pytest.raises(curves.CurveError):
        curves.level_errors(tmp_path / "command.log")


def test_level_printed_twice_fails(tmp_path):
    text = (CASES / "level_known.log").read_text()
    (tmp_path / "command.log").write_text(text + "level_code4_0ma_v = 1.4\n")
    with pytest.raises(curves.CurveError):
        curves.level_errors(tmp_path / "command.log")


def test_fractional_trim_code_fails():
    with pytest.raises(curves.CurveError):
        curves.trim_sample(CASES / "trim_fraction.log")


# loop gain

def test_loop_gain_of_known_probe_pair():
    # forward gain 1000 with a pole at 1 kHz, equal driver and receiver impedances, so T is half of it
    frequency, decibels, degrees = curves.loop_response(CASES / "loop", "loop_outer", 0)
    expected = 500 / (1 + 1j * frequency / 1e3)
    assert decibels == pytest.approx(20 * np.log10(np.abs(expected)), abs=1e-3)
    assert degrees == pytest.approx(np.degrees(np.angle(expected)), abs=1e-3)
    assert decibels[1] == pytest.approx(20 * math.log10(500 / math.sqrt(2)), abs=1e-3)
    assert degrees[1] == pytest.approx(-45, abs=1e-3)


def test_loop_with_short_current_run_fails():
    with pytest.raises(MeasureError):
        curves.loop_response(CASES / "loop_short", "loop_outer", 0)


def test_loop_without_code_fails():
    with pytest.raises(MeasureError):
        curves.loop_response(CASES / "loop", "loop_outer", 7)


# step, rejection, noise

def test_step_response_reads_the_load_node():
    response = curves.step_response(CASES / "step.dat")
    time, deviation = response["step"]
    assert deviation[np.isclose(time, 0.1)] == pytest.approx([-60], abs=1e-6)
    assert deviation[np.isclose(time, 1.5)] == pytest.approx([-20], abs=1e-6)
    time, deviation = response["release"]
    assert deviation[np.isclose(time, 0.1)] == pytest.approx([40], abs=1e-6)
    assert time[0] >= -0.5 and time[-1] <= 2.0


def test_step_that_ends_early_fails():
    with pytest.raises(MeasureError):
        curves.step_response(CASES / "step_short.dat")


def test_rejection_and_noise_of_known_files():
    frequency, decibels = curves.rejection(CASES / "psrr_0")
    assert decibels[frequency == 1e5] == pytest.approx([37.2])
    frequency, density = curves.noise_density(CASES / "noise_0")
    assert density[frequency == 1e6] == pytest.approx([20.0])
    assert density[0] == pytest.approx(1400.0)


def test_negative_noise_density_fails():
    with pytest.raises(curves.CurveError):
        curves.noise_density(CASES / "noise_negative")


def test_curves_on_different_sweeps_fail():
    frequency, decibels = curves.rejection(CASES / "psrr_0")
    curves.same_sweep({("tt", 0): (frequency, decibels), ("tt", 7): (frequency, decibels)}, "psrr")
    with pytest.raises(curves.CurveError):
        curves.same_sweep({("tt", 0): (frequency, decibels), ("tt", 7): (frequency[:-1], decibels[:-1])}, "psrr")


# the whole run

def test_missing_corner_fails_before_any_figure(tmp_path):
    for corner in ("tt", "ss_cold"):
        folder = tmp_path / "spec" / "level" / f"{corner}_vref_1.2"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "level_known.log", folder / "command.log")
    with pytest.raises(SystemExit, match="ff_hot_vref_1.2"):
        curves.main([str(tmp_path / "spec"), "--run", "test", "--out", str(tmp_path / "curves")])
    assert not (tmp_path / "curves").exists()


def test_run_must_be_named(tmp_path):
    with pytest.raises(SystemExit):
        curves.main([str(tmp_path), "--run", " ", "--out", str(tmp_path / "curves")])


# power-up

def test_powerup_response_of_known_run():
    time, out, supply = curves.powerup_response(CASES / "powerup.dat")
    assert time[np.isclose(time, 10.0)] == pytest.approx([10.0])
    assert supply[np.isclose(time, 5.0)] == pytest.approx([1.65], abs=1e-6)
    assert out[np.isclose(time, 9.0)] == pytest.approx([1.7 * (1 - math.exp(-1))], abs=1e-6)
    assert out[time < 8].max() == 0


def test_powerup_without_a_supply_ramp_fails():
    with pytest.raises(curves.CurveError):
        curves.powerup_response(CASES / "powerup_no_supply.dat")


def test_powerup_garbled_run_fails(tmp_path):
    (tmp_path / "powerup.dat").write_text("0 0 0 0\n1e-6 0.1 1e-6\n")
    with pytest.raises(MeasureError):
        curves.powerup_response(tmp_path / "powerup.dat")
