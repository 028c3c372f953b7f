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

The output noise density is the sum of the tap's, the amplifier's input-referred
and the divider's noise, over beta. The follower's own noise is left out: the
outer loop divides it by its gain, above 60 dB up to 100 kHz.
"""

from dataclasses import dataclass, field, fields

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

CODES, TRIMS = 8, 16
BETA_CENTRE = 1.35


class ModelError(RuntimeError):
    pass


def nominal(code):
    return 1.0 + 0.1 * code


@dataclass
class Blocks:
    """Block figures at one temperature."""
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

    loads = set(points[0].vgs)
    if any(set(blocks.vgs) != loads or not np.array_equal(blocks.out_grid, points[0].out_grid) for blocks in points):
        raise ModelError("the follower tables differ in loads or grid between temperatures")
    values = {item.name: at([getattr(blocks, item.name) for blocks in points])
              for item in fields(Blocks) if item.name not in ("temp", "out_grid", "vgs")}
    vgs = {load: at([blocks.vgs[load] for blocks in points]) for load in loads}
    return Blocks(temp=temp, out_grid=points[0].out_grid, vgs=vgs, **values).check()


class Model:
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
    def beta(blocks, out):
        """Divider ratio, linear in the output level between the simulated levels."""
        levels = np.array([nominal(code) for code in range(CODES)])
        slope, centre = np.polyfit(levels - BETA_CENTRE, blocks.beta, 1)
        return centre + slope * (out - BETA_CENTRE)

    @staticmethod
    def vgs(blocks, out, load):
        if load not in blocks.vgs:
            raise ModelError(f"no follower table at {load} A; tables at {sorted(blocks.vgs)}")
        grid = blocks.out_grid
        if not grid[0] <= out <= grid[-1]:
            raise ModelError(f"output {out:.4f} V lies outside the follower table, {grid[0]} to {grid[-1]} V")
        return np.interp(out, grid, blocks.vgs[load])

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


def output_noise(frequency, tap, amplifier, divider, beta):
    """Output noise density (V/rtHz) and its integral (V rms) from the blocks' densities in V/rtHz."""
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
    return density, np.sqrt(trapezoid(density ** 2, frequency))
