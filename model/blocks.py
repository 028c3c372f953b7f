"""Block simulations that feed the level model, each an ngspice deck run in batch."""

import math
import re
import subprocess
import warnings
from pathlib import Path

import numpy as np

from level import (CODES, COLUMN_CODE, COLUMN_IDLE, COLUMN_LEVEL, COLUMN_LEVELS, COLUMN_LOADS, TRIMS, Blocks,
                   ColumnBlocks, ModelError, loop_gain, nominal)

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|iteration limit|singular matrix"
                     r"|no such vector|can't find|not found")
POINT = re.compile(r"^@ (\S+)((?: \S+)*)$")
VALUE = re.compile(r"^(\S+) = (\S+)$")
PLOT = re.compile(r"^@plot (\S+) (\S+) (\S+) (.+)$")
SPECTRUM, INTEGRATED = "Noise Spectral Density Curves", "Integrated Noise"
OUT_GRID = np.round(np.arange(0.85, 1.8501, 0.005), 6)
LOADS = (0.0, 0.01)
COL_GRID = np.round(np.arange(1.65, 1.9001, 0.005), 6)
WIDE_WINDOW, WIDE_STEP = 40e-3, 1e-3
BOLTZMANN = 1.380649e-23

DRIVERS = [f"xdrive_{pin} vdd 0 {pin.replace('c', 'code').replace('t', 'trim')} {pin} {pin}b switch_driver"
           for pin in ("c0", "c1", "c2", "t0", "t1", "t2", "t3")]


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def pins(code, trim, vdd):
    levels = [("vcode", bit, level) for bit, level in enumerate(bits(code, 3))]
    levels += [("vtrim", bit, level) for bit, level in enumerate(bits(trim, 4))]
    return [f"alter {name}{bit} dc={vdd * level:g}" for name, bit, level in levels]


def deck(folder, name, header, netlist, lines, control):
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join([f"* TerraceRail model block: {name}", f'.include "{header}"', f'.include "{netlist}"',
                               *lines, ".control", "set num_threads=1", "set numdgt=12", *control, ".endc", ".end", ""]))
    return path


def run(path):
    """Run a deck in batch; its standard output as lines, or ModelError."""
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=1800)
    lines = (result.stdout + result.stderr).splitlines()
    path.with_suffix(".log").write_text("\n".join(lines) + "\n")
    for line in lines:
        if FAILURE.search(line):
            raise ModelError(f"{path.name}: {line.strip()}")
    if result.returncode:
        raise ModelError(f"{path.name}: ngspice exited with {result.returncode}")
    return lines


def points(lines):
    """The values printed after each '@ KEY ...' echo, as {(KEY, ...): {name: value}}."""
    found, key = {}, None
    for line in lines:
        line = line.strip()
        match = POINT.match(line)
        if match:
            key = (match[1], *match[2].split())
            if key in found:
                raise ModelError(f"point {key} was printed twice")
            found[key] = {}
            continue
        match = VALUE.match(line)
        if match and key is not None:
            if match[1] in found[key]:
                raise ModelError(f"{match[1]} at {key} was printed twice")
            try:
                found[key][match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"{match[1]} at {key} is not a number: {match[2]}") from None
    return found


def noise_commands(analysis, label, output, source, sweep, vector, table, contributions=False):
    """Control lines for the deck's noise analysis number analysis, writing its vector to table.

    ngspice numbers the plots itself, noise(2n-1) for the nth spectrum and noise(2n) for
    its integral, so the lines echo both plots' names for check_noise_plots to hold.
    With contributions, the integral of every noise source is printed under '@ contributions
    LABEL' for check_contributions; the sweep must then end in a summary count.
    """
    listing = [f"echo @ contributions {label}", "print all"] if contributions else []
    return [f"noise {output} {source} {sweep}",
            f"echo @plot {label} integrated $curplot $curplotname",
            *listing,
            f"setplot noise{2 * analysis - 1}",
            f"echo @plot {label} spectrum $curplot $curplotname",
            f"wrdata {table} {vector}"]


