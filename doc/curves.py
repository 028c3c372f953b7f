"""The datasheet's curves, drawn from the run folders of a sign-off run (build/signoff/terracerail/spec)."""

import argparse
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError, read_columns, value_at  # noqa: E402
from post import (COL_RELEASE_TIME, COL_STEADY_DROP, COL_STEP_DROP, COL_STEP_TIME, COLUMN_WIRING, RELEASE_TIME,  # noqa: E402
                  STEP_TIME, check_column, column_level, loop_gain)

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(8)
ENDS = (0, 7)
LOADS_MA = (0, 10)
SPREAD = ("1.182", "1.218")
SAMPLES = 40
TRIM_CODE, TRIM_LEVEL = 5, 1.5
US = 1e-6
BEFORE, AFTER = 0.5 * US, 2.0 * US
POWERUP_CODES = (0, 5, 7)
RAMPS = ("1u", "10u", "100u")
VREF = 1.2
COLUMN_RESISTANCES = (1800, 90)
CONFIG = ROOT / "signoff" / "terracerail.toml"


class CurveError(ValueError):
    pass


def nominal(code):
    return 1.0 + 0.1 * code


# reading

def read_figures(path):
    try:
        return measure.read_figures(path)
    except MeasureError as error:
        raise CurveError(str(error)) from None


