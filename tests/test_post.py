import math

import numpy as np
import pytest

import post
from measure import MeasureError

US, NS = 1e-6, 1e-9


def write_step(folder, dip=0.06, tail=50 * NS, release=0.05, release_tail=100 * NS, ringing=0.0, drop=0.02,
               drop_before=0.0):
    time = np.arange(0, 50 * US + 1 * NS, 2 * NS)
    load = np.full_like(time, 1.0)
    loaded = (time >= 10 * US) & (time < 30 * US)
    load[loaded] = 0.98 - (dip - 0.02) * np.exp(-(time[loaded] - 10 * US) / tail)
    released = time >= 30 * US
    load[released] = 1.0 + release * np.exp(-(time[released] - 30 * US) / release_tail)
    load[released] += ringing * np.cos(2 * np.pi * 1e6 * (time[released] - 30 * US))
    out = load + np.where(loaded, drop, np.where(time < 10 * US, drop_before, 0.0))
    drain = out + 0.3
    np.savetxt(folder / "step.dat", np.column_stack([time, out, time, load, time, drain]))
    return folder


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_step_figures_of_known_waveform(tmp_path, capsys):
    post.step(write_step(tmp_path))
    found = figures(capsys)
    assert found["undershoot_mv"] == pytest.approx(60, abs=0.5)
    assert found["recovery_ns"] == pytest.approx(50 * math.log(8), abs=3)
    assert found["release_overshoot_mv"] == pytest.approx(50, abs=0.5)
    assert found["release_settle_ns"] == pytest.approx(100 * math.log(10), abs=3)
    assert found["follower_vds_v"] == pytest.approx(0.3, abs=1e-6)


def test_step_and_release_are_told_apart(tmp_path, capsys):
    post.step(write_step(tmp_path, dip=0.03, release=0.08, release_tail=200 * NS))
    found = figures(capsys)
    assert found["undershoot_mv"] == pytest.approx(30, abs=0.5)
    assert found["release_overshoot_mv"] == pytest.approx(80, abs=0.5)
    assert found["release_settle_ns"] == pytest.approx(200 * math.log(16), abs=5)


def test_release_that_never_settles_is_nan(tmp_path, capsys):
    post.step(write_step(tmp_path, ringing=0.02))
    assert math.isnan(figures(capsys)["release_settle_ns"])


@pytest.mark.parametrize("drop", [0.017, 0.024])
def test_step_within_the_wiring_tolerance_passes(tmp_path, capsys, drop):
    post.step(write_step(tmp_path, drop=drop))
    assert figures(capsys)["undershoot_mv"] == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("drop, drop_before", [(0.0, 0.0), (0.04, 0.0), (0.01, 0.0), (-0.02, 0.0), (0.02, 0.02)])
def test_step_that_did_not_load_the_pin_fails(tmp_path, capsys, drop, drop_before):
    with pytest.raises(MeasureError, match="wiring"):
        post.step(write_step(tmp_path, drop=drop, drop_before=drop_before))
    assert capsys.readouterr().out == ""


def test_step_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def write_biasloss(folder, absent=0.3, peak=1.8, tau=2 * US, column_peak=1.85):
    """The output and the column pin, each with its own peak: the column's 2 us after the bias arrives."""
    time = np.arange(0, 80 * US + 1 * NS, 10 * NS)
    out = np.where(time < 40 * US, absent * np.minimum(time / (10 * US), 1), 0.0)
    arrived = time >= 40 * US
    out[arrived] = 1.7 + (peak - 1.7) * np.exp(-(time[arrived] - 40 * US) / tau)
    column = 1.8 * np.minimum(time / (10 * US), 1) + (column_peak - 1.8) * np.exp(-((time - 42 * US) / (0.5 * US)) ** 2)
    np.savetxt(folder / "biasloss.dat", np.column_stack([time, out, time, column]))
    return folder


