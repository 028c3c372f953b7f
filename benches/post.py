"""Figures of the transient and loop benches, from the files their decks wrote in the run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, departure, margin, overshoot, read_columns, read_complex, return_ratio, settle_time, undershoot, value_at  # noqa: E402

US, NS = 1e-6, 1e-9
CODE_START, CODE_WINDOW = 25 * US, 12.5 * US
PULSE_DELAY, PULSE_WIDTH, EDGE = 6 * US, 1 * US, 20 * NS
CODESTEP_START, CODESTEP_WINDOW = 5 * US, 3 * US
CODESTEP_CODES = [1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0]
STEP_TIME, RELEASE_TIME, RELEASE_END = 10 * US, 30 * US, 50 * US
BIAS_ARRIVAL, BIAS_END = 40 * US, 80 * US
FULLSCALE_UP, FULLSCALE_DOWN, FULLSCALE_END = 5 * US, 10 * US, 15 * US
REFERENCE_ARRIVAL, REFERENCE_END = 30 * US, 60 * US

# 10 mA through the 2 ohm wiring, and the step between adjacent codes, each held within 25%
WIRING_DROP, CODE_STEP, TOLERANCE = 0.020, 0.100, 0.25


def nominal(code, vref=1.2):
    return (1.0 + 0.1 * code) * vref / 1.2


def show(name, value):
    print(f"{name} = {value:.6g}")


def mean_between(time, values, start, stop):
    # allow 1 ps of rounding, because a window may end on the run's last time point
    inside = (time >= start) & (time <= stop)
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12 or not start < stop or not inside.any():
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    return float(values[inside].mean())


def settled(time, values, end):
    return mean_between(time, values, end - 1 * US, end)


def check_drop(drop, expected, what):
    """Raise MeasureError unless the wiring drop is expected within the tolerance (near 0 when none is)."""
    if abs(drop - expected) > TOLERANCE * WIRING_DROP:
        raise MeasureError(f"the wiring drops {1e3 * drop:.3g} mV {what}, not {1e3 * expected:g} mV")


def check_move(moved, expected, what):
    """Raise MeasureError unless the level moved by expected within the tolerance, in its direction."""
    if abs(moved - expected) > TOLERANCE * abs(expected):
        raise MeasureError(f"{what} moved the level by {1e3 * moved:+.3g} mV, not {1e3 * expected:+.3g} mV")


def check_happened(moved, expected, what):
    """Raise MeasureError unless the level moved by at least half of what was expected, either way.

    A change that moved the level by the wrong amount did happen; its level is judged as a miss.
    """
    if abs(moved) < 0.5 * abs(expected):
        raise MeasureError(f"{what} moved the level by {1e3 * moved:+.3g} mV, not {1e3 * expected:+.3g} mV")


def function(folder, vref):
    time, (out, load) = read_columns(folder / "function.dat", 2)
    held, levels = 0, []
    for code in range(8):
        start = CODE_START + code * CODE_WINDOW
        pulse = start + PULSE_DELAY
        release = pulse + EDGE + PULSE_WIDTH + EDGE

        # the row-reset pulse must load the pin
        check_drop(mean_between(time, out - load, pulse - 1 * US, pulse), 0.0, f"before the pulse at code {code}")
        check_drop(mean_between(time, out - load, pulse + EDGE + PULSE_WIDTH / 2, pulse + EDGE + PULSE_WIDTH),
                   WIRING_DROP, f"during the pulse at code {code}")

        before = value_at(time, out, pulse - 0.1 * US)
        after = value_at(time, out, release + 5 * US)
        if levels:
            check_happened(after - levels[-1], CODE_STEP * vref / 1.2, f"the change to code {code}")
        levels.append(after)
        target = nominal(code, vref)
        show(f"level_code{code}_v", after)
        show("release_overshoot_mv", 1e3 * overshoot(time, load, value_at(time, load, pulse - 0.1 * US), release, release + 5 * US))
        held += abs(before - target) <= 0.010 and abs(after - target) <= 0.010
    show("codes_ok", held)
    first = value_at(time, out, CODE_START + PULSE_DELAY - 0.1 * US)
    startup = settle_time(time, out, first, 0.005, 0.0, CODE_START + PULSE_DELAY - 0.1 * US)
    show("startup_us", startup / US if startup is not None else float("nan"))


def step(folder):
    time, (out, load, drain) = read_columns(folder / "step.dat", 3)
    check_drop(settled(time, out - load, STEP_TIME), 0.0, "before the step")
    check_drop(settled(time, out - load, RELEASE_TIME), WIRING_DROP, "before the release")

    before = value_at(time, load, STEP_TIME - 0.1 * US)
    final = settled(time, load, RELEASE_TIME)
    show("undershoot_mv", 1e3 * undershoot(time, load, before, STEP_TIME, RELEASE_TIME))
    recovery = settle_time(time, load, final, 0.005, STEP_TIME, RELEASE_TIME)
    show("recovery_ns", recovery / NS if recovery is not None else float("nan"))
    show("follower_vds_v", value_at(time, drain - out, RELEASE_TIME))

    # release, against the no-load level before the step
    idle = settled(time, load, RELEASE_END)
    show("release_overshoot_mv", 1e3 * overshoot(time, load, before, RELEASE_TIME, RELEASE_END))
    release = settle_time(time, load, idle, 0.005, RELEASE_TIME, RELEASE_END)
    show("release_settle_ns", release / NS if release is not None else float("nan"))


def codestep(folder, vref):
    time, (out,) = read_columns(folder / "codestep.dat", 1)
    previous, level = 0, mean_between(time, out, CODESTEP_START - 0.2 * US, CODESTEP_START)
    for index, code in enumerate(CODESTEP_CODES):
        change = CODESTEP_START + index * CODESTEP_WINDOW
        end = change + CODESTEP_WINDOW
        final = mean_between(time, out, end - 0.2 * US, end)
        check_move(final - level, (code - previous) * CODE_STEP * vref / 1.2, f"the change from code {previous} to {code}")
        settle = settle_time(time, out, final, 0.005, change, end)
        show("settle_ns", settle / NS if settle is not None else float("nan"))
        show(f"final_error_code{code}_mv", 1e3 * (final - nominal(code, vref)))
        previous, level = code, final


def biasloss(folder):
    time, (out, column) = read_columns(folder / "biasloss.dat", 2)
    show("absent_peak_v", float(out[time <= BIAS_ARRIVAL].max()))
    show("peak_v", float(out.max()))
    final = settled(time, out, BIAS_END)
    start = settle_time(time, out, final, 0.005, BIAS_ARRIVAL, BIAS_END)
    show("settle_us", start / US if start is not None else float("nan"))

    # the column rail must have come up once the bias arrived, whatever the reference spread
    if abs(settled(time, column, BIAS_END) - COLUMN_LEVEL) > 0.05 * COLUMN_LEVEL:
        raise MeasureError(f"the column rail ends at {settled(time, column, BIAS_END):.4g} V, not near {COLUMN_LEVEL:g} V")
    show("col_peak_v", float(column.max()))


def fullscale(folder, vref):
    time, (out,) = read_columns(folder / "fullscale.dat", 1)
    level = mean_between(time, out, FULLSCALE_UP - 0.2 * US, FULLSCALE_UP)
    for change, end, step in ((FULLSCALE_UP, FULLSCALE_DOWN, 7), (FULLSCALE_DOWN, FULLSCALE_END, -7)):
        final = mean_between(time, out, end - 0.2 * US, end)
        check_move(final - level, step * CODE_STEP * vref / 1.2, f"the change at {change / US:g} us")
        settle = settle_time(time, out, final, 0.005, change, end)
        show("settle_ns", settle / NS if settle is not None else float("nan"))
        passed = overshoot(time, out, final, change, end) if step > 0 else undershoot(time, out, final, change, end)
        show("past_mv", 1e3 * max(passed, 0.0))
        level = final


def powerup(folder, vref, code):
    time, (out, supply) = read_columns(folder / "powerup.dat", 2)
    full = mean_between(time, supply, time[-1] - 1 * US, time[-1])
    ramped = time[supply >= 0.999 * full]
    if full < 3.0 or not ramped.size:
        raise MeasureError(f"the supply reaches only {full:.3g} V")
    final = mean_between(time, out, time[-1] - 1 * US, time[-1])
    if abs(final - nominal(code, vref)) > 0.020:
        raise MeasureError(f"the output settles at {final:.4g} V, not at code {code}")
    show("overshoot_mv", 1e3 * max(float(out.max()) - final, 0.0))
    settle = settle_time(time, out, final, 0.005, 0.0, time[-1])
    show("settle_us", max(settle - ramped[0], 0.0) / US if settle is not None else float("nan"))


def latevref(folder, vref, code):
    time, (out, reference, column, column_load) = read_columns(folder / "latevref.dat", 4)
    if (value_at(time, reference, REFERENCE_ARRIVAL - 1 * US) > 0.01
            or abs(value_at(time, reference, REFERENCE_ARRIVAL + 2 * US) - vref) > 0.01):
        raise MeasureError(f"the reference does not arrive at {REFERENCE_ARRIVAL / US:g} us")

    # the output is judged up to 60 us, whatever the column rail needs after it. The window ends on the run's own
    # time point there, which 60 * US misses by a rounding error.
    end = float(time[abs(time - REFERENCE_END).argmin()])
    final = settled(time, out, end)
    if abs(final - nominal(code, vref)) > 0.020:
        raise MeasureError(f"the output settles at {final:.4g} V, not at code {code}")
    show("absent_peak_v", float(out[time <= REFERENCE_ARRIVAL].max()))
    show("overshoot_mv", 1e3 * max(float(out[time <= end].max()) - final, 0.0))
    settle = settle_time(time, out, final, 0.005, REFERENCE_ARRIVAL, end)
    show("settle_us", settle / US if settle is not None else float("nan"))

    column_final = column_settled(time, column, column_load, REFERENCE_ARRIVAL, COLUMN_IDLE, vref)
    settle = settle_time(time, column_load, column_final, 0.005, REFERENCE_ARRIVAL, time[-1])
    show("col_settle_us", settle / US if settle is not None else float("nan"))
    show("col_peak_v", float(column.max()))


def loop_gain(folder, name, code):
    frequency, (forward, returned) = read_complex(folder / f"{name}_v_{code}", 2)
    other, (current,) = read_complex(folder / f"{name}_i_{code}", 1)
    if len(other) != len(frequency):
        raise MeasureError("the two injections were swept over different frequencies")
    return frequency, return_ratio(forward, returned, -current)


def loop(folder, name):
    for code in range(8):
        crossover, phase = margin(*loop_gain(folder, name, code))
        show("pm_deg", phase)
        show("ugf_mhz", crossover / 1e6)
        show(f"pm_code{code}_deg", phase)
        show(f"ugf_code{code}_mhz", crossover / 1e6)


def code_of_run():
    try:
        code = float(os.environ["SIGNOFF_CODE"])
    except KeyError:
        raise SystemExit("Error: SIGNOFF_CODE is not set; the row must give the code") from None
    except ValueError:
        raise SystemExit(f"Error: SIGNOFF_CODE is not a number: {os.environ['SIGNOFF_CODE']}") from None
    if code not in range(8):
        raise SystemExit(f"Error: SIGNOFF_CODE = {code:g} is not a code")
    return int(code)


# column rail: 18 mA steady through 1 ohm of wiring, a 2 mA step at 2 us, released at 8 us
COL_STEP_TIME, COL_RELEASE_TIME, COL_END = 2 * US, 8 * US, 14 * US
COL_STEADY_DROP, COL_STEP_DROP, COL_BAND = 0.018, 0.002, 0.001


def check_col_drop(drop, expected, what):
    """Raise MeasureError unless the column wiring drops expected within a quarter of the step's 2 mV."""
    if abs(drop - expected) > TOLERANCE * COL_STEP_DROP:
        raise MeasureError(f"the column wiring drops {1e3 * drop:.3g} mV {what}, not {1e3 * expected:g} mV")