def check_noise_plots(lines, labels):
    """Raise ModelError unless the analyses labelled in order left their plots under the expected names."""
    found = {}
    for line in lines:
        match = PLOT.match(line.strip())
        if match:
            key = (match[1], match[2])
            if key in found:
                raise ModelError(f"the {match[2]} plot of noise analysis {match[1]} was reported twice")
            found[key] = (match[3], match[4].strip())
    for analysis, label in enumerate(labels, 1):
        for kind, plot in (("spectrum", (f"noise{2 * analysis - 1}", SPECTRUM)),
                           ("integrated", (f"noise{2 * analysis}", INTEGRATED))):
            reported = found.get((label, kind))
            if reported != plot:
                named = "not reported" if reported is None else "{} ({})".format(*reported)
                raise ModelError(f"noise analysis {label}: its {kind} plot is {named}, expected {plot[0]} ({plot[1]})")


def check_contributions(found, label, family="onoise_total", share=1e-3):
    """Raise ModelError if negative noise, as the kit gives a fully-on switch, lowers an integral.

    found holds the integrals that ngspice printed for the analysis: the total (family), each
    device's total (family.DEVICE or family_r.DEVICE) and its parts (DEVICE.PART or DEVICE_PART).
    A part with negative power prints as nan. Each device's negative power is what its parts
    lack against its total, and all of it together must stay within share of the total's power.
    """
    values = found.get(("contributions", label))
    if not values or family not in values:
        raise ModelError(f"noise analysis {label}: no {family} among the printed contributions")
    total = values[family]
    if not math.isfinite(total) or total <= 0:
        raise ModelError(f"noise analysis {label}: {family} is {total}")
    names = sorted(name for name in values if name.startswith(family) and name != family)
    devices = [name for name in names
               if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]
    negative = 0.0
    for device in devices:
        parts = [values[name] for name in names
                 if name != device and name.startswith(device) and name[len(device)] in "._"]
        if not math.isfinite(values[device]) or values[device] < 0:
            raise ModelError(f"noise analysis {label}: {device} gives negative noise power")
        if all(math.isfinite(part) and part >= 0 for part in parts):
            continue
        present = sum(part ** 2 for part in parts if math.isfinite(part) and part >= 0)
        negative += max(0.0, present - values[device] ** 2)
    if negative > share * total ** 2:
        raise ModelError(f"noise analysis {label}: negative noise power lowers {family} by "
                         f"{100 * negative / total ** 2:.3g}% of its power")
    return negative / total ** 2


def thermal_density(resistance, temp):
    """Thermal noise density of a resistance at temp (C), V/rtHz."""
    if not resistance > 0 or not math.isfinite(resistance):
        raise ModelError(f"{resistance} ohm is no resistance")
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)


def read_table(path, columns=2):
    """A wrdata file of one sweep: the scale and each vector, as arrays."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected a sweep of {columns} columns, got shape {data.shape}")
    return data


def crossing(x, y, target):
    """The x at which y, monotonic over the sweep, passes target."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    steps = np.diff(y)
    if len(x) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError("the swept figure is not monotonic")
    if not min(y[0], y[-1]) <= target <= max(y[0], y[-1]):
        raise ModelError(f"{target:.6g} lies outside the sweep, {y[0]:.6g} to {y[-1]:.6g}")
    order = np.argsort(y)
    return float(np.interp(target, y[order], x[order]))


def bracket(x, y, target):
    """The middle of the one sweep step over which y falls through target, rails allowed on both sides."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the wide sweep is empty or holds a value that is no number")
    below = y < target
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if len(falls) != 1 or np.count_nonzero(below[:-1] & ~below[1:]):
        raise ModelError(f"the wide sweep does not fall through {target:.6g} exactly once")
    index = falls[0]
    return float((x[index] + x[index + 1]) / 2)


def linear_at(x, y, at, span):
    """Value and slope of y against x at x = at, fitted over |x - at| <= span."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    near = np.abs(x - at) <= span
    if np.count_nonzero(near) < 3:
        raise ModelError(f"fewer than three points within {span:g} of {at:.6g}")
    slope, value = np.polyfit(x[near] - at, y[near], 1)
    return float(value), float(slope)