def test_biasloss_figures_of_known_waveform(tmp_path, capsys):
    post.biasloss(write_biasloss(tmp_path))
    found = figures(capsys)
    assert found["absent_peak_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["peak_v"] == pytest.approx(1.8, abs=1e-6)
    assert found["settle_us"] == pytest.approx(2 * math.log(20), abs=0.05)


def test_biasloss_peak_while_absent_is_its_own(tmp_path, capsys):
    post.biasloss(write_biasloss(tmp_path, absent=2.9, peak=1.75))
    found = figures(capsys)
    assert found["absent_peak_v"] == pytest.approx(2.9, abs=1e-6)
    assert found["peak_v"] == pytest.approx(2.9, abs=1e-6)


def test_windows_may_end_on_the_last_time_point(tmp_path, capsys):
    # a run that ends a rounding error before the stop time
    time = np.concatenate([np.arange(0, 79.99 * US, 10 * NS), [post.BIAS_END - 1e-13]])
    out = np.where(time < 40 * US, 0.1, 1.7 + 0.1 * np.exp(-(time - 40 * US) / (2 * US)))
    np.savetxt(tmp_path / "biasloss.dat", np.column_stack([time, out, time, np.full_like(time, 1.8)]), fmt="%.15e")
    post.biasloss(tmp_path)
    assert figures(capsys)["settle_us"] == pytest.approx(2 * math.log(20), abs=0.05)


def test_biasloss_garbled_file_fails(tmp_path):
    (tmp_path / "biasloss.dat").write_text("0 1.0 0 1.8\n1e-6 nan 1e-6 1.8\n")
    with pytest.raises(MeasureError):
        post.biasloss(tmp_path)


def printed(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def save(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.10g")


# function: power-up, a code every 12.5 us from 25 us, a 1 us pulse 6 us into each

ERRORS = [0.002, -0.003, 0.001, 0.0, -0.004, 0.005, -0.001, 0.003]
RISING = [0.010 * (code + 1) for code in range(8)]


def write_function(folder, levels=None, overshoots=RISING, drops=(0.02,) * 8, early=None, vref=1.2, startup=2 * US,
                   end=125 * US):
    """A code walk with the given settled levels, release overshoots and wiring drops during each pulse.

    early moves the level of one code by an amount from 1 us after its change until its pulse.
    """
    levels = levels or [post.nominal(code, vref) + error for code, error in enumerate(ERRORS)]
    time = np.arange(0, end + 1 * NS, 20 * NS)
    load = levels[0] * (1 - np.exp(-time / startup))
    drop = np.zeros_like(time)
    for code in range(8):
        start = post.CODE_START + code * post.CODE_WINDOW
        pulse = start + post.PULSE_DELAY
        release = pulse + 2 * post.EDGE + post.PULSE_WIDTH
        window = (time >= start) & (time < start + post.CODE_WINDOW)
        if code:
            load[window] = levels[code - 1] + (levels[code] - levels[code - 1]) * (1 - np.exp(-(time[window] - start) / (200 * NS)))
        if early and early[0] == code:
            load[(time >= start + 1 * US) & (time < pulse)] += early[1]
        drop[(time >= pulse + post.EDGE) & (time <= pulse + post.EDGE + post.PULSE_WIDTH)] = drops[code]

        # a 50 mV dip at the pulse's leading edge and a 25 mV rebound, which the release figure must not see
        loaded = (time >= pulse) & (time < pulse + 0.5 * US)
        since = time[loaded] - pulse
        load[loaded] += -0.05 * np.exp(-since / (50 * NS)) + 0.025 * np.exp(-((since - 0.3 * US) / (50 * NS)) ** 2)
        # the peak is held for 60 ns, so it does not hang on one sample
        after = window & (time >= release - 10 * NS)
        load[after] += overshoots[code] * np.exp(-np.maximum(time[after] - release - 50 * NS, 0) / (100 * NS))
    save(folder / "function.dat", [time, load + drop, time, load])
    return folder


@pytest.mark.parametrize("overshoots", [RISING, RISING[::-1]])
def test_function_figures_of_known_waveform(tmp_path, capsys, overshoots):
    post.function(write_function(tmp_path, overshoots=overshoots), 1.2)
    found = printed(capsys)
    for code in range(8):
        assert found[f"level_code{code}_v"] == pytest.approx([1.0 + 0.1 * code + ERRORS[code]], abs=1e-6)
    assert found["release_overshoot_mv"] == pytest.approx([1e3 * value for value in overshoots], abs=0.05)
    assert found["codes_ok"] == [8]
    # 1 V rising with tau = 2 us enters 5 mV after 2 us * ln(200)
    assert found["startup_us"] == pytest.approx([2 * math.log(200)], abs=0.05)


def test_function_startup_follows_the_ramp(tmp_path, capsys):
    post.function(write_function(tmp_path, startup=1 * US), 1.2)
    assert printed(capsys)["startup_us"] == pytest.approx([math.log(200)], abs=0.05)


@pytest.mark.parametrize("early, error, held", [(None, (5, 0.015), 7), ((2, 0.015), None, 7), ((2, -0.015), (5, -0.015), 6),
                                                ((3, 0.009), (6, -0.009), 8)])
def test_function_counts_codes_off_target_before_or_after_the_pulse(tmp_path, capsys, early, error, held):
    levels = [1.0 + 0.1 * code for code in range(8)]
    if error:
        levels[error[0]] += error[1]
    post.function(write_function(tmp_path, levels=levels, early=early), 1.2)
    assert printed(capsys)["codes_ok"] == [held]


def test_function_judges_levels_against_the_reference(tmp_path, capsys):
    levels = [post.nominal(code, 1.218) for code in range(8)]
    post.function(write_function(tmp_path, levels=levels), 1.218)
    found = printed(capsys)
    assert found["codes_ok"] == [8]
    assert found["level_code7_v"] == pytest.approx([1.7 * 1.218 / 1.2], abs=1e-6)

    # the same part judged against 1.2 V is 15 to 26 mV high at every code
    post.function(tmp_path, 1.2)
    assert printed(capsys)["codes_ok"] == [0]


@pytest.mark.parametrize("change", [
    lambda levels: levels.__setitem__(4, levels[3]),
    lambda levels: levels.__setitem__(4, levels[3] + 0.04),
    lambda levels: levels.__setitem__(4, levels[3] - 0.03),
])
def test_function_code_change_that_did_not_happen_fails(tmp_path, change):
    levels = [1.0 + 0.1 * code for code in range(8)]
    change(levels)
    with pytest.raises(MeasureError, match="code 4"):
        post.function(write_function(tmp_path, levels=levels), 1.2)


@pytest.mark.parametrize("change, held", [
    (lambda levels: levels.__setitem__(slice(3, 5), levels[4:2:-1]), 6),
    (lambda levels: levels.__setitem__(4, levels[4] + 0.04), 7),
    (lambda levels: levels.__setitem__(4, levels[3] - 0.1), 7),
])
def test_function_change_to_a_wrong_level_is_a_miss(tmp_path, capsys, change, held):
    # a tap pair taken in the wrong order moves the level by a step the wrong way, which the count must show
    levels = [1.0 + 0.1 * code for code in range(8)]
    change(levels)
    post.function(write_function(tmp_path, levels=levels), 1.2)
    assert printed(capsys)["codes_ok"] == [held]


@pytest.mark.parametrize("drops", [(0.02,) * 6 + (0.0, 0.02), (0.02, 0.02, 0.04) + (0.02,) * 5, (-0.02,) * 8])
def test_function_pulse_that_did_not_load_the_pin_fails(tmp_path, drops):
    with pytest.raises(MeasureError, match="during the pulse"):
        post.function(write_function(tmp_path, drops=drops), 1.2)


def test_function_load_before_the_pulse_fails(tmp_path):
    folder = write_function(tmp_path)
    time, (out, load) = post.read_columns(folder / "function.dat", 2)
    out = out + np.where((time > 80 * US) & (time < 85 * US), 0.02, 0.0)
    save(folder / "function.dat", [time, out, time, load])
    with pytest.raises(MeasureError, match="before the pulse at code 4"):
        post.function(folder, 1.2)


# codestep: 0 up to 7 and back to 0, a change every 3 us from 5 us

def write_codestep(folder, levels=None, taus=None, vref=1.2, errors=ERRORS, end=47 * US):
    """The level before the first change and after each change, each change settling with its own tau."""
    codes = [0, *post.CODESTEP_CODES]
    levels = levels or [post.nominal(code, vref) + errors[code] for code in codes]
    taus = taus or [100 * NS + 10 * NS * index for index in range(len(codes) - 1)]
    time = np.arange(0, end + 1 * NS, 10 * NS)
    out = np.full_like(time, levels[0])
    for index in range(len(codes) - 1):
        change = post.CODESTEP_START + index * post.CODESTEP_WINDOW
        window = time >= change
        out[window] = levels[index] + (levels[index + 1] - levels[index]) * (1 - np.exp(-(time[window] - change) / taus[index]))
    save(folder / "codestep.dat", [time, out])
    return folder, levels, taus


@pytest.mark.parametrize("order", [1, -1])
def test_codestep_figures_of_known_waveform(tmp_path, capsys, order):
    taus = [100 * NS + 10 * NS * index for index in range(14)][::order]
    folder, levels, taus = write_codestep(tmp_path, taus=taus)
    post.codestep(folder, 1.2)
    found = printed(capsys)
    expected = [tau * math.log(abs(levels[index + 1] - levels[index]) / 0.005) / NS for index, tau in enumerate(taus)]
    assert found["settle_ns"] == pytest.approx(expected, abs=1)
    for code in range(8):
        count = post.CODESTEP_CODES.count(code)
        assert found[f"final_error_code{code}_mv"] == pytest.approx([1e3 * ERRORS[code]] * count, abs=0.01)


def test_codestep_judges_levels_against_the_reference(tmp_path, capsys):
    folder, _, _ = write_codestep(tmp_path, vref=1.218)
    post.codestep(folder, 1.218)
    assert printed(capsys)["final_error_code7_mv"] == pytest.approx([1e3 * ERRORS[7]], abs=0.01)
    post.codestep(folder, 1.2)
    assert printed(capsys)["final_error_code7_mv"] == pytest.approx([1e3 * (ERRORS[7] + 0.015 * 1.7)], abs=0.01)


def flat(levels, index, value):
    return levels[:index] + [value] + levels[index + 1:]


@pytest.mark.parametrize("index, change, named", [
    (4, lambda levels: levels[3], "from code 3 to 4"),
    (4, lambda levels: levels[3] + 0.05, "from code 3 to 4"),
    (4, lambda levels: levels[3] + 0.2, "from code 3 to 4"),
    (10, lambda levels: levels[9] + 0.1, "from code 5 to 4"),
    (14, lambda levels: levels[13] - 0.05, "from code 1 to 0"),
])
def test_codestep_change_that_did_not_happen_fails(tmp_path, index, change, named):
    _, levels, _ = write_codestep(tmp_path)
    levels = flat(levels, index, change(levels))
    folder, _, _ = write_codestep(tmp_path, levels=levels)
    with pytest.raises(MeasureError, match=named):
        post.codestep(folder, 1.2)


# running under signoff

@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VREF"])
def test_main_names_a_missing_variable(tmp_path, monkeypatch, missing):
    write_codestep(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    monkeypatch.delenv(missing)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match=missing):
        post.main(["post.py", "codestep"])


@pytest.mark.parametrize("vref", ["", "one", "12"])
def test_main_refuses_a_garbled_reference(tmp_path, monkeypatch, vref):
    write_codestep(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", vref)
    with pytest.raises(SystemExit, match="SIGNOFF_VREF"):
        post.main(["post.py", "codestep"])


def test_main_runs_a_bench_and_turns_a_failed_measurement_into_an_error(tmp_path, monkeypatch, capsys):
    write_codestep(tmp_path, vref=1.182)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.182")
    post.main(["post.py", "codestep"])
    assert printed(capsys)["final_error_code0_mv"] == pytest.approx([1e3 * ERRORS[0]], abs=0.01)
    with pytest.raises(SystemExit, match="Error: .*step.dat"):
        post.main(["post.py", "step"])


# fullscale: code 0 to 7 at 5 us, back to 0 at 10 us, end at 15 us

def write_fullscale(folder, high=1.7, low=1.0, taus=(200 * NS, 100 * NS), passes=(0.0, 0.0), end=15 * US):
    """Exponential settling to each level, then a bump of the given height past it 0.5 us after the change."""
    time = np.arange(0, end + 1 * NS, 2 * NS)
    out = np.full_like(time, low)
    for change, stop, start, final, tau, past in ((5 * US, 10 * US, low, high, taus[0], passes[0]),
                                                  (10 * US, end, high, low, taus[1], passes[1])):
        after = time >= change
        window = after & (time < stop) if stop < end else after
        age = time[window] - change
        sign = 1.0 if final > start else -1.0
        out[window] = final + (start - final) * np.exp(-age / tau) + sign * past * np.exp(-((age - 0.5 * US) / (0.1 * US)) ** 2)
    save(folder / "fullscale.dat", [time, out])
    return folder


@pytest.mark.parametrize("taus", [(200 * NS, 100 * NS), (100 * NS, 200 * NS)])
def test_fullscale_settling_of_known_waveform(tmp_path, capsys, taus):
    post.fullscale(write_fullscale(tmp_path, taus=taus), 1.2)
    found = printed(capsys)
    # 0.7 V decaying to within 5 mV takes tau ln(140)
    assert found["settle_ns"] == pytest.approx([1e9 * tau * math.log(140) for tau in taus], rel=0.02)
    assert found["past_mv"] == pytest.approx([0.0, 0.0], abs=0.01)


@pytest.mark.parametrize("passes", [(0.015, 0.004), (0.004, 0.015)])
def test_fullscale_excursion_past_the_level_in_both_directions(tmp_path, capsys, passes):
    post.fullscale(write_fullscale(tmp_path, taus=(20 * NS, 20 * NS), passes=passes), 1.2)
    assert printed(capsys)["past_mv"] == pytest.approx([1e3 * past for past in passes], abs=0.2)


@pytest.mark.parametrize("high", [1.0, 1.35, 2.4, 0.3])
def test_fullscale_change_that_did_not_happen_fails(tmp_path, high):
    with pytest.raises(MeasureError, match="moved the level"):
        post.fullscale(write_fullscale(tmp_path, high=high), 1.2)


def test_fullscale_judged_against_the_reference(tmp_path, capsys):
    post.fullscale(write_fullscale(tmp_path, high=1.7 * 2 / 3, low=2 / 3), 0.8)
    assert len(printed(capsys)["settle_ns"]) == 2
    with pytest.raises(MeasureError):
        post.fullscale(write_fullscale(tmp_path, high=1.7 * 2 / 3, low=2 / 3), 1.2)




# powerup: supply ramp from 0 to 3.3 V, output rising to its level after a delay

def write_powerup(folder, level=1.7, ramp=10 * US, delay=8 * US, tau=1 * US, peak=0.0, supply=3.3, end=130 * US):
    """The output rises after a delay, with a bump of the given height 3 us after it starts."""
    time = np.arange(0, end + 1 * NS, 10 * NS)
    vdd = supply * np.clip(time / ramp, 0, 1)
    age = np.clip(time - delay, 0, None)
    bump = peak * np.exp(-((age - 3 * US) / (0.2 * US)) ** 2)
    out = np.where(time < delay, 0.0, level * (1 - np.exp(-age / tau)) + bump)
    save(folder / "powerup.dat", [time, out, time, vdd])
    return folder


def test_powerup_of_known_waveform(tmp_path, capsys):
    post.powerup(write_powerup(tmp_path, peak=0.03, tau=0.2 * US), 1.2, 7)
    found = printed(capsys)
    assert found["overshoot_mv"] == pytest.approx([30.0], abs=1.0)
    # the bump leaves the 5 mV band until about 3.27 us after the output starts, 1.27 us after the ramp
    assert found["settle_us"] == pytest.approx([1.27], abs=0.05)


def test_powerup_settling_counts_from_the_end_of_the_ramp(tmp_path, capsys):
    # 1.7 V decaying to within 5 mV takes tau ln(340) after the delay
    post.powerup(write_powerup(tmp_path, ramp=5 * US, delay=8 * US, tau=1 * US), 1.2, 7)
    assert printed(capsys)["settle_us"] == pytest.approx([3 + math.log(340)], rel=0.02)
    post.powerup(write_powerup(tmp_path, ramp=100 * US, delay=80 * US, tau=1 * US), 1.2, 7)
    assert printed(capsys)["settle_us"] == pytest.approx([0.0], abs=1e-9)


@pytest.mark.parametrize("peaks", [(0.005, 0.025), (0.025, 0.005)])
def test_powerup_overshoot_follows_its_waveform(tmp_path, capsys, peaks):
    found = []
    for peak in peaks:
        post.powerup(write_powerup(tmp_path, peak=peak, tau=0.2 * US), 1.2, 7)
        found += printed(capsys)["overshoot_mv"]
    assert found == pytest.approx([1e3 * peak for peak in peaks], abs=1.0)


@pytest.mark.parametrize("level, code", [(1.0, 7), (1.7, 0), (1.5, 6), (0.0, 5)])
def test_powerup_at_the_wrong_level_fails(tmp_path, level, code):
    with pytest.raises(MeasureError, match="settles"):
        post.powerup(write_powerup(tmp_path, level=level), 1.2, code)


def test_powerup_without_the_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="supply"):
        post.powerup(write_powerup(tmp_path, supply=1.5), 1.2, 7)


def test_powerup_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.powerup(tmp_path, 1.2, 7)
    (tmp_path / "powerup.dat").write_text("0 0 0 0\n1e-6 x 1e-6 3.3\n")
    with pytest.raises(MeasureError):
        post.powerup(tmp_path, 1.2, 7)


@pytest.mark.parametrize("code", [None, "", "seven", "8", "2.5"])
def test_powerup_needs_the_code_of_its_run(tmp_path, monkeypatch, code):
    write_powerup(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    if code is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", code)
    with pytest.raises(SystemExit, match="SIGNOFF_CODE"):
        post.main(["post.py", "powerup"])


def test_powerup_runs_under_signoff(tmp_path, monkeypatch, capsys):
    write_powerup(tmp_path, level=1.5)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VREF", "1.2"), ("SIGNOFF_CODE", "5.0")):
        monkeypatch.setenv(name, value)
    post.main(["post.py", "powerup"])
    assert printed(capsys)["overshoot_mv"] == pytest.approx([0.0], abs=0.01)


# every code walk: no file, a run that ends early, a garbled file

@pytest.mark.parametrize("bench, write, end, garbled", [
    ("function", write_function, 100 * US, "0 1.0 0\n1e-6 1.0 1e-6\n"),
    ("codestep", write_codestep, 40 * US, "0 1.0\n1e-6 one\n"),
    ("fullscale", write_fullscale, 8 * US, "0 1.0\n1e-6 1,0\n"),
])
def test_code_walk_missing_short_or_garbled_file_fails(tmp_path, bench, write, end, garbled):
    measure = getattr(post, bench)
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2)
    write(tmp_path, end=end)
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2)
    (tmp_path / f"{bench}.dat").write_text(garbled)
    with pytest.raises(MeasureError):
        measure(tmp_path, 1.2)


# latevref: the supply is up, the reference arrives at 30 us, the output follows from its floor

def write_latevref(folder, level=1.7, floor=0.48, tau=0.5 * US, peak=0.0, arrival=30 * US, vref=1.2, end=160 * US,
                   column_level=1.8, column_tau=11 * US, column_peak=0.0, column_drop=0.001, column_ringing=0.0,
                   late=0.0):
    """The output and the column rail from their floors after the reference; late moves the output after 60 us."""
    time = np.arange(0, end + 1 * NS, 10 * NS)
    reference = vref * np.clip((time - arrival) / (1 * US), 0, 1)
    age = np.clip(time - arrival, 0, None)
    bump = peak * np.exp(-((age - 3 * US) / (0.2 * US)) ** 2)
    out = np.where(time < arrival, floor, level + (floor - level) * np.exp(-age / tau) + bump)
    out += np.where(time > 61 * US, late, 0.0)
    column_load = column_level - column_drop
    column_load = np.where(time < arrival, 0.04, column_load + (0.04 - column_load) * np.exp(-age / column_tau))
    column_load += column_peak * np.exp(-((age - 80 * US) / (1 * US)) ** 2)
    column_load += column_ringing * np.cos(2 * np.pi * 1e6 * age)
    save(folder / "latevref.dat", [time, out, time, reference, time, column_load + column_drop, time, column_load])
    return folder


def test_latevref_of_known_waveform(tmp_path, capsys):
    # 1.22 V decaying to within 5 mV takes tau ln(244)
    post.latevref(write_latevref(tmp_path), 1.2, 7)
    found = printed(capsys)
    assert found["absent_peak_v"] == pytest.approx([0.48], abs=1e-6)
    assert found["settle_us"] == pytest.approx([0.5 * math.log(1.22 / 0.005)], rel=0.02)
    assert found["overshoot_mv"] == pytest.approx([0.0], abs=1e-6)


@pytest.mark.parametrize("peaks", [(0.004, 0.03), (0.03, 0.004)])
def test_latevref_overshoot_follows_its_waveform(tmp_path, capsys, peaks):
    found = []
    for peak in peaks:
        post.latevref(write_latevref(tmp_path, peak=peak, tau=0.2 * US), 1.2, 7)
        found += printed(capsys)["overshoot_mv"]
    assert found == pytest.approx([1e3 * peak for peak in peaks], abs=1.0)


@pytest.mark.parametrize("arrival", [10 * US, 50 * US])
def test_latevref_without_the_reference_on_time_fails(tmp_path, arrival):
    with pytest.raises(MeasureError, match="reference"):
        post.latevref(write_latevref(tmp_path, arrival=arrival), 1.2, 7)


def test_latevref_at_the_wrong_level_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="settles"):
        post.latevref(write_latevref(tmp_path, level=1.0), 1.2, 7)
    with pytest.raises(MeasureError):
        post.latevref(tmp_path / "none", 1.2, 7)
    (tmp_path / "latevref.dat").write_text("0 0 0 0 0 0 0 0\n1e-6 x 1e-6 0 1e-6 0 1e-6 0\n")
    with pytest.raises(MeasureError):
        post.latevref(tmp_path, 1.2, 7)


# col_step: 18 mA through 1 ohm, 2 mA more at 2 us, released at 8 us, end at 14 us

def write_col_step(folder, step=-0.006, step_tau=50 * NS, release=0.008, release_tau=100 * NS, drops=(0.018, 0.020, 0.018),
                   ringing=0.0, drift=0.0, end=14 * US):
    """The load node leaves its level by step and release one sample after each edge, then decays to the final level.

    The final level is 2 mV lower while the step is applied, as the pin is held and the wiring drops 2 mV more.
    """
    time = np.arange(0, end + 1 * NS, 2 * NS)
    idle, loaded = 1.785, 1.783
    load = np.full_like(time, idle) + drift * time / (2 * US)
    # the value at each edge's own time point is the one before it, as in a run
    during = (time > post.COL_STEP_TIME + 1 * NS) & (time < post.COL_RELEASE_TIME + 1 * NS)
    age = time[during] - post.COL_STEP_TIME - 2 * NS
    load[during] = loaded + (idle + step - loaded) * np.exp(-age / step_tau)
    after = time > post.COL_RELEASE_TIME + 1 * NS
    age = time[after] - post.COL_RELEASE_TIME - 2 * NS
    load[after] = idle + (loaded + release - idle) * np.exp(-age / release_tau) + ringing * np.cos(2 * np.pi * 1e6 * age)
    drop = np.where(time < post.COL_STEP_TIME + 1 * NS, drops[0], np.where(during, drops[1], drops[2]))
    pin = load + drop
    drain = pin + np.where(during, 0.45, 0.46)
    save(folder / "col_step.dat", [time, load, time, pin, time, drain])
    return folder


@pytest.mark.parametrize("first, second", [((0.006, 50), (0.008, 100)), ((0.008, 100), (0.006, 50))])
def test_col_step_figures_of_known_waveform(tmp_path, capsys, first, second):
    post.col_step(write_col_step(tmp_path, step=-first[0], step_tau=first[1] * NS, release=second[0], release_tau=second[1] * NS))
    found = printed(capsys)
    assert found["step_deviation_mv"] == pytest.approx([1e3 * first[0]], abs=0.01)
    assert found["release_deviation_mv"] == pytest.approx([1e3 * second[0]], abs=0.01)
    assert found["deviation_mv"] == pytest.approx([8.0], abs=0.01)
    # each edge leaves the final level by its departure less the 2 mV that the wiring moves it, one sample late
    settles = [2 + tau * math.log((departure - 0.002) / 0.001) for departure, tau in (first, second)]
    assert found["step_settle_ns"] == pytest.approx([settles[0]], abs=1)
    assert found["release_settle_ns"] == pytest.approx([settles[1]], abs=1)
    assert found["settle_ns"] == pytest.approx([max(settles)], abs=1)
    assert found["vds_follower_v"] == pytest.approx([0.45], abs=1e-6)


def test_col_step_departure_counts_either_way(tmp_path, capsys):
    # a rise on the step and a fall on the release, each against the level just before its edge
    post.col_step(write_col_step(tmp_path, step=0.007, release=-0.004))
    found = printed(capsys)
    assert found["step_deviation_mv"] == pytest.approx([7.0], abs=0.01)
    assert found["release_deviation_mv"] == pytest.approx([4.0], abs=0.01)
    assert found["deviation_mv"] == pytest.approx([7.0], abs=0.01)


def test_col_step_that_never_settles_is_nan(tmp_path, capsys):
    post.col_step(write_col_step(tmp_path, ringing=0.003))
    found = printed(capsys)
    assert math.isnan(found["release_settle_ns"][0]) and math.isnan(found["settle_ns"][0])
    assert not math.isnan(found["step_settle_ns"][0])


@pytest.mark.parametrize("drops", [(0.018, 0.018, 0.018), (0.018, 0.016, 0.018), (0.009, 0.011, 0.009), (0.018, 0.020, 0.020)])
def test_col_step_that_did_not_load_the_pin_fails(tmp_path, capsys, drops):
    with pytest.raises(MeasureError, match="column wiring"):
        post.col_step(write_col_step(tmp_path, drops=drops))
    assert capsys.readouterr().out == ""


def test_col_step_on_a_rail_still_moving_fails(tmp_path):
    with pytest.raises(MeasureError, match="moves by 1 mV"):
        post.col_step(write_col_step(tmp_path, drift=0.002))


def test_col_step_missing_short_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.col_step(tmp_path)
    write_col_step(tmp_path, end=10 * US)
    with pytest.raises(MeasureError):
        post.col_step(tmp_path)
    (tmp_path / "col_step.dat").write_text("0 1.78 0 1.8 0 2.2\n1e-6 1.78 1e-6 x 1e-6 2.2\n")
    with pytest.raises(MeasureError):
        post.col_step(tmp_path)


# col_loop_outer and col_loop_inner: one break point each, no code

def write_col_loop(folder, name, gain=1000.0, poles=(1e3, 1e6), sign=1.0, shift=1.0):
    """Both injections into a known loop: a driver of 100 ohm into 10 kohm, so T = gain poles * 10k / 10.1k."""
    frequency = np.logspace(2, 9, 281)
    forward_gain = sign * gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    driver, receiver = 100.0, 1e4
    forward = np.ones_like(frequency, dtype=complex)
    returned = -(forward_gain + driver / receiver) * forward
    node = 1.0 / ((forward_gain + 1) / driver + 1 / receiver)
    current = node * (forward_gain + 1) / driver
    save(folder / f"{name}_v", [frequency, forward.real, forward.imag, frequency, returned.real, returned.imag])
    save(folder / f"{name}_i", [shift * frequency, current.real, current.imag])
    return folder


@pytest.mark.parametrize("poles, crossover, phase", [((1e3, 1e6), 0.782, 52.0), ((1e3, 3e6), 0.945, 72.6)])
def test_col_loop_of_known_loop(tmp_path, capsys, poles, crossover, phase):
    post.col_loop(write_col_loop(tmp_path, "col_loop_outer", poles=poles), "col_loop_outer")
    found = printed(capsys)
    assert found["ugf_mhz"] == pytest.approx([crossover], rel=0.01)
    assert found["pm_deg"] == pytest.approx([phase], abs=0.3)


def test_col_loop_reads_its_own_files(tmp_path, capsys):
    write_col_loop(tmp_path, "col_loop_outer", poles=(1e3, 3e6))
    write_col_loop(tmp_path, "col_loop_inner", poles=(1e3, 1e6))
    post.col_loop(tmp_path, "col_loop_inner")
    assert printed(capsys)["pm_deg"] == pytest.approx([52.0], abs=0.3)


def test_col_loop_with_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError, match="feedback sign"):
        post.col_loop(write_col_loop(tmp_path, "col_loop_inner", sign=-1.0), "col_loop_inner")


