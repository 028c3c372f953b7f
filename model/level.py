"""TerraceRail's level and output noise, from the figures of its blocks.

The level at code c, trim code t and load current i solves

    tap   = vref * gain[t] * ratio[c]
    vg    = out + vgs(out, i)
    beta(out) * out = tap + offset[c] - (vg - vg0[c]) / a[c]

gain[t] is the top of the string over vref, which holds the trim section and the
drop across the reference's source resistance; ratio[c] is the tap over the top
of the string; vgs is the follower's gate over its output with the shunt loop
closed; offset[c] is the amplifier's input offset with its output at vg0[c], the
follower gate at the nominal level and no load, and a[c] its gain there; beta is
the sense divider's ratio. Each figure is simulated at a few temperatures and
taken between them as a polynomial in temperature.

The column level at trim code t and column load current i solves the same
balance about the string's fixed tap 17,

    tap17 = vref * gain[t] * ratio17
    refc  = tap17 * filter
    vgc   = col + vgs_col(col, i)
    beta_c(col) * col = refc + offset_c - (vgc - vgc0) / a_c

ratio17 is tap 17 over the top of the string; filter is the column filter's DC
ratio, one but for leakage; vgs_col is the column follower's gate over its
output with the shunt loop closed, at 1 and 20 mA; offset_c and a_c are the
column amplifier's offset and gain with its output at vgc0, the column follower
gate at 1.800 V and the idle 1 mA; beta_c is the column divider's ratio.

The output noise density is the sum of the tap's, the amplifier's input-referred
and the divider's noise, over beta, on either rail. The follower's own noise is
left out: the outer loop divides it by its gain, above 60 dB up to 100 kHz. On the
column rail the sum is also shaped by the closed loop,

    density = sqrt(tap^2 + amplifier^2 + divider^2) / beta_c * |T / (1 + T)|

where T is the column loop gain from a block deck of the column loop, broken at
the follower gates by double injection.
"""

from dataclasses import dataclass, field, fields
from typing import ClassVar

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

CODES, TRIMS = 8, 16
BETA_CENTRE = 1.35

COLUMN_LEVEL = 1.8
COLUMN_IDLE, COLUMN_LOADS = 0.001, (0.001, 0.02)
COLUMN_LEVELS = (1.7, 1.8, 1.9)
# the column level has no code; the pixel rail sits at the trim measurement's code meanwhile
COLUMN_CODE = 5


class ModelError(RuntimeError):
    pass


def nominal(code):
    return 1.0 + 0.1 * code


@dataclass
class Blocks:
    """Block figures at one temperature."""
    GRID: ClassVar[str] = "out_grid"
    temp: float
    gain: np.ndarray                 # top of string / vref, by trim code
    ratio: np.ndarray                # tap / top of string, by code
    beta: np.ndarray                 # fb / out at the nominal levels, by code
    offset: np.ndarray               # amplifier input offset (inn - inp) at vg0, V, by code
    a: np.ndarray                    # amplifier gain at vg0, by code
    vg0: np.ndarray                  # follower gate at the nominal level, no load, by code
    out_grid: np.ndarray = field(repr=False)    # output levels of the follower table
    vgs: dict = field(repr=False)    # load current -> follower vg - out on out_grid

    def check(self):
        sizes = {"gain": TRIMS, "ratio": CODES, "beta": CODES, "offset": CODES, "a": CODES, "vg0": CODES}
        for name, size in sizes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (size,) or not np.all(np.isfinite(value)):
                raise ModelError(f"{name} at {self.temp} C: expected {size} finite figures, got {value}")
        if np.any(np.asarray(self.a) <= 0):
            raise ModelError(f"amplifier gain at {self.temp} C is not positive: {self.a}")
        for load, table in self.vgs.items():
            if np.shape(table) != np.shape(self.out_grid) or not np.all(np.isfinite(table)):
                raise ModelError(f"follower table at {self.temp} C and {load} A is incomplete")
        return self


def fit_in_temperature(points, temp):
    """Each figure of the blocks taken at temp, from a polynomial through the simulated temperatures."""
    points = sorted(points, key=lambda blocks: blocks.temp)
    kind = type(points[0])
    if any(type(blocks) is not kind for blocks in points):
        raise ModelError("the block figures mix the pixel and the column rail")
    temps = np.array([blocks.temp for blocks in points])
    if len(set(temps)) != len(temps):
        raise ModelError(f"a temperature was simulated twice: {temps}")
    degree = min(2, len(temps) - 1)
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise ModelError(f"{temp} C lies outside the simulated {temps[0]} to {temps[-1]} C")

    def at(values):
        stack = np.array(values, dtype=float)
        if degree == 0:
            return stack[0]
        coefficients = np.polyfit(temps - 27.0, stack.reshape(len(temps), -1), degree)
        return np.polyval(coefficients, temp - 27.0).reshape(stack.shape[1:])

    grid = getattr(points[0], kind.GRID)
    loads = set(points[0].vgs)
    if any(set(blocks.vgs) != loads or not np.array_equal(getattr(blocks, kind.GRID), grid) for blocks in points):
        raise ModelError("the follower tables differ in loads or grid between temperatures")
    values = {item.name: at([getattr(blocks, item.name) for blocks in points])
              for item in fields(kind) if item.name not in ("temp", kind.GRID, "vgs")}
    vgs = {load: at([blocks.vgs[load] for blocks in points]) for load in loads}
    return kind(temp=temp, vgs=vgs, **{kind.GRID: grid}, **values).check()