def col_step(folder):
    time, (load, pin, drain) = read_columns(folder / "col_step.dat", 3)

    # the step must load the pin and the release unload it
    check_col_drop(settled(time, pin - load, COL_STEP_TIME), COL_STEADY_DROP, "before the step")
    check_col_drop(settled(time, pin - load, COL_RELEASE_TIME), COL_STEADY_DROP + COL_STEP_DROP, "before the release")
    check_col_drop(settled(time, pin - load, COL_END), COL_STEADY_DROP, "after the release")

    # the run starts from the operating point, so the rail must already be still
    quiet = load[(time >= COL_STEP_TIME - 1 * US) & (time <= COL_STEP_TIME)]
    if float(np.ptp(quiet)) > 0.5 * COL_BAND:
        raise MeasureError(f"the column rail moves by {1e3 * float(np.ptp(quiet)):.3g} mV before the step")

    deviations, settles = [], []
    for name, edge, end in (("step", COL_STEP_TIME, COL_RELEASE_TIME), ("release", COL_RELEASE_TIME, COL_END)):
        before = mean_between(time, load, edge - 0.1 * US, edge)
        departure = max(overshoot(time, load, before, edge, end), undershoot(time, load, before, edge, end))
        settle = settle_time(time, load, settled(time, load, end), COL_BAND, edge, end)
        deviations.append(1e3 * departure)
        settles.append(settle / NS if settle is not None else math.nan)
        show(f"{name}_deviation_mv", deviations[-1])
        show(f"{name}_settle_ns", settles[-1])
    show("deviation_mv", max(deviations))
    show("settle_ns", math.nan if any(map(math.isnan, settles)) else max(settles))
    show("vds_follower_v", settled(time, drain - pin, COL_RELEASE_TIME))