def test_col_loop_missing_mismatched_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.col_loop(tmp_path, "col_loop_outer")
    write_col_loop(tmp_path, "col_loop_outer", shift=1.01)
    with pytest.raises(MeasureError, match="different frequencies"):
        post.col_loop(tmp_path, "col_loop_outer")
    write_col_loop(tmp_path, "col_loop_outer")
    (tmp_path / "col_loop_outer_i").write_text("100 1 0\n200 one 0\n")
    with pytest.raises(MeasureError):
        post.col_loop(tmp_path, "col_loop_outer")


@pytest.mark.parametrize("bench, figure, value", [("col_step", "deviation_mv", 8.0), ("col_loop_outer", "pm_deg", 52.0),
                                                   ("col_loop_inner", "pm_deg", 52.0)])
def test_column_step_and_loop_benches_run_under_signoff(tmp_path, monkeypatch, capsys, bench, figure, value):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    with pytest.raises(SystemExit, match="Error: cannot read"):
        post.main(["post.py", bench])
    if bench == "col_step":
        write_col_step(tmp_path)
    else:
        write_col_loop(tmp_path, bench)
    post.main(["post.py", bench])
    assert printed(capsys)[figure] == pytest.approx([value], abs=0.3)
# column rail figures in the pixel rail's benches