def single(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise CurveError(f"{path}: expected {name} once, found it {len(values)} times")
    return values[0]


def level_errors(path):
    """Level error in mV at each code, by load in mA."""
    figures = read_figures(path)
    return {load: np.array([1e3 * (single(figures, f"level_code{code}_{load}ma_v", path) - nominal(code)) for code in CODES])
            for load in LOADS_MA}


def trim_sample(path):
    """Level error before and after trim at the 1.5 V code in mV, and the trim code chosen."""
    figures = read_figures(path)
    before = single(figures, "pretrim_mv", path)
    after = 1e3 * (single(figures, f"level_code{TRIM_CODE}_0ma_v", path) - TRIM_LEVEL)
    trim = single(figures, "trim_code", path)
    if trim != int(trim) or not 0 <= trim <= 15:
        raise CurveError(f"{path}: trim_code {trim:g} is not a trim code")
    return before, after, int(trim)


def step_response(path, step=STEP_TIME, release=RELEASE_TIME, node=1):
    """The load node about the step and the release, in mV from its level before the step.

    node counts the load node among the file's three vectors from 0 (1 on the pixel rail's bench, 0 on the column's).
    """
    time, vectors = read_columns(path, 3)
    load = vectors[node]
    before = value_at(time, load, step - 0.1 * US)
    response = {}
    for event, start in (("step", step), ("release", release)):
        # both edges of the window must lie inside the run
        value_at(time, load, start - BEFORE)
        value_at(time, load, start + AFTER)
        inside = (time >= start - BEFORE) & (time <= start + AFTER)
        response[event] = ((time[inside] - start) / US, 1e3 * (load[inside] - before))
    return response


def powerup_response(path):
    """Time in us, the output and the supply in V, over the whole power-up run."""
    time, (out, supply) = read_columns(path, 2)
    check_ramp(path, supply)
    return time / US, out, supply


def check_ramp(path, supply):
    if supply[0] > 0.1 or supply[-1] < 3.0:
        raise CurveError(f"{path}: the supply does not ramp up from 0 V")


def column_current(resistance):
    """The current that a column load of resistance draws at the level."""
    return column_level(VREF) / (resistance + COLUMN_WIRING)


def col_powerup_response(path, resistance):
    """Time in us, the column pin and the supply in V, over the whole power-up run with a column load of resistance."""
    time, (column, column_load, supply) = read_columns(path, 3)
    check_ramp(path, supply)
    # the wiring drop at the end tells a 1 mA run from a 20 mA one
    check_column(time, column, column_load, column_current(resistance), time[-1], VREF, f"at the end of {path}")
    return time / US, column, supply


def spec_limit(path, name, bound):
    """The min or max of the named row of a sign-off configuration."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise CurveError(f"{path}: spec is not a list of rows")
    limits = [row.get(bound) for row in rows if row.get("name") == name]
    if len(limits) != 1:
        raise CurveError(f"{path}: expected the row {name} once, found it {len(limits)} times")
    if isinstance(limits[0], bool) or not isinstance(limits[0], (int, float)):
        raise CurveError(f"{path}: the row {name} has no {bound}")
    return float(limits[0])


def loop_response(folder, name, code):
    """Frequency, loop gain in dB and its phase in degrees."""
    frequency, gain = loop_gain(Path(folder), name, code)
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def rejection(path):
    frequency, (decibels,) = read_columns(path, 1)
    return frequency, decibels


def noise_density(path):
    """Frequency and output noise density in nV/rtHz."""
    frequency, (density,) = read_columns(path, 1)
    if np.any(density <= 0):
        raise CurveError(f"{path} holds a density that is not positive")
    return frequency, 1e9 * density


def same_sweep(curves, what):
    first = next(iter(curves.values()))[0]
    for key, curve in curves.items():
        if len(curve[0]) != len(first) or not np.allclose(curve[0], first, rtol=1e-6, atol=0):
            where = key if isinstance(key, str) else " ".join(map(str, key))
            raise CurveError(f"{what}: the sweep at {where} differs from the others")


def collect(spec):
    """Everything that the figures show, read before any figure is drawn."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CurveError(f"{spec} is not a folder")
    data = {"level": {corner: level_errors(spec / "level" / f"{corner}_vref_1.2" / "command.log") for corner in CORNERS}}
    data["step"] = {(corner, code): step_response(spec / "step" / f"{corner}_code_{code}" / "step.dat")
                    for corner in CORNERS for code in ENDS}
    data["powerup"] = {(corner, code, ramp): powerup_response(spec / "powerup" / f"{corner}_code_{code}_ramp_{ramp}"
                                                               / "powerup.dat")
                       for corner in CORNERS for code in POWERUP_CODES for ramp in RAMPS}
    for name in ("loop_outer", "loop_inner"):
        data[name] = {(corner, load, code): loop_response(spec / name / f"{corner}_iload_{load / 1e3:g}", name, code)
                      for corner in CORNERS for load in LOADS_MA for code in ENDS}
    data["psrr"] = {(corner, code): rejection(spec / "psrr" / f"{corner}_iload_0.01" / f"psrr_{code}")
                    for corner in CORNERS for code in ENDS}
    data["noise"] = {(corner, code): noise_density(spec / "noise" / corner / f"noise_{code}")
                     for corner in CORNERS for code in ENDS}
    for name in ("loop_outer", "loop_inner", "psrr", "noise"):
        same_sweep(data[name], name)
    data["trim"] = {vref: [trim_sample(spec / "level" / f"tt_vref_{vref}_sample_{sample}" / "command.log")
                           for sample in range(1, SAMPLES + 1)] for vref in SPREAD}
    data.update(collect_column(spec))
    return data


def collect_column(spec):
    spec = Path(spec)
    data = {"col_step": {corner: step_response(spec / "col_step" / corner / "col_step.dat", COL_STEP_TIME,
                                               COL_RELEASE_TIME, node=0) for corner in CORNERS}}
    data["col_powerup"] = {(corner, resistance, ramp): col_powerup_response(
                               spec / "col_powerup" / f"{corner}_ramp_{ramp}_rcol_{resistance}" / "col_powerup.dat",
                               resistance)
                           for corner in CORNERS for resistance in COLUMN_RESISTANCES for ramp in RAMPS}
    data["col_noise"] = {corner: noise_density(spec / "col_noise" / corner / "col_noise") for corner in CORNERS}
    same_sweep(data["col_noise"], "col_noise")
    data["col_ceiling"] = spec_limit(CONFIG, "col_ceiling_powerup", "max")
    return data


# drawing

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CODE_STYLES = {0: "-", 7: "--"}
LOAD_STYLES = {0: "-", 10: "--"}


def edges(groups, width):
    """Common bin edges on a grid of width that hold every value of every group."""
    values = np.concatenate([np.asarray(group) for group in groups])
    return np.arange(math.floor(values.min() / width), math.floor(values.max() / width) + 2) * width


def code_label(code):
    return f"code {code} ({nominal(code):.1f} V)"


def draw(data, run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.0})

    footer = textwrap.wrap(run, 125)
    footer_height = 0.015 + 0.022 * len(footer)

    def new(title, rows=1, columns=1, **options):
        figure, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, layout="constrained", **options)
        figure.get_layout_engine().set(rect=(0, footer_height, 1, 1 - footer_height))
        figure.suptitle(title, fontsize=10)
        figure.text(0.01, 0.01, "\n".join(footer), fontsize=6.5, color="dimgray", verticalalignment="bottom")
        return figure, axes

    def corner_key(extra):
        handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
        return handles + [Line2D([], [], color="gray", linestyle=style, label=label) for style, label in extra]

    finished = []

    # level
    figure, axes = new("Level error after trim, reference at 1.200 V")
    for corner in CORNERS:
        for load, marker, size in zip(LOADS_MA, ("o", "x"), (7, 4)):
            axes.plot(list(CODES), data["level"][corner][load], color=COLOURS[corner], marker=marker, markersize=size,
                      markerfacecolor="none", linestyle=LOAD_STYLES[load])
    axes.set_xlabel("code (level 1.0 V + 0.1 V x code)")
    axes.set_ylabel("level error (mV)")
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.grid(alpha=0.3)
    handles = corner_key([])
    handles += [Line2D([], [], color="gray", marker="o", markersize=7, markerfacecolor="none", label="0 mA"),
                Line2D([], [], color="gray", marker="x", markersize=4, linestyle="--", label="10 mA")]
    axes.legend(handles=handles, ncols=2)
    finished.append((figure, "level.png"))

    # step
    figure, (step, release) = new("Load node on a 0 to 10 mA step and its release (1 nF behind 2 ohm)", 1, 2, sharey=True)
    for (corner, code), response in data["step"].items():
        for panel, event in ((step, "step"), (release, "release")):
            panel.plot(*response[event], color=COLOURS[corner], linestyle=CODE_STYLES[code])
    step.set_title("step to 10 mA at 10 us")
    release.set_title("release to 0 mA at 30 us")
    for panel in (step, release):
        panel.set_xlabel("time from the edge (us)")
        panel.axhline(0, color="gray", linewidth=0.5)
        panel.grid(alpha=0.3)
    step.set_ylabel("load node less its level before the step (mV)")
    step.legend(handles=corner_key([(CODE_STYLES[code], code_label(code)) for code in ENDS]), loc="lower right")
    finished.append((figure, "step.png"))

    # loops
    loops = {"loop_outer": ("Loop gain of the outer loop (error amplifier)", -360, 90),
             "loop_inner": ("Loop gain of the shunt loop (super source follower)", -225, 45)}
    for name, (title, lowest, spacing) in loops.items():
        figure, axes = new(title, 2, 2, sharex=True, sharey="row")
        for column, code in enumerate(ENDS):
            gain, phase = axes[0, column], axes[1, column]
            for corner in CORNERS:
                for load in LOADS_MA:
                    frequency, decibels, degrees = data[name][corner, load, code]
                    gain.semilogx(frequency, decibels, color=COLOURS[corner], linestyle=LOAD_STYLES[load])
                    phase.semilogx(frequency, degrees, color=COLOURS[corner], linestyle=LOAD_STYLES[load])
            gain.set_title(code_label(code))
            gain.axhline(0, color="gray", linewidth=0.5)
            phase.axhline(-180, color="gray", linewidth=0.5)
            phase.set_xlabel("frequency (Hz)")
            for panel in (gain, phase):
                panel.grid(alpha=0.3)
        axes[0, 0].set_ylabel("loop gain (dB)")
        axes[1, 0].set_ylabel("phase (deg)")
        axes[1, 0].set_yticks(range(lowest, 1, spacing))
        axes[1, 0].set_ylim(lowest - spacing / 4, spacing / 4)
        axes[1, 0].legend(handles=corner_key([(LOAD_STYLES[load], f"{load} mA") for load in LOADS_MA]), loc="lower left", ncols=2)
        finished.append((figure, f"{name}.png"))

    # supply rejection
    figure, axes = new("Supply rejection at the pin, 10 mA load")
    for (corner, code), (frequency, decibels) in data["psrr"].items():
        axes.semilogx(frequency, decibels, color=COLOURS[corner], linestyle=CODE_STYLES[code])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(alpha=0.3)
    axes.legend(handles=corner_key([(CODE_STYLES[code], code_label(code)) for code in ENDS]))
    finished.append((figure, "psrr.png"))

    # noise
    figure, axes = new("Output noise density at the pin, no load")
    for (corner, code), (frequency, density) in data["noise"].items():
        axes.loglog(frequency, density, color=COLOURS[corner], linestyle=CODE_STYLES[code])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.grid(alpha=0.3, which="both")
    axes.legend(handles=corner_key([(CODE_STYLES[code], code_label(code)) for code in ENDS]))
    finished.append((figure, "noise.png"))

    # trim
    figure, axes = new(f"Trim over {SAMPLES} mismatch samples at tt, reference at each end of its spread", 1, 3)
    groups = [data["trim"][vref] for vref in SPREAD]
    before, after, trims = ([[sample[index] for sample in group] for group in groups] for index in range(3))
    options = {"color": ["tab:blue", "tab:orange"], "label": [f"vref {vref} V" for vref in SPREAD], "stacked": True,
               "edgecolor": "white", "linewidth": 0.5}
    axes[0].hist(before, bins=edges(before, 2.0), **options)
    axes[1].hist(after, bins=edges(after, 0.5), **options)
    axes[2].hist(trims, bins=np.arange(-0.5, 16), **options)
    axes[0].set_title("before trim, 1.5 V code")
    axes[1].set_title("after trim, 1.5 V code")
    axes[2].set_title("trim code chosen")
    axes[0].set_xlabel("level error (mV)")
    axes[1].set_xlabel("level error (mV)")
    axes[2].set_xlabel("trim code")
    axes[2].set_xticks(range(0, 16, 3))
    axes[0].set_ylabel("samples")
    axes[0].legend()
    for panel in axes:
        panel.grid(alpha=0.3, axis="y")
    finished.append((figure, "trim.png"))

    # power-up
    figure, panels = new("Output at power-up, pins following the supply, no load", 1, len(RAMPS), sharey=True)
    for panel, ramp in zip(panels, RAMPS):
        for corner in CORNERS:
            for code, style in zip(POWERUP_CODES, ("-", "--", ":")):
                time, output, _ = data["powerup"][(corner, code, ramp)]
                panel.plot(time, output, color=COLOURS[corner], linestyle=style)
        end = float(ramp[:-1])
        panel.set_xlim(0, end + 20)
        panel.set_title(f"supply ramp {end:g} us")
        panel.set_xlabel("time (us)")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("output (V)")
    panels[0].legend(handles=corner_key([(style, f"code {code}") for code, style in zip(POWERUP_CODES, ("-", "--", ":"))]),
                     ncols=2)
    finished.append((figure, "powerup.png"))

    # column step
    steady = 1e3 * COL_STEADY_DROP / COLUMN_WIRING
    stepped = steady + 1e3 * COL_STEP_DROP / COLUMN_WIRING
    figure, (step, release) = new(f"Column load node on an {steady:g} to {stepped:g} mA step and its release "
                                  "(2 nF behind 1 ohm)", 1, 2, sharey=True)
    for corner, response in data["col_step"].items():
        for panel, event in ((step, "step"), (release, "release")):
            panel.plot(*response[event], color=COLOURS[corner])
    step.set_title(f"step to {stepped:g} mA at {COL_STEP_TIME / US:g} us")
    release.set_title(f"release to {steady:g} mA at {COL_RELEASE_TIME / US:g} us")
    for panel in (step, release):
        panel.set_xlabel("time from the edge (us)")
        panel.axhline(0, color="gray", linewidth=0.5)
        panel.grid(alpha=0.3)
    step.set_ylabel("load node less its level before the step (mV)")
    step.legend(handles=corner_key([]), loc="lower right")
    finished.append((figure, "col_step.png"))

    # column power-up
    ceiling = data["col_ceiling"]
    load_styles = dict(zip(COLUMN_RESISTANCES, ("-", "--")))
    figure, panels = new("Column pin at power-up, pins following the supply", 1, len(RAMPS), sharey=True)
    for panel, ramp in zip(panels, RAMPS):
        for corner in CORNERS:
            for resistance in COLUMN_RESISTANCES:
                time, column, _ = data["col_powerup"][corner, resistance, ramp]
                panel.plot(time, column, color=COLOURS[corner], linestyle=load_styles[resistance])
        panel.axhline(ceiling, color="gray", linestyle=":", linewidth=1.2)
        panel.set_xlim(0, time[-1])
        panel.set_title(f"supply ramp {float(ramp[:-1]):g} us")
        panel.set_xlabel("time (us)")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("column pin (V)")
    extra = [(load_styles[resistance], f"{1e3 * column_current(resistance):.0f} mA") for resistance in COLUMN_RESISTANCES]
    panels[0].legend(handles=corner_key(extra + [(":", f"ceiling {ceiling:g} V")]), loc="center right")
    finished.append((figure, "col_powerup.png"))

    # column noise
    figure, axes = new("Column noise density at the load node, 20 mA load")
    for corner, (frequency, density) in data["col_noise"].items():
        axes.loglog(frequency, density, color=COLOURS[corner])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    # the curves span less than two decades, so ticks at 1, 2 and 5 of each decade replace the minor labels
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.grid(alpha=0.3, which="both")
    axes.legend(handles=corner_key([]))
    finished.append((figure, "col_noise.png"))

    # every figure is built before the first file is written
    out.mkdir(parents=True, exist_ok=True)
    for figure, name in finished:
        figure.savefig(out / name, dpi=100, metadata={"Software": None})
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("spec", help="the run's spec folder, which holds a folder for each bench")
    parser.add_argument("--run", required=True, help="names the run in each figure's footer")
    parser.add_argument("--out", default=str(ROOT / "doc" / "curves"), help="folder for the PNGs")
    options = parser.parse_args(argv)
    if not options.run.strip():
        raise SystemExit("Error: --run must name the run that made the data")
    try:
        data = collect(options.spec)
    except (CurveError, MeasureError) as error:
        raise SystemExit(f"Error: {error}; no figure was drawn")
    draw(data, options.run.strip(), Path(options.out))


if __name__ == "__main__":
    main()