def col_loop(folder, name):
    frequency, (forward, returned) = read_complex(folder / f"{name}_v", 2)
    other, (current,) = read_complex(folder / f"{name}_i", 1)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise MeasureError("the two injections were swept over different frequencies")
    crossover, phase = margin(frequency, return_ratio(forward, returned, -current))
    show("pm_deg", phase)
    show("ugf_mhz", crossover / 1e6)
# column rail, 1.8 V behind 1 ohm to its load node

COLUMN_LEVEL, COLUMN_WIRING, COLUMN_IDLE = 1.8, 1.0, 0.001
# the column filter settles with about 11 us time constant, so a settling figure needs this much run after its event
COLUMN_TAIL = 120 * US
DISTURB_STEP, DISTURB_RELEASE, DISTURB_END = 2 * US, 6 * US, 75 * US
DISTURB_CODES = ((10 * US, 0), (30 * US, 7), (50 * US, 0))
COLUMN_RELEASE, COLUMN_RELEASE_END = 5 * US, 25 * US
SUPPLY_UP, SUPPLY_DOWN, SUPPLY_END = 5 * US, 30 * US, 55 * US
SUPPLY_LOW, SUPPLY_HIGH = 3.135, 3.465


def column_level(vref=1.2):
    return COLUMN_LEVEL * vref / 1.2