def test_biasloss_column_peak_is_the_column_pin(tmp_path, capsys):
    post.biasloss(write_biasloss(tmp_path, peak=1.76, column_peak=1.91))
    found = figures(capsys)
    assert found["col_peak_v"] == pytest.approx(1.91, abs=1e-4)
    assert found["peak_v"] == pytest.approx(1.76, abs=1e-6)


def test_biasloss_without_the_column_fails(tmp_path):
    time = np.arange(0, 80 * US + 1 * NS, 10 * NS)
    np.savetxt(tmp_path / "biasloss.dat", np.column_stack([time, np.full_like(time, 1.7)]))
    with pytest.raises(MeasureError):
        post.biasloss(tmp_path)


@pytest.mark.parametrize("level", [0.0, 1.7, 1.9])
def test_biasloss_with_the_column_rail_down_or_off_level_fails(tmp_path, level):
    time = np.arange(0, 80 * US + 1 * NS, 10 * NS)
    out = np.where(time < 40 * US, 0.1, 1.7 + 0.1 * np.exp(-(time - 40 * US) / (2 * US)))
    np.savetxt(tmp_path / "biasloss.dat", np.column_stack([time, out, time, np.full_like(time, level)]))
    with pytest.raises(MeasureError, match="column rail"):
        post.biasloss(tmp_path)