class Fitted:
    def __init__(self, points):
        self.points = [blocks.check() for blocks in points]
        if not self.points:
            raise ModelError("no block figures")
        self.fitted = {}

    def blocks(self, temp):
        if temp not in self.fitted:
            self.fitted[temp] = fit_in_temperature(self.points, temp)
        return self.fitted[temp]

    @staticmethod
    def line(levels, ratios, centre, level):
        """A divider's ratio at level, from a line through its ratios at the simulated levels."""
        slope, middle = np.polyfit(np.asarray(levels) - centre, ratios, 1)
        return middle + slope * (level - centre)

    @staticmethod
    def table(grid, tables, level, load, what):
        """Follower gate less level, interpolated in the table at load."""
        if load not in tables:
            raise ModelError(f"no {what} table at {load} A; tables at {sorted(tables)}")
        if not grid[0] <= level <= grid[-1]:
            raise ModelError(f"{what} level {level:.4f} V lies outside its table, {grid[0]} to {grid[-1]} V")
        return np.interp(level, grid, tables[load])


class Model(Fitted):
    @staticmethod
    def beta(blocks, out):
        """Divider ratio, linear in the output level between the simulated levels."""
        return Fitted.line([nominal(code) for code in range(CODES)], blocks.beta, BETA_CENTRE, out)

    @staticmethod
    def vgs(blocks, out, load):
        return Fitted.table(blocks.out_grid, blocks.vgs, out, load, "follower")

    def tap(self, code, trim, vref, temp):
        blocks = self.blocks(temp)
        return vref * blocks.gain[trim] * blocks.ratio[code]

    def level(self, code, trim, vref, temp, load=0.0):
        if code not in range(CODES) or trim not in range(TRIMS):
            raise ModelError(f"code {code} or trim {trim} out of range")
        blocks = self.blocks(temp)
        tap = vref * blocks.gain[trim] * blocks.ratio[code]

        def balance(out):
            vg = out + self.vgs(blocks, out, load)
            return self.beta(blocks, out) * out - (tap + blocks.offset[code] - (vg - blocks.vg0[code]) / blocks.a[code])

        low, high = blocks.out_grid[0], blocks.out_grid[-1]
        if balance(low) * balance(high) > 0:
            raise ModelError(f"no level within {low} to {high} V at code {code}, trim {trim}, {temp} C")
        return brentq(balance, low, high, xtol=1e-9)


@dataclass
class ColumnBlocks:
    """Column rail block figures at one temperature."""
    GRID: ClassVar[str] = "col_grid"
    temp: float
    gain: np.ndarray                 # top of string / vref, by trim code
    ratio: float                     # tap17 / top of string
    filter: float                    # refc / tap17 at DC
    beta: np.ndarray                 # fbc / col at COLUMN_LEVELS
    offset: float                    # column amplifier input offset (inn - inp) at vgc0, V
    a: float                         # column amplifier gain at vgc0
    vg0: float                       # column follower gate at COLUMN_LEVEL and COLUMN_IDLE
    col_grid: np.ndarray = field(repr=False)    # column levels of the follower table
    vgs: dict = field(repr=False)    # column load current -> follower vgc - col on col_grid

    def check(self):
        sizes = {"gain": (TRIMS,), "beta": (len(COLUMN_LEVELS),), "ratio": (), "filter": (), "offset": (), "a": (),
                 "vg0": ()}
        for name, size in sizes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != size or not np.all(np.isfinite(value)):
                raise ModelError(f"column {name} at {self.temp} C: expected {size or 'one'} finite figures, "
                                 f"got {value}")
        if not 0 < self.ratio < 1:
            raise ModelError(f"tap 17 at {self.temp} C is {self.ratio} of the string's top")
        # the filter has no DC path but leakage, so a drop beyond 0.1% means a broken deck
        if abs(self.filter - 1) > 1e-3:
            raise ModelError(f"the column filter passes {self.filter} of tap 17 at DC, {self.temp} C")
        if not np.all((np.asarray(self.beta) > 0) & (np.asarray(self.beta) < 1)):
            raise ModelError(f"column divider ratio at {self.temp} C is no ratio: {self.beta}")
        if self.a <= 0:
            raise ModelError(f"column amplifier gain at {self.temp} C is not positive: {self.a}")
        if set(self.vgs) != set(COLUMN_LOADS):
            raise ModelError(f"column follower tables at {self.temp} C are at {sorted(self.vgs)} A, "
                             f"expected {list(COLUMN_LOADS)}")
        for load, table in self.vgs.items():
            if np.shape(table) != np.shape(self.col_grid) or not np.all(np.isfinite(table)):
                raise ModelError(f"column follower table at {self.temp} C and {load} A is incomplete")
        return self