def check_column(time, column, column_load, current, end, vref, what):
    """The column load node's mean over the last 1 us before end, once the pin is at its level and carries the current."""
    pin = settled(time, column, end)
    drop = pin - settled(time, column_load, end)
    expected = COLUMN_WIRING * current
    if abs(drop - expected) > TOLERANCE * COLUMN_WIRING * max(current, COLUMN_IDLE):
        raise MeasureError(f"the column wiring drops {1e3 * drop:.3g} mV {what}, not {1e3 * expected:g} mV")
    if abs(pin - column_level(vref)) > 0.020:
        raise MeasureError(f"the column rail sits at {pin:.4g} V {what}, not at {column_level(vref):.4g} V")
    return pin - drop


def column_settled(time, column, column_load, event, current, vref):
    """The column load node's final level, from a run long enough after the event for the filter to have settled."""
    if time[-1] < event + COLUMN_TAIL - 1e-12:
        raise MeasureError(f"the run ends {(time[-1] - event) / US:.3g} us after the event, "
                           f"short of the {COLUMN_TAIL / US:g} us that the column rail needs")
    return check_column(time, column, column_load, current, time[-1], vref, "at the end")


def col_disturb(folder, vref):
    time, (out, load, column, column_load) = read_columns(folder / "col_disturb.dat", 4)

    # the pixel rail's events must have happened
    check_drop(settled(time, out - load, DISTURB_STEP), 0.0, "before the step")
    check_drop(settled(time, out - load, DISTURB_RELEASE), WIRING_DROP, "before the release")
    previous, level = 7, settled(time, out, DISTURB_CODES[0][0])
    for (change, code), end in zip(DISTURB_CODES, [*(change for change, _ in DISTURB_CODES[1:]), DISTURB_END]):
        final = settled(time, out, end)
        check_move(final - level, (code - previous) * CODE_STEP * vref / 1.2, f"the change from code {previous} to {code}")
        previous, level = code, final

    before = check_column(time, column, column_load, 0.020, DISTURB_STEP, vref, "before the step")
    show("peak_mv", 1e3 * departure(time, column_load, before, DISTURB_STEP, time[-1]))