def test_latevref_column_of_known_waveform(tmp_path, capsys):
    post.latevref(write_latevref(tmp_path), 1.2, 7)
    found = printed(capsys)
    # 1.759 V from its floor to within 5 mV takes 11 us ln(351.8)
    assert found["col_settle_us"] == pytest.approx([11 * math.log(1.759 / 0.005)], rel=0.01)
    assert found["col_peak_v"] == pytest.approx([1.8], abs=1e-4)

    # a bump of 120 mV 80 us after the reference is the pin's peak, and the load node settles after it; the rise
    # is still about 1 mV short of the level there, so the bump leaves the band at 6 mV
    post.latevref(write_latevref(tmp_path, column_peak=0.12), 1.2, 7)
    found = printed(capsys)
    assert found["col_peak_v"] == pytest.approx([1.92 - 1.759 * math.exp(-80 / 11)], abs=1e-4)
    assert found["col_settle_us"] == pytest.approx([80 + math.sqrt(math.log(0.12 / 0.006))], abs=0.01)


@pytest.mark.parametrize("taus", [(6 * US, 14 * US), (14 * US, 6 * US)])
def test_latevref_column_settling_follows_its_waveform(tmp_path, capsys, taus):
    found = []
    for tau in taus:
        post.latevref(write_latevref(tmp_path, column_tau=tau), 1.2, 7)
        found += printed(capsys)["col_settle_us"]
    assert found == pytest.approx([tau / US * math.log(1.759 / 0.005) for tau in taus], rel=0.01)