class Bench:
    """The block decks at one process corner and supply; each method runs at the listed temperatures."""

    def __init__(self, folder, header, netlist, vdd, vref):
        self.folder, self.header, self.netlist, self.vdd, self.vref = Path(folder), header, netlist, vdd, vref

    def supply(self):
        return [f"vsupply vdd 0 {self.vdd:g}"]

    def bias(self):
        return ["ibias 0 ibias 10u", "rbias ibias 0 10meg",
                "xbias vdd 0 ibias ibp_core ibp_amp ibn_core ibn_amp ibp_col ibp_colamp ibn_col ibn_colamp bias_low bias_mirrors"]

    def reference(self, temps):
        """Top of the string, the tap and tap 17, every code at trim 8 and every trim at code 0."""
        lines = [*self.supply(), f'.include "{ROOT}/benches/pins.inc"', ".param code=0 trim=8",
                 f"vreference vref_source 0 {self.vref:g}", "rreference vref_source vref 1k", *DRIVERS,
                 "xtrim 0 vref top t0 t1 t2 t3 gain_trim",
                 "xdac 0 top tap tap17 c0 c0b c1 c1b c2 c2b string_dac",
                 "* the amplifier's input and the route to it", "ctap tap 0 30f"]
        control = []
        settings = list(dict.fromkeys([(code, 8) for code in range(CODES)] + [(0, trim) for trim in range(TRIMS)]))
        for temp in temps:
            control.append(f"option temp={temp:g}")
            for code, trim in settings:
                control += [*pins(code, trim, self.vdd), "op", f"echo @ ref {temp:g} {code} {trim}",
                            "print v(tap)", "print v(top)", "print v(tap17)"]
        found = points(run(deck(self.folder, "reference", self.header, self.netlist, lines, control)))
        result = {}
        for temp in temps:
            def value(code, trim, name):
                try:
                    return found[("ref", f"{temp:g}", str(code), str(trim))][f"v({name})"]
                except KeyError:
                    raise ModelError(f"reference: no v({name}) at {temp} C, code {code}, trim {trim}") from None
            ratio = np.array([value(code, 8, "tap") / value(code, 8, "top") for code in range(CODES)])
            gain = np.array([value(0, trim, "top") / self.vref for trim in range(TRIMS)])
            taps = {code: value(code, 8, "tap") for code in range(CODES)}
            ratio17 = value(COLUMN_CODE, 8, "tap17") / value(COLUMN_CODE, 8, "top")
            result[temp] = ratio, gain, taps, ratio17
        return result

    def divider(self, temps):
        lines = ["vout out 0 1.0", "xdivider out fb 0 sense_divider"]
        control = []
        for temp in temps:
            control += [f"option temp={temp:g}"]
            for code in range(CODES):
                control += [f"alter vout dc={nominal(code):g}", "op", f"echo @ divider {temp:g} {code}", "print v(fb)"]
        found = points(run(deck(self.folder, "divider", self.header, self.netlist, lines, control)))
        try:
            return {temp: np.array([found[("divider", f"{temp:g}", str(code))]["v(fb)"] / nominal(code)
                                    for code in range(CODES)]) for temp in temps}
        except KeyError as error:
            raise ModelError(f"divider: a point is missing, {error}") from None

    def follower_tables(self, name, lines, gate, load, sweep, loads, output, grid, margin, temps):
        """Gate less output at each level of grid, by temperature and load, from a sweep of the gate at each load."""
        control = []
        for temp in temps:
            control.append(f"option temp={temp:g}")
            for index, current in enumerate(loads):
                control += [f"alter {load} dc={current:g}", f"dc {gate} {sweep}",
                            f"wrdata {name}_{temp:g}_{index} v({output})"]
        run(deck(self.folder, name, self.header, self.netlist, lines, control))
        result = {}
        for temp in temps:
            tables = {}
            for index, current in enumerate(loads):
                data = read_table(self.folder / f"{name}_{temp:g}_{index}")
                swept, level = data[:, 0], data[:, 1]
                used = (level > grid[0] - margin) & (level < grid[-1] + margin)
                try:
                    tables[current] = np.array([crossing(swept[used], level[used], point) for point in grid]) - grid
                except ModelError as error:
                    raise ModelError(f"{name} at {temp:g} C and {current:g} A: {error}") from None
            result[temp] = tables
        return result

    def follower(self, temps):
        """The follower gate against the output with the shunt loop closed, at each load."""
        lines = [*self.supply(), *self.bias(),
                 "* the amplifier's bias branches end on the rails here",
                 "vamp_p ibp_amp vdd 0", "vamp_n ibn_amp 0 0",
                 "xarray vdd 0 vg out x x ibp_core ibn_core ssf_array",
                 "* running, so neither hold is on", "xnetwork vdd 0 vg x vdd 0 ssf_network",
                 "xdivider out fb 0 sense_divider", "vgate vg 0 1.6", "iload out 0 0"]
        found = self.follower_tables("follower", lines, "vgate", "iload", "0.9 3.0 0.03", LOADS, "out", OUT_GRID, 0.05,
                                     temps)
        result = {}
        for temp, tables in found.items():
            vg0 = np.array([nominal(code) + np.interp(nominal(code), OUT_GRID, tables[0.0]) for code in range(CODES)])
            result[temp] = tables, vg0
        return result

    def amplifier(self, temps, taps, vg0, window=1e-3, step=8e-6, name="amplifier"):
        """The inverting input at which vg passes vg0, from a sweep of the inverting input around each tap."""
        lines = [*self.supply(), *self.bias(),
                 "* the core's bias branches end on the rails here",
                 "vcore_p ibp_core vdd 0", "vcore_n ibn_core 0 0",
                 "xamp vdd 0 inp inn vg ibp_amp ibn_amp vdd error_amp",
                 "* the follower gates and the gate-hold capacitor", "cvg vg 0 22p",
                 "vinp inp 0 0.8", "vinn inn 0 0.8"]
        control = []
        for temp in temps:
            control.append(f"option temp={temp:g}")
            for code in range(CODES):
                centre = window[temp][code] if isinstance(window, dict) else taps[temp][code]
                span = step * 120 if isinstance(window, dict) else window
                control += [f"alter vinp dc={taps[temp][code]:.9f}",
                            f"dc vinn {centre - span:.9f} {centre + span:.9f} {step:.4g}",
                            f"wrdata {name}_{temp:g}_{code} v(vg)"]
        run(deck(self.folder, name, self.header, self.netlist, lines, control))
        result = {}
        for temp in temps:
            result[temp] = [read_table(self.folder / f"{name}_{temp:g}_{code}") for code in range(CODES)]
        return result

    def noise(self, temp, taps, balance, trim=8):
        """Noise densities at the corner: the tap by code, the divider at fb, the amplifier at its input by code."""
        sweep = "dec 20 10 1meg"
        lines = [*self.supply(), *self.bias(), f'.include "{ROOT}/benches/pins.inc"', ".param code=0 trim=8",
                 f"vreference vref_source 0 {self.vref:g} ac 1", "rreference vref_source vref 1k", *DRIVERS,
                 "xtrim 0 vref top t0 t1 t2 t3 gain_trim",
                 "xdac 0 top tap tap17 c0 c0b c1 c1b c2 c2b string_dac", "ctap tap 0 30f",
                 "vout out 0 1.0 ac 1", "xdivider out fb 0 sense_divider", "cfb fb 0 40f",
                 "vcore_p ibp_core vdd 0", "vcore_n ibn_core 0 0",
                 "xamp vdd 0 inp inn vg ibp_amp ibn_amp vdd error_amp", "cvg vg 0 22p",
                 "vinp inp 0 0.8 ac 1", "vinn inn 0 0.8"]
        control, labels = [f"option temp={temp:g}"], []
        for code in range(CODES):
            control += [*pins(code, trim, self.vdd), f"alter vinp dc={taps[code]:.9f}",
                        f"alter vinn dc={balance[code]:.9f}", f"alter vout dc={nominal(code):g}"]
            for name, output, source, vector in (("tap", "v(tap)", "vreference", "onoise_spectrum"),
                                                 ("amplifier", "v(vg)", "vinp", "inoise_spectrum"),
                                                 ("divider", "v(fb)", "vout", "onoise_spectrum")):
                labels.append(f"{name}_{code}")
                control += noise_commands(len(labels), labels[-1], output, source, sweep, vector, f"noise_{name}_{code}")
        check_noise_plots(run(deck(self.folder, "noise", self.header, self.netlist, lines, control)), labels)
        result = {}
        for code in range(CODES):
            tables = [read_table(self.folder / f"noise_{name}_{code}") for name in ("tap", "amplifier", "divider")]
            frequency = tables[0][:, 0]
            if any(not np.allclose(table[:, 0], frequency) for table in tables):
                raise ModelError(f"noise at code {code}: the three sweeps have different frequencies")
            result[code] = frequency, *(table[:, 1] for table in tables)
        return result

    def blocks(self, temps):
        reference = self.references = self.reference(temps)
        beta = self.divider(temps)
        follower = self.follower(temps)
        taps = {temp: reference[temp][2] for temp in temps}
        vg0 = {temp: follower[temp][1] for temp in temps}

        # A wide sweep brackets each balance, then a coarse and a fine one close in. The
        # wide one spans 40 mV so that an amplifier offset of tens of millivolts is found too.
        wide = self.amplifier(temps, taps, vg0, window=WIDE_WINDOW, step=WIDE_STEP, name="amplifier_wide")
        near = {temp: [bracket(data[:, 0], data[:, 1], vg0[temp][code]) for code, data in enumerate(wide[temp])]
                for temp in temps}
        coarse = self.amplifier(temps, taps, vg0, window=near)
        centres = {temp: [crossing(*balanced(data), vg0[temp][code]) for code, data in enumerate(coarse[temp])]
                   for temp in temps}
        fine = self.amplifier(temps, taps, vg0, window=centres, step=0.05e-6, name="amplifier_fine")

        result, self.taps, self.balance = [], taps, {}
        for temp in temps:
            offset, gain = [], []
            for code, data in enumerate(fine[temp]):
                inn, vg = balanced(data)
                # inn as a line in vg near vg0: its value is the offset, its slope -1/a
                value, slope = linear_at(vg, inn, vg0[temp][code], 0.1)
                if slope >= 0:
                    raise ModelError(f"amplifier at {temp} C, code {code}: vg does not fall as inn rises")
                offset.append(value - taps[temp][code])
                gain.append(-1.0 / slope)
            self.balance[temp] = [taps[temp][code] + offset[code] for code in range(CODES)]
            ratio, trim_gain, _, _ = reference[temp]
            result.append(Blocks(temp=temp, gain=trim_gain, ratio=ratio, beta=beta[temp], offset=np.array(offset),
                                 a=np.array(gain), vg0=vg0[temp], out_grid=OUT_GRID,
                                 vgs=follower[temp][0]).check())
        return result

    # column rail

    def column_bias(self, used):
        """The bias with every branch but those used ended on its rail."""
        ends = {"ibp_core": "vdd", "ibn_core": "0", "ibp_amp": "vdd", "ibn_amp": "0",
                "ibp_col": "vdd", "ibn_col": "0", "ibp_colamp": "vdd", "ibn_colamp": "0"}
        return [*self.bias(), *(f"vend_{node} {node} {rail} 0" for node, rail in ends.items() if node not in used)]

    def column_filter(self, temps, tap17):
        """refc over tap 17 at DC, with tap 17 and the reference pin held."""
        lines = [f"vtap17 tap17 0 {tap17[temps[0]]:.9f}", f"vreference vref 0 {self.vref:g}",
                 "xfilter tap17 refc vref 0 col_filter", "crefc refc 0 30f"]
        control = []
        for temp in temps:
            control += [f"option temp={temp:g}", f"alter vtap17 dc={tap17[temp]:.9f}", "op",
                        f"echo @ filter {temp:g}", "print v(refc)", "print v(tap17)"]
        found = points(run(deck(self.folder, "column_filter", self.header, self.netlist, lines, control)))
        try:
            return {temp: found[("filter", f"{temp:g}")]["v(refc)"] / found[("filter", f"{temp:g}")]["v(tap17)"]
                    for temp in temps}
        except KeyError as error:
            raise ModelError(f"column filter: a point is missing, {error}") from None

    def column_divider(self, temps):
        lines = [f"vcol col 0 {COLUMN_LEVEL:g}", "xdivider col fbc 0 col_divider"]
        control = []
        for temp in temps:
            control.append(f"option temp={temp:g}")
            for index, level in enumerate(COLUMN_LEVELS):
                control += [f"alter vcol dc={level:g}", "op", f"echo @ column_divider {temp:g} {index}", "print v(fbc)"]
        found = points(run(deck(self.folder, "column_divider", self.header, self.netlist, lines, control)))
        try:
            return {temp: np.array([found[("column_divider", f"{temp:g}", str(index))]["v(fbc)"] / level
                                    for index, level in enumerate(COLUMN_LEVELS)]) for temp in temps}
        except KeyError as error:
            raise ModelError(f"column divider: a point is missing, {error}") from None

    def column_follower(self, temps):
        """The column follower gate against col with the shunt loop closed, at each column load."""
        lines = [*self.supply(), *self.column_bias({"ibp_col", "ibn_col"}),
                 "xarray vdd 0 vgc col xc xc ibp_col ibn_col col_array",
                 "* running, so neither hold is on", "xnetwork vdd 0 vgc xc col vdd 0 col_network",
                 "xdivider col fbc 0 col_divider", "vgate vgc 0 2.2", "icolumn col 0 0"]
        found = self.follower_tables("column_follower", lines, "vgate", "icolumn", "1.8 2.9 0.02", COLUMN_LOADS, "col",
                                     COL_GRID, 0.02, temps)
        return {temp: (tables, COLUMN_LEVEL + np.interp(COLUMN_LEVEL, COL_GRID, tables[COLUMN_IDLE]))
                for temp, tables in found.items()}

    def column_amplifier(self, temps, refc, centres=None, window=1e-3, step=8e-6, name="column_amplifier"):
        """The inverting input against vgc, swept about refc, or finely about centres."""
        control = []
        for temp in temps:
            centre = refc[temp] if centres is None else centres[temp]
            span = window if centres is None else 120 * step
            control += [f"option temp={temp:g}", f"alter vinp dc={refc[temp]:.9f}",
                        f"dc vinn {centre - span:.9f} {centre + span:.9f} {step:.4g}",
                        f"wrdata {name}_{temp:g} v(vgc)"]
        lines = [*self.supply(), *self.column_bias({"ibp_colamp", "ibn_colamp"}),
                 "xamp vdd 0 inp inn vgc ibp_colamp ibn_colamp vdd col_amp",
                 "* the follower gates and the gate-hold capacitor", "cvgc vgc 0 11p",
                 "vinp inp 0 1.1", "vinn inn 0 1.1"]
        run(deck(self.folder, name, self.header, self.netlist, lines, control))
        return {temp: read_table(self.folder / f"{name}_{temp:g}") for temp in temps}

    def column_blocks(self, temps, reference=None):
        reference = reference or self.reference(temps)
        tap17 = {temp: self.vref * reference[temp][1][8] * reference[temp][3] for temp in temps}
        filter_ratio = self.column_filter(temps, tap17)
        beta = self.column_divider(temps)
        follower = self.column_follower(temps)
        refc = {temp: tap17[temp] * filter_ratio[temp] for temp in temps}
        vg0 = {temp: follower[temp][1] for temp in temps}

        # wide, coarse and fine sweeps, as for the pixel rail's amplifier
        wide = self.column_amplifier(temps, refc, window=WIDE_WINDOW, step=WIDE_STEP, name="column_amplifier_wide")
        near = {temp: bracket(wide[temp][:, 0], wide[temp][:, 1], vg0[temp]) for temp in temps}
        coarse = self.column_amplifier(temps, refc, near)
        centres = {temp: crossing(*balanced(coarse[temp]), vg0[temp]) for temp in temps}
        fine = self.column_amplifier(temps, refc, centres, step=0.05e-6, name="column_amplifier_fine")

        result, self.column_refc, self.column_sweeps = [], refc, fine
        for temp in temps:
            inn, vgc = balanced(fine[temp])
            value, slope = linear_at(vgc, inn, vg0[temp], 0.1)
            if slope >= 0:
                raise ModelError(f"column amplifier at {temp} C: vgc does not fall as inn rises")
            _, trim_gain, _, ratio17 = reference[temp]
            result.append(ColumnBlocks(temp=temp, gain=trim_gain, ratio=ratio17, filter=filter_ratio[temp],
                                       beta=beta[temp], offset=value - refc[temp], a=-1.0 / slope, vg0=vg0[temp],
                                       col_grid=COL_GRID, vgs=follower[temp][0]).check())
        return result

    def column_balance(self, temp, vgc):
        """The inverting input at which the fine sweep's vgc passes vgc."""
        return crossing(*balanced(self.column_sweeps[temp]), vgc)

    def column_noise(self, temp, refc, balance, target, trim=8):
        """Column noise densities at the corner: tap 17 through the filter, col_amp at its input, col_divider at fbc.

        The string's switches are driven from ideal sources, as the switch drivers' fully-on
        devices give negative noise, and bias_low is held for its fully-on pull-down. The
        divider's density is held to the thermal noise of its resistance, so the poly
        resistors are known to make noise.
        """
        sweep = "dec 20 10 1meg 1"
        code = list(zip(("c0", "c1", "c2"), bits(COLUMN_CODE, 3)))
        gates = [f"vgate_{name} {name} 0 {self.vdd * level:g}"
                 for name, level in [*code, *zip(("t0", "t1", "t2", "t3"), bits(trim, 4))]]
        gates += [f"vgate_{name}b {name}b 0 {self.vdd * (1 - level):g}" for name, level in code]
        lines = [*self.supply(), *self.column_bias({"ibp_colamp", "ibn_colamp"}), "vbias_low bias_low 0 0",
                 f"vreference vref_source 0 {self.vref:g} ac 1", "rreference vref_source vref 1k", *gates,
                 "xtrim 0 vref top t0 t1 t2 t3 gain_trim",
                 "xdac 0 top tap tap17 c0 c0b c1 c1b c2 c2b string_dac", "ctap tap 0 30f", "ctap17 tap17 0 30f",
                 "xfilter tap17 refc vref 0 col_filter", "crefc refc 0 30f",
                 f"vcol col 0 {COLUMN_LEVEL:g} ac 1", "xdivider col fbc 0 col_divider", "cfbc fbc 0 40f",
                 "xamp vdd 0 inp inn vgc ibp_colamp ibn_colamp vdd col_amp", "cvgc vgc 0 11p",
                 f"vinp inp 0 {refc:.9f} ac 1", f"vinn inn 0 {balance:.9f}"]
        control = [f"option temp={temp:g}", "op", "echo @ column_noise op", "print v(refc)", "print v(vgc)",
                   "print v(fbc)", "print i(vcol)"]
        analyses = (("column_tap", "v(refc)", "vreference", "onoise_spectrum", "onoise_total"),
                    ("column_amplifier", "v(vgc)", "vinp", "inoise_spectrum", "inoise_total"),
                    ("column_divider", "v(fbc)", "vcol", "onoise_spectrum", "onoise_total"))
        for number, (label, output, source, vector, _) in enumerate(analyses, 1):
            control += noise_commands(number, label, output, source, sweep, vector, f"noise_{label}",
                                      contributions=True)
        printed = run(deck(self.folder, "column_noise", self.header, self.netlist, lines, control))
        check_noise_plots(printed, [analysis[0] for analysis in analyses])
        found = points(printed)
        for label, _, _, _, family in analyses:
            check_contributions(found, label, family)
        try:
            op = found[("column_noise", "op")]
            vgc, fbc, current = op["v(vgc)"], op["v(fbc)"], op["i(vcol)"]
        except KeyError as error:
            raise ModelError(f"column noise: the operating point lacks {error}") from None
        if abs(vgc - target) > 0.05:
            raise ModelError(f"column noise: vgc sits at {vgc:.4f} V, not at {target:.4f} V")

        tables = [read_table(self.folder / f"noise_{label}") for label, *_ in analyses]
        frequency = tables[0][:, 0]
        if any(not np.allclose(table[:, 0], frequency) for table in tables):
            raise ModelError("column noise: the three sweeps have different frequencies")
        beta = fbc / COLUMN_LEVEL
        expected = thermal_density(beta * (1 - beta) * COLUMN_LEVEL / abs(current), temp)
        if abs(tables[2][0, 1] / expected - 1) > 0.02:
            raise ModelError(f"column divider noise at {frequency[0]:g} Hz is {tables[2][0, 1]:.4g} V/rtHz, "
                             f"its resistance's thermal noise {expected:.4g} V/rtHz")
        return frequency, *(table[:, 1] for table in tables)

    def column_loop(self, temp, refc, level, target, load=COLUMN_LOADS[-1]):
        """Column loop gain at load, from a double injection between col_amp's output and the follower gates.

        The deck holds col_amp, col_array, col_network, col_divider and bias_mirrors with the
        routes' wire loads and the column load, and the loop sets its own operating point.
        """
        lines = [*self.supply(), *self.column_bias({"ibp_col", "ibn_col", "ibp_colamp", "ibn_colamp"}),
                 f"vinp inp 0 {refc:.9f}", "xamp vdd 0 inp fbc vgc_amp ibp_colamp ibn_colamp vdd col_amp",
                 *probe("vgc_core", "vgc_amp"),
                 "xarray vdd 0 vgc_core col xc xc ibp_col ibn_col col_array",
                 "* running, so neither hold is on", "xnetwork vdd 0 vgc_core xc col vdd 0 col_network",
                 "xdivider col fbc 0 col_divider",
                 "* wire loads of the routes, and the load: 2 nF behind 1 ohm",
                 "cwire_fbc fbc 0 40f", "cwire_vgc_amp vgc_amp 0 60f", "cwire_vgc_core vgc_core 0 100f",
                 "cwire_xc xc 0 300f", "cwire_col col 0 400f",
                 "rwiring col colload 1", "cload colload 0 2n", f"icolumn colload 0 {load:g}"]
        control = [f"option temp={temp:g}", "op", "echo @ column_loop op", "print v(col)", "print v(vgc_core)",
                   *injection_commands("dec 20 10 1meg", "vgc_core", "vgc_amp", "column_loop")]
        found = points(run(deck(self.folder, "column_loop", self.header, self.netlist, lines, control)))
        try:
            op = found[("column_loop", "op")]
            col, vgc = op["v(col)"], op["v(vgc_core)"]
        except KeyError as error:
            raise ModelError(f"column loop: the operating point lacks {error}") from None
        if abs(col - level) > 2e-3 or abs(vgc - target) > 0.05:
            raise ModelError(f"column loop: col sits at {col:.4f} V and vgc at {vgc:.4f} V, "
                             f"not at {level:.4f} and {target:.4f} V")
        return read_injections(self.folder, "column_loop")


