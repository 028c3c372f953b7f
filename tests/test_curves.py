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


# column rail

def test_col_step_response_reads_the_load_node_at_the_column_times():
    response = curves.step_response(CASES / "col_step.dat", curves.COL_STEP_TIME, curves.COL_RELEASE_TIME, node=0)
    time, deviation = response["step"]
    assert deviation[np.isclose(time, 0.1)] == pytest.approx([-6.0], abs=1e-6)
    assert deviation[np.isclose(time, 1.5)] == pytest.approx([-2.0], abs=1e-6)
    time, deviation = response["release"]
    assert deviation[np.isclose(time, -0.5)] == pytest.approx([-2.0], abs=1e-6)
    assert deviation[np.isclose(time, 0.1)] == pytest.approx([4.0], abs=1e-6)
    assert time[0] >= -0.5 and time[-1] <= 2.0


def test_col_step_at_the_pixel_times_fails():
    with pytest.raises(MeasureError):
        curves.step_response(CASES / "col_step.dat", node=0)


@pytest.mark.parametrize("case", ["col_step_short.dat", "no_such.dat"])
def test_col_step_short_or_missing_fails(case):
    with pytest.raises(MeasureError):
        curves.step_response(CASES / case, curves.COL_STEP_TIME, curves.COL_RELEASE_TIME, node=0)


def test_column_current_of_the_bench_loads():
    assert 1e3 * curves.column_current(1800) == pytest.approx(1.0, abs=0.01)
    assert 1e3 * curves.column_current(90) == pytest.approx(19.78, abs=0.01)


def test_col_powerup_response_of_known_runs():
    time, column, supply = curves.col_powerup_response(CASES / "col_powerup_20ma.dat", 90)
    assert time[10] == pytest.approx(10.0)
    assert supply[np.isclose(time, 5.0)] == pytest.approx([1.65], abs=1e-6)
    assert column.max() == pytest.approx(1.90, abs=1e-6)
    assert time[column.argmax()] == pytest.approx(12.0)
    time, column, _ = curves.col_powerup_response(CASES / "col_powerup_1ma.dat", 1800)
    assert column.max() == pytest.approx(1.85, abs=1e-6)
    assert column[-1] == pytest.approx(1.803, abs=1e-6)


@pytest.mark.parametrize("case, resistance", [("col_powerup_20ma.dat", 1800), ("col_powerup_1ma.dat", 90)])
def test_col_powerup_with_the_other_load_fails(case, resistance):
    with pytest.raises(MeasureError):
        curves.col_powerup_response(CASES / case, resistance)


def test_col_powerup_without_a_supply_ramp_fails():
    with pytest.raises(curves.CurveError):
        curves.col_powerup_response(CASES / "col_powerup_no_supply.dat", 1800)


def test_col_powerup_garbled_or_missing_run_fails(tmp_path):
    (tmp_path / "col_powerup.dat").write_text("0 0 0 0 0 0\n1e-6 0.1 1e-6 0.1 1e-6\n")
    for path in (tmp_path / "col_powerup.dat", tmp_path / "no_such.dat"):
        with pytest.raises(MeasureError):
            curves.col_powerup_response(path, 1800)


def test_col_noise_density_of_known_file():
    frequency, density = curves.noise_density(CASES / "col_noise")
    assert density[frequency == 1e3] == pytest.approx([100.0])
    assert density[frequency == 1e6] == pytest.approx([10.0])


def test_spec_limit_of_known_configuration():
    assert curves.spec_limit(CASES / "limits.toml", "col_ceiling_powerup", "max") == pytest.approx(1.95)
    assert curves.spec_limit(CASES / "limits.toml", "col_psrr", "min") == pytest.approx(40)


@pytest.mark.parametrize("name, bound", [("col_psrr", "max"), ("col_noise", "max"), ("col_release", "max")])
def test_spec_limit_absent_or_twice_fails(name, bound):
    with pytest.raises(curves.CurveError):
        curves.spec_limit(CASES / "limits.toml", name, bound)


def test_spec_limit_of_garbled_or_missing_configuration_fails(tmp_path):
    (tmp_path / "garbled.toml").write_text('[[spec]]\nname = "col_ceiling_powerup"\nmax = \n')
    (tmp_path / "word.toml").write_text('[[spec]]\nname = "col_ceiling_powerup"\nmax = "high"\n')
    for path in (tmp_path / "garbled.toml", tmp_path / "word.toml", tmp_path / "no_such.toml"):
        with pytest.raises(curves.CurveError):
            curves.spec_limit(path, "col_ceiling_powerup", "max")


def test_ceiling_of_the_configuration_lies_above_the_level():
    assert curves.spec_limit(curves.CONFIG, "col_ceiling_powerup", "max") > curves.column_level(curves.VREF)


def column_run(spec, corners=curves.CORNERS):
    for corner in corners:
        for folder, case, name in [(f"col_step/{corner}", "col_step.dat", "col_step.dat"),
                                   (f"col_noise/{corner}", "col_noise", "col_noise"),
                                   *((f"col_powerup/{corner}_ramp_{ramp}_rcol_{resistance}", case, "col_powerup.dat")
                                     for ramp in curves.RAMPS
                                     for resistance, case in ((1800, "col_powerup_1ma.dat"), (90, "col_powerup_20ma.dat")))]:
            (spec / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, spec / folder / name)
    return spec


def test_column_run_is_read_by_corner_load_and_ramp(tmp_path):
    data = curves.collect_column(column_run(tmp_path / "spec"))
    assert sorted(data["col_step"]) == sorted(curves.CORNERS)
    time, deviation = data["col_step"]["ff_hot"]["step"]
    assert deviation[np.isclose(time, 0.1)] == pytest.approx([-6.0], abs=1e-6)
    assert data["col_powerup"]["ff_hot", 90, "100u"][1].max() == pytest.approx(1.90, abs=1e-6)
    assert data["col_powerup"]["ss_cold", 1800, "1u"][1].max() == pytest.approx(1.85, abs=1e-6)
    assert data["col_ceiling"] > curves.column_level(curves.VREF)


def test_column_run_without_a_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="ff_hot"):
        curves.collect_column(column_run(tmp_path / "spec", ("tt", "ss_cold")))


def test_column_noise_on_different_sweeps_fails(tmp_path):
    spec = column_run(tmp_path / "spec")
    lines = (CASES / "col_noise").read_text().splitlines()
    (spec / "col_noise" / "ss_cold" / "col_noise").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(curves.CurveError, match="ss_cold"):
        curves.collect_column(spec)