def test_latevref_output_figures_end_at_60_us(tmp_path, capsys):
    post.latevref(write_latevref(tmp_path), 1.2, 7)
    before = printed(capsys)
    post.latevref(write_latevref(tmp_path, late=0.05), 1.2, 7)
    after = printed(capsys)
    for name in ("absent_peak_v", "overshoot_mv", "settle_us"):
        assert after[name] == before[name]


@pytest.mark.parametrize("change, named", [
    (dict(end=60 * US), "short of"),
    (dict(column_drop=0.0), "column wiring"),
    (dict(column_drop=0.02), "column wiring"),
    (dict(column_level=1.7), "column rail sits"),
])
def test_latevref_column_short_run_unloaded_or_off_level_fails(tmp_path, change, named):
    with pytest.raises(MeasureError, match=named):
        post.latevref(write_latevref(tmp_path, **change), 1.2, 7)


def test_latevref_column_that_never_settles_is_nan(tmp_path, capsys):
    post.latevref(write_latevref(tmp_path, column_ringing=0.008), 1.2, 7)
    assert math.isnan(printed(capsys)["col_settle_us"][0])


# col_disturb: pixel step at 2 us, release at 6 us, codes 7 to 0 at 10 us, 0 to 7 at 30 us, 7 to 0 at 50 us

DISTURB_EVENTS = [2 * US, 6 * US, 10 * US, 30 * US, 50 * US]


def write_col_disturb(folder, moves=(0.0001, -0.0002, 0.0003, -0.0004, 0.0002), codes=(7, 0, 7, 0), drop=0.02,
                      column_drop=0.02, column_level=1.8, early=0.0, vref=1.2, end=75 * US):
    """The column load node moved by a bump of each signed height 0.3 us after each pixel event.

    early puts a bump 1.5 us before the first event, which the figure must not see.
    """
    time = np.arange(0, end + 1 * NS, 10 * NS)
    out = np.full_like(time, post.nominal(codes[0], vref))
    for (change, _), old, new in zip(post.DISTURB_CODES, codes, codes[1:]):
        after = time >= change
        out[after] = post.nominal(new, vref) + (post.nominal(old, vref) - post.nominal(new, vref)) * np.exp(-(time[after] - change) / (200 * NS))
    load = out - np.where((time > 2.02 * US) & (time < 6 * US), drop, 0.0)
    column_load = np.full_like(time, column_level * vref / 1.2 - column_drop)
    for event, move in zip(DISTURB_EVENTS, moves):
        column_load += move * np.exp(-((time - event - 0.3 * US) / (0.1 * US)) ** 2)
    column_load += early * np.exp(-((time - 0.5 * US) / (0.1 * US)) ** 2)
    save(folder / "col_disturb.dat", [time, out, time, load, time, column_load + column_drop, time, column_load])
    return folder


@pytest.mark.parametrize("moves, peak", [
    ((0.0001, -0.0002, 0.0003, -0.0004, 0.0002), 0.4),
    ((-0.0004, 0.0003, -0.0002, 0.0001, 0.0002), 0.4),
    ((0.0001, 0.0002, 0.0003, 0.0002, 0.0015), 1.5),
    ((0.0015, 0.0002, 0.0003, 0.0002, 0.0001), 1.5),
    ((0.0, -0.0012, 0.0, 0.0, 0.0), 1.2),
])
def test_col_disturb_takes_the_largest_move_either_way(tmp_path, capsys, moves, peak):
    post.col_disturb(write_col_disturb(tmp_path, moves=moves), 1.2)
    assert printed(capsys)["peak_mv"] == pytest.approx([peak], abs=0.01)