def probe(receiving, driving):
    """The break of a double injection: a probe source from the receiving to the driving side."""
    return [f"* the break: {receiving} receives, {driving} drives",
            f"vprobe {receiving} {driving} dc 0 ac 1", f"iprobe 0 {receiving} dc 0 ac 0"]


def injection_commands(sweep, receiving, driving, name):
    """Control lines for the voltage and then the current injection at the probe, to name_v and name_i."""
    return [f"ac {sweep}", f"wrdata {name}_v v({receiving}) v({driving})",
            "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
            f"ac {sweep}", f"wrdata {name}_i v({receiving}) v({driving}) i(vprobe)"]


def read_complex(path, count):
    """A wrdata file of count complex vectors from one AC sweep: the frequencies and each vector."""
    data = read_table(path, 3 * count)
    frequency = data[:, 0]
    if any(not np.array_equal(data[:, 3 * index], frequency) for index in range(count)):
        raise ModelError(f"{path}: the vectors were swept at different frequencies")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def read_injections(folder, name):
    """The frequencies and the loop gain from the two injections' files.

    Each file holds both sides of the probe, so a sweep that did not run and left the
    other injection's vectors behind is caught: only the voltage injection puts 1 V
    across the probe.
    """
    frequency, (forward, returned) = read_complex(Path(folder) / f"{name}_v", 2)
    other, (receiving, driving, current) = read_complex(Path(folder) / f"{name}_i", 3)
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9, atol=0):
        raise ModelError(f"{name}: the two injections were swept at different frequencies")
    if not np.allclose(forward - returned, 1, rtol=0, atol=1e-6):
        raise ModelError(f"{name}: the voltage injection does not put 1 V across the probe")
    if not np.allclose(receiving, driving, rtol=1e-6, atol=1e-9):
        raise ModelError(f"{name}: the current injection leaves a voltage across the probe")
    return frequency, loop_gain(forward, returned, current)


def balanced(data):
    """The part of an amplifier sweep between its output's rails, where vg falls with inn."""
    inn, vg = data[:, 0], data[:, 1]
    inside = (vg > 0.3) & (vg < 3.1)
    if np.count_nonzero(inside) < 2:
        raise ModelError("the amplifier's output never leaves its rails in the sweep")
    return inn[inside], vg[inside]