class ColumnModel(Fitted):
    @staticmethod
    def beta(blocks, col):
        """Column divider ratio, linear in the level between the simulated levels."""
        return Fitted.line(COLUMN_LEVELS, blocks.beta, COLUMN_LEVEL, col)

    @staticmethod
    def vgs(blocks, col, load):
        return Fitted.table(blocks.col_grid, blocks.vgs, col, load, "column follower")

    def reference(self, trim, vref, temp):
        """The filtered tap 17, refc."""
        if trim not in range(TRIMS):
            raise ModelError(f"trim {trim} out of range")
        blocks = self.blocks(temp)
        return vref * blocks.gain[trim] * blocks.ratio * blocks.filter

    def gate(self, col, temp, load):
        return col + self.vgs(self.blocks(temp), col, load)

    def level(self, trim, vref, temp, load=COLUMN_IDLE):
        refc = self.reference(trim, vref, temp)
        blocks = self.blocks(temp)

        def balance(col):
            vgc = col + self.vgs(blocks, col, load)
            return self.beta(blocks, col) * col - (refc + blocks.offset - (vgc - blocks.vg0) / blocks.a)

        low, high = blocks.col_grid[0], blocks.col_grid[-1]
        if balance(low) * balance(high) > 0:
            raise ModelError(f"no column level within {low} to {high} V at trim {trim}, {vref} V, {temp} C")
        return brentq(balance, low, high, xtol=1e-9)


def loop_gain(forward, returned, current):
    """Loop gain from the two AC runs of a double injection at one break.

    A probe source runs from the receiving to the driving side. Under voltage injection
    forward and returned are the receiving and driving sides' voltages; under current
    injection of 1 A into the receiving side, current is the probe source's own current
    as ngspice gives it, from the receiving side through the probe.
    """
    try:
        forward, returned, current = (np.asarray(value, dtype=complex) for value in (forward, returned, current))
    except (TypeError, ValueError) as error:
        raise ModelError(f"an injection's sweep is no set of figures: {error}") from None
    if forward.ndim != 1 or forward.shape != returned.shape or forward.shape != current.shape:
        raise ModelError("the injections' sweeps differ in length")
    if not all(np.all(np.isfinite(value)) for value in (forward, returned, current)):
        raise ModelError("an injection's sweep holds a figure that is not finite")
    if np.any(forward == 0) or np.any(current == 1):
        raise ModelError("an injection's sweep divides by zero")
    voltage_ratio = -returned / forward
    current_ratio = current / (1 - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def output_noise(frequency, tap, amplifier, divider, beta, loop=None):
    """Output noise density (V/rtHz) and its integral (V rms) from the blocks' densities in V/rtHz.

    With loop, a pair of the loop's frequencies and its complex loop gain T, the density is
    also shaped by |T / (1 + T)|. T must be swept at the noise frequencies.
    """
    frequency = np.asarray(frequency, dtype=float)
    densities = [np.asarray(density, dtype=float) for density in (tap, amplifier, divider)]
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise frequencies must rise")
    if any(density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0)
           for density in densities):
        raise ModelError("a noise density is missing, negative or of another length")
    if not 0 < beta < 1:
        raise ModelError(f"divider ratio {beta} is no ratio")
    density = np.sqrt(sum(part ** 2 for part in densities)) / beta
    if loop is not None:
        density = density * closed_loop(frequency, *loop)
    return density, np.sqrt(trapezoid(density ** 2, frequency))


def closed_loop(frequency, loop_frequency, gain):
    """|T / (1 + T)| at the noise frequencies, from the loop gain T swept at the same frequencies."""
    try:
        loop_frequency, gain = np.asarray(loop_frequency, dtype=float), np.asarray(gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the loop gain is no set of figures: {error}") from None
    if loop_frequency.ndim != 1 or len(loop_frequency) < 2 or np.any(np.diff(loop_frequency) <= 0):
        raise ModelError("the loop gain's frequencies must rise")
    if loop_frequency.shape != frequency.shape or not np.allclose(loop_frequency, frequency, rtol=1e-6, atol=0):
        raise ModelError("the loop gain is not swept at the noise frequencies")
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise ModelError("the loop gain is missing, not finite or of another length")
    # a loop that is open or of the wrong sign at the lowest frequency means a broken deck
    if abs(gain[0]) <= 1 or gain[0].real <= 0:
        raise ModelError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.4g}, no closed negative feedback loop")
    return np.abs(gain / (1 + gain))