def test_col_disturb_counts_from_the_level_before_the_first_event(tmp_path, capsys):
    post.col_disturb(write_col_disturb(tmp_path, early=0.003), 1.2)
    assert printed(capsys)["peak_mv"] == pytest.approx([0.4], abs=0.01)


def test_col_disturb_judged_against_the_reference(tmp_path, capsys):
    post.col_disturb(write_col_disturb(tmp_path, vref=1.218), 1.218)
    assert printed(capsys)["peak_mv"] == pytest.approx([0.4], abs=0.01)
    with pytest.raises(MeasureError, match="column rail sits"):
        post.col_disturb(write_col_disturb(tmp_path, vref=1.218, column_level=1.8 * 1.2 / 1.218), 1.218)


@pytest.mark.parametrize("change, named", [
    (dict(drop=0.0), "before the release"),
    (dict(drop=0.04), "before the release"),
    (dict(codes=(7, 7, 7, 0)), "from code 7 to 0"),
    (dict(codes=(7, 0, 3, 0)), "from code 0 to 7"),
    (dict(codes=(7, 0, 7, 7)), "from code 7 to 0"),
    (dict(column_drop=0.001), "column wiring"),
    (dict(column_level=1.7), "column rail sits"),
    (dict(end=60 * US), "outside the run"),
])
def test_col_disturb_without_its_events_fails(tmp_path, change, named):
    with pytest.raises(MeasureError, match=named):
        post.col_disturb(write_col_disturb(tmp_path, **change), 1.2)


def test_col_disturb_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.col_disturb(tmp_path, 1.2)
    (tmp_path / "col_disturb.dat").write_text("0 1.7 0 1.7 0 1.8 0 1.78\n1e-6 1.7 1e-6 1.7 1e-6 x 1e-6 1.78\n")
    with pytest.raises(MeasureError):
        post.col_disturb(tmp_path, 1.2)


# col_powerup: supply ramp from 0, the column rising after a delay, the run ending 150 us after the ramp

def write_col_powerup(folder, ramp=10 * US, delay=12 * US, tau=5 * US, bumps=(), level=1.8, drop=0.001, supply=3.3,
                      tail=150 * US):
    """The column rising from 0 after a delay, with bumps (time after the delay, height) at both nodes."""
    time = np.arange(0, ramp + tail + 1 * NS, 20 * NS)
    vdd = supply * np.clip(time / ramp, 0, 1)
    age = np.clip(time - delay, 0, None)
    column_load = np.where(time < delay, 0.0, (level - drop) * (1 - np.exp(-age / tau)))
    for when, height in bumps:
        column_load += height * np.exp(-((time - delay - when) / (0.3 * US)) ** 2)
    save(folder / "col_powerup.dat", [time, column_load + drop, time, column_load, time, vdd])
    return folder


def test_col_powerup_of_known_waveform(tmp_path, capsys):
    post.col_powerup(write_col_powerup(tmp_path), 1.2)
    found = printed(capsys)
    # 1.799 V to within 5 mV takes tau ln(359.8) after the delay, 2 us after the ramp
    assert found["settle_us"] == pytest.approx([2 + 5 * math.log(1.799 / 0.005)], rel=0.01)
    assert found["peak_v"] == pytest.approx([1.8], abs=1e-4)


@pytest.mark.parametrize("bumps", [((10 * US, 0.04), (60 * US, 0.09)), ((10 * US, 0.09), (60 * US, 0.04))])
def test_col_powerup_peak_is_the_highest_either_way(tmp_path, capsys, bumps):
    post.col_powerup(write_col_powerup(tmp_path, tau=1 * US, bumps=bumps), 1.2)
    found = printed(capsys)
    assert found["peak_v"] == pytest.approx([1.89], abs=1e-3)
    # the bump at 60 us holds the load node out of the band until about 60.5 us after the delay
    assert found["settle_us"] == pytest.approx([2 + 60 + 0.3 * math.sqrt(math.log(bumps[1][1] / 0.005))], abs=0.05)


def test_col_powerup_settling_counts_from_the_end_of_the_ramp(tmp_path, capsys):
    post.col_powerup(write_col_powerup(tmp_path, ramp=100 * US, delay=50 * US, tau=5 * US), 1.2)
    assert printed(capsys)["settle_us"] == pytest.approx([0.0], abs=1e-9)
    post.col_powerup(write_col_powerup(tmp_path, ramp=1 * US, delay=3 * US, tau=10 * US), 1.2)
    assert printed(capsys)["settle_us"] == pytest.approx([2 + 10 * math.log(1.799 / 0.005)], rel=0.01)


@pytest.mark.parametrize("change, named", [
    (dict(supply=1.5), "supply"),
    (dict(tail=100 * US), "short of"),
    (dict(ramp=100 * US, tail=110 * US), "short of"),
    (dict(level=1.7), "column rail sits"),
    (dict(drop=0.0), "column wiring"),
    (dict(drop=0.02), "column wiring"),
])
def test_col_powerup_without_its_conditions_fails(tmp_path, change, named):
    with pytest.raises(MeasureError, match=named):
        post.col_powerup(write_col_powerup(tmp_path, **change), 1.2)


def test_col_powerup_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.col_powerup(tmp_path, 1.2)
    (tmp_path / "col_powerup.dat").write_text("0 0 0 0 0 0\n1e-6 0 1e-6 0 1e-6 one\n")
    with pytest.raises(MeasureError):
        post.col_powerup(tmp_path, 1.2)


def test_col_powerup_at_20_ma_of_known_waveform(tmp_path, capsys):
    # 90 ohm behind the 1 ohm wiring at 1.8 V: 19.78 mA, so the wiring drops 19.78 mV
    current = 1.8 / 91
    post.col_powerup(write_col_powerup(tmp_path, drop=current), 1.2, current)
    found = printed(capsys)
    assert found["settle_us"] == pytest.approx([2 + 5 * math.log((1.8 - current) / 0.005)], rel=0.01)
    assert found["peak_v"] == pytest.approx([1.8], abs=1e-4)


@pytest.mark.parametrize("drop, current", [(0.001, 1.8 / 91), (1.8 / 91, 0.001)])
def test_col_powerup_with_the_other_load_fails(tmp_path, drop, current):
    with pytest.raises(MeasureError, match="column wiring"):
        post.col_powerup(write_col_powerup(tmp_path, drop=drop), 1.2, current)


@pytest.mark.parametrize("resistance, current", [("1800", 1.8 / 1801), ("90.0", 1.8 / 91), ("1.8e3", 1.8 / 1801)])
def test_column_load_of_run_reads_the_resistance(monkeypatch, resistance, current):
    monkeypatch.setenv("SIGNOFF_RCOL", resistance)
    assert post.column_load_of_run(1.2) == pytest.approx(current, rel=1e-6)
    # the level follows the reference, and the current with it
    assert post.column_load_of_run(1.218) == pytest.approx(current * 1.218 / 1.2, rel=1e-6)