def col_powerup(folder, vref, current=COLUMN_IDLE):
    """Peak and settling of a power-up whose column load draws current at the level."""
    time, (column, column_load, supply) = read_columns(folder / "col_powerup.dat", 3)
    full = mean_between(time, supply, time[-1] - 1 * US, time[-1])
    ramped = time[supply >= 0.999 * full]
    if full < 3.0 or not ramped.size:
        raise MeasureError(f"the supply reaches only {full:.3g} V")
    final = column_settled(time, column, column_load, ramped[0], current, vref)
    show("peak_v", float(column.max()))
    settle = settle_time(time, column_load, final, 0.005, 0.0, time[-1])
    show("settle_us", max(settle - ramped[0], 0.0) / US if settle is not None else float("nan"))


def col_release(folder, vref):
    time, (column, column_load) = read_columns(folder / "col_release.dat", 2)
    check_column(time, column, column_load, 0.020, COLUMN_RELEASE, vref, "before the release")
    final = check_column(time, column, column_load, 0.0, COLUMN_RELEASE_END, vref, "after the release")
    show("peak_v", float(column.max()))
    show("overshoot_mv", 1e3 * overshoot(time, column_load, final, COLUMN_RELEASE, COLUMN_RELEASE_END))
    settle = settle_time(time, column_load, final, 0.005, COLUMN_RELEASE, COLUMN_RELEASE_END)
    show("settle_us", settle / US if settle is not None else float("nan"))


def col_supply(folder, vref):
    time, (column, column_load, supply) = read_columns(folder / "col_supply.dat", 3)
    for end, expected in ((SUPPLY_UP, SUPPLY_LOW), (SUPPLY_DOWN, SUPPLY_HIGH), (SUPPLY_END, SUPPLY_LOW)):
        if abs(settled(time, supply, end) - expected) > 0.01:
            raise MeasureError(f"the supply is not at {expected:g} V before {end / US:g} us")
    check_column(time, column, column_load, COLUMN_IDLE, SUPPLY_UP, vref, "before the step")
    show("peak_v", float(column.max()))


def column_load_of_run(vref):
    """The current that the power-up bench's column load resistance (SIGNOFF_RCOL) draws at the level."""
    try:
        resistance = float(os.environ["SIGNOFF_RCOL"])
    except KeyError:
        raise SystemExit("Error: SIGNOFF_RCOL is not set; the row must give the column load") from None
    except ValueError:
        raise SystemExit(f"Error: SIGNOFF_RCOL is not a number: {os.environ['SIGNOFF_RCOL']}") from None
    current = column_level(vref) / (resistance + COLUMN_WIRING) if resistance > 0 else math.inf
    # the column amplifiers draw 1 to 20 mA steady
    if not 0.9e-3 <= current <= 21e-3:
        raise SystemExit(f"Error: SIGNOFF_RCOL = {resistance:g} ohm is no column load of 1 to 20 mA")
    return current


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: post.py function|step|codestep|fullscale|powerup|latevref|biasloss|loop_outer|loop_inner|col_step|col_loop_outer|col_loop_inner|col_disturb|col_powerup|col_release|col_supply")
    for name in ("SIGNOFF_DIR", "SIGNOFF_VREF"):
        if not os.environ.get(name):
            raise SystemExit(f"Error: {name} is not set; post.py runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
    except ValueError:
        raise SystemExit(f"Error: SIGNOFF_VREF is not a number: {os.environ['SIGNOFF_VREF']}") from None
    if not 0.5 < vref < 2:
        raise SystemExit(f"Error: SIGNOFF_VREF = {vref:g} V is no reference")
    bench = argv[1]
    try:
        if bench == "function":
            function(folder, vref)
        elif bench == "step":
            step(folder)
        elif bench == "codestep":
            codestep(folder, vref)
        elif bench == "fullscale":
            fullscale(folder, vref)
        elif bench == "powerup":
            powerup(folder, vref, code_of_run())
        elif bench == "latevref":
            latevref(folder, vref, code_of_run())
        elif bench == "biasloss":
            biasloss(folder)
        elif bench in ("loop_outer", "loop_inner"):
            loop(folder, bench)
        elif bench == "col_step":
            col_step(folder)
        elif bench in ("col_loop_outer", "col_loop_inner"):
            col_loop(folder, bench)
        elif bench == "col_disturb":
            col_disturb(folder, vref)
        elif bench == "col_powerup":
            col_powerup(folder, vref, column_load_of_run(vref))
        elif bench == "col_release":
            col_release(folder, vref)
        elif bench == "col_supply":
            col_supply(folder, vref)
        else:
            raise SystemExit(f"no bench {bench}")
    except MeasureError as error:
        raise SystemExit(f"Error: {error}")


if __name__ == "__main__":
    main(sys.argv)