@pytest.mark.parametrize("resistance, named", [(None, "not set"), ("1.8k", "not a number"), ("ninety", "not a number"),
                                               ("1e12", "no column load"), ("40", "no column load"),
                                               ("0", "no column load"), ("-90", "no column load")])
def test_column_load_of_run_missing_garbled_or_out_of_range_fails(monkeypatch, resistance, named):
    if resistance is None:
        monkeypatch.delenv("SIGNOFF_RCOL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RCOL", resistance)
    with pytest.raises(SystemExit, match=named):
        post.column_load_of_run(1.2)


# col_release: 20 mA to 0 at 5 us, the run ending at 25 us

def write_col_release(folder, overshoot=0.075, tau=100 * NS, spike=0.03, level=1.803, before=0.02, after=0.0,
                      ringing=0.0, end=25 * US):
    """The load node rising past its level at the release and decaying; the pin has a spike of its own on top."""
    time = np.arange(0, end + 1 * NS, 2 * NS)
    released = time >= post.COLUMN_RELEASE
    age = time[released] - post.COLUMN_RELEASE
    column_load = np.full_like(time, level - before)
    column_load[released] = level - after + overshoot * np.exp(-age / tau) + ringing * np.cos(2 * np.pi * 1e6 * age)
    column = column_load + np.where(released, after, before)
    column[released] += spike * np.exp(-((age - 30 * NS) / (10 * NS)) ** 2)
    save(folder / "col_release.dat", [time, column, time, column_load])
    return folder


def test_col_release_of_known_waveform(tmp_path, capsys):
    post.col_release(write_col_release(tmp_path), 1.2)
    found = printed(capsys)
    assert found["overshoot_mv"] == pytest.approx([75], abs=0.1)
    # 75 mV decaying to within 5 mV takes tau ln(15)
    assert found["settle_us"] == pytest.approx([0.1 * math.log(15)], abs=0.005)
    # the pin's peak holds the spike on top of the load node's decay 30 ns in
    assert found["peak_v"] == pytest.approx([1.803 + 0.075 * math.exp(-0.3) + 0.03], abs=1e-3)


@pytest.mark.parametrize("overshoots", [(0.03, 0.12), (0.12, 0.03)])
def test_col_release_follows_its_waveform(tmp_path, capsys, overshoots):
    found = []
    for overshoot in overshoots:
        post.col_release(write_col_release(tmp_path, overshoot=overshoot, tau=200 * NS, spike=0.0), 1.2)
        found.append(printed(capsys))
    assert [figure["overshoot_mv"][0] for figure in found] == pytest.approx([1e3 * value for value in overshoots], abs=0.1)
    assert [figure["settle_us"][0] for figure in found] == pytest.approx([0.2 * math.log(value / 0.005) for value in overshoots], abs=0.01)
    assert [figure["peak_v"][0] for figure in found] == pytest.approx([1.803 + value for value in overshoots], abs=1e-3)


def test_col_release_that_never_settles_is_nan(tmp_path, capsys):
    post.col_release(write_col_release(tmp_path, ringing=0.008), 1.2)
    assert math.isnan(printed(capsys)["settle_us"][0])


@pytest.mark.parametrize("change, named", [
    (dict(before=0.0), "before the release"),
    (dict(before=0.02, after=0.02), "after the release"),
    (dict(level=1.75), "column rail sits"),
    (dict(end=20 * US), "outside the run"),
])
def test_col_release_without_its_release_fails(tmp_path, change, named):
    with pytest.raises(MeasureError, match=named):
        post.col_release(write_col_release(tmp_path, **change), 1.2)


def test_col_release_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.col_release(tmp_path, 1.2)
    (tmp_path / "col_release.dat").write_text("0 1.8 0 1.78\n1e-6 1.8\n")
    with pytest.raises(MeasureError):
        post.col_release(tmp_path, 1.2)


# col_supply: 3.135 to 3.465 V at 5 us and back at 30 us, each in 1 us, the run ending at 55 us

def write_col_supply(folder, low=3.135, high=3.465, bumps=(0.001, 0.003), level=1.803, drop=0.001, end=55 * US):
    time = np.arange(0, end + 1 * NS, 10 * NS)
    supply = low + (high - low) * (np.clip((time - 5 * US) / US, 0, 1) - np.clip((time - 30 * US) / US, 0, 1))
    column_load = np.full_like(time, level - drop)
    for start, bump in zip((5 * US, 30 * US), bumps):
        column_load += bump * np.exp(-((time - start - 1.2 * US) / (0.3 * US)) ** 2)
    save(folder / "col_supply.dat", [time, column_load + drop, time, column_load, time, supply])
    return folder


@pytest.mark.parametrize("bumps", [(0.001, 0.003), (0.003, 0.001), (-0.004, 0.002)])
def test_col_supply_peak_is_the_highest_either_way(tmp_path, capsys, bumps):
    post.col_supply(write_col_supply(tmp_path, bumps=bumps), 1.2)
    assert printed(capsys)["peak_v"] == pytest.approx([1.803 + max(bumps)], abs=1e-5)


@pytest.mark.parametrize("change, named", [
    (dict(low=3.3, high=3.3), "supply"),
    (dict(low=3.135, high=3.3), "supply"),
    (dict(low=3.465, high=3.135), "supply"),
    (dict(drop=0.0), "column wiring"),
    (dict(level=1.85), "column rail sits"),
    (dict(end=40 * US), "outside the run"),
])
def test_col_supply_without_its_step_fails(tmp_path, change, named):
    with pytest.raises(MeasureError, match=named):
        post.col_supply(write_col_supply(tmp_path, **change), 1.2)


def test_col_supply_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.col_supply(tmp_path, 1.2)
    (tmp_path / "col_supply.dat").write_text("0 1.8 0 1.8 0 3.135\n1e-6 1.8 1e-6 1.8 1e-6 inf\n")
    with pytest.raises(MeasureError):
        post.col_supply(tmp_path, 1.2)


@pytest.mark.parametrize("bench, write", [("col_disturb", write_col_disturb), ("col_powerup", write_col_powerup),
                                          ("col_release", write_col_release), ("col_supply", write_col_supply)])
def test_column_transient_benches_run_under_signoff(tmp_path, monkeypatch, capsys, bench, write):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    monkeypatch.setenv("SIGNOFF_RCOL", "1800")
    with pytest.raises(SystemExit, match=f"Error: .*{bench}.dat"):
        post.main(["post.py", bench])
    write(tmp_path)
    post.main(["post.py", bench])
    assert all(not math.isnan(value) for values in printed(capsys).values() for value in values)
