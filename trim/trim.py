"""Production trim of one part from one measurement, then its level at every code at the corner.

One ngspice process holds the whole run, so a mismatch sample stays the same die
from the measurement to the last code.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from passdevices import NetlistError, pass_devices, total_current, vectors  # noqa: E402
from session import SimulationError, Simulator, check, corner, show  # noqa: E402

# test-floor conditions
TRIM_CODE, TRIM_LEVEL = 5, 1.5
TRIM_TEMP, TRIM_VDD = 27.0, 3.3
CENTRE = 8

# mean step of the drawn gain trim at 27 C, from the model bench's trim gains at
# tt; the section is a series resistance, so the step is nearly geometric
TRIM_STEP = 0.00323

LOADS = (0.0, 0.01)
VALUE = re.compile(r"^v\((\w+)\)\s*=\s*(\S+)\s*$")
WIRING = 2.0

# column rail, read at its pin at 1 mA (the fixture's) and 20 mA
COLUMN_LEVEL = 1.8
COLUMN_IDLE, COLUMN_LOADS = 0.001, (0.001, 0.02)
COLUMN_WIRING = 1.0
COLUMN_GAIN = 27 / 17
COLUMN_REFERENCE = "xdut.xopen.refc"

# each rail's output array below the bench's instance of the driver
ARRAYS = {"out": ("ssf_array", "xdut.xopen.xarray"), "col": ("col_array", "xdut.xopen.xcolarray")}


class LevelError(RuntimeError):
    pass


def nominal(code):
    return 1.0 + 0.1 * code


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def unclamped_code(measured, target=TRIM_LEVEL, step=TRIM_STEP, centre=CENTRE):
    """The trim code that brings a level measured at the centre code nearest the target, before it is held to 0 to 15."""
    if not isinstance(measured, (int, float)) or not math.isfinite(measured) or not 0.5 * target < measured < 2 * target:
        raise LevelError(f"the trim measurement {measured!r} V is no level near {target} V")
    steps = math.log(target / measured) / math.log(1 + step)
    return centre + math.floor(steps + 0.5)


def trim_code(measured, target=TRIM_LEVEL, step=TRIM_STEP, centre=CENTRE):
    return min(15, max(0, unclamped_code(measured, target, step, centre)))


def parse_pin(lines, load, pin, node, wiring):
    """The pin voltage that 'print v(PIN)' gave, checked against its load node behind the wiring, or LevelError."""
    try:
        check(lines)
    except SimulationError as error:
        raise LevelError(str(error)) from None
    found = {}
    for match in filter(None, map(VALUE.match, lines)):
        if match[1] not in (pin, node):
            continue
        if match[1] in found:
            raise LevelError(f"v({match[1]}) was printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise LevelError(f"v({match[1]}) is not a number: {match[2]}") from None
    if set(found) != {pin, node}:
        raise LevelError(f"expected v({pin}) and v({node}): {' | '.join(lines)[-300:]}")
    if not 0 < found[pin] < 5:
        raise LevelError(f"v({pin}) = {found[pin]} is no level")
    drop = found[pin] - found[node]
    if abs(drop - wiring * load) > 1e-4:
        raise LevelError(f"the wiring drops {1e3 * drop:.3g} mV, so the load of {1e3 * load:g} mA was not applied")
    return found[pin]


def parse_node(lines, node):
    """The voltage that 'print v(NODE)' gave for one inner node, or LevelError."""
    try:
        check(lines)
    except SimulationError as error:
        raise LevelError(str(error)) from None
    values = [line.split("=", 1)[1].strip() for line in lines
              if line.replace(" ", "").lower().startswith(f"v({node})=")]
    if len(values) != 1:
        raise LevelError(f"expected v({node}) once: {' | '.join(lines)[-300:]}")
    try:
        value = float(values[0])
    except ValueError:
        raise LevelError(f"v({node}) is not a number: {values[0]}") from None
    if not 0 < value < 5:
        raise LevelError(f"v({node}) = {value} is no level")
    return value


def parse_level(lines, load):
    return parse_pin(lines, load, "out", "load", WIRING)


def parse_column(lines, load):
    return parse_pin(lines, load, "col", "colload", COLUMN_WIRING)


class Driver:
    """The whole driver in a running ngspice session, set by alter and read by op."""

    def __init__(self, simulator, passes=None):
        self.simulator = simulator
        self.passes = passes or {}

    def set(self, code, trim, load, temp, vdd, column=COLUMN_IDLE):
        commands = [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}", f"alter iload dc={load:g}",
                    f"alter icolumn dc={column:g}"]
        commands += [f"alter vcode{bit} dc={vdd * level:g}" for bit, level in enumerate(bits(code, 3))]
        commands += [f"alter vtrim{bit} dc={vdd * level:g}" for bit, level in enumerate(bits(trim, 4))]
        for command in commands:
            try:
                check(self.simulator.ask(command))
            except SimulationError as error:
                raise LevelError(str(error)) from None

    def level(self, code, trim, load, temp, vdd):
        self.set(code, trim, load, temp, vdd)
        return parse_level(self.simulator.ask("op\nprint v(out)\nprint v(load)"), load)

    def column(self, code, trim, column, temp, vdd):
        self.set(code, trim, 0.0, temp, vdd, column)
        return parse_column(self.simulator.ask("op\nprint v(col)\nprint v(colload)"), column)

    def column_reference(self):
        """The column amplifier's reference, tap 17 behind its filter, at the last operating point."""
        return parse_node(self.simulator.ask(f"print v({COLUMN_REFERENCE})"), COLUMN_REFERENCE)

    def pass_current(self, rail):
        """The summed current of the rail's pass devices at the last operating point, in amperes."""
        if rail not in self.passes:
            raise LevelError(f"the pass devices of rail {rail} were not found in the netlist")
        names = self.passes[rail]
        try:
            return total_current(check(self.simulator.ask("\n".join(f"print {name}" for name in names))), names)
        except (NetlistError, SimulationError) as error:
            raise LevelError(str(error)) from None


def find_passes(netlist):
    """The pass-current vectors of both rails, by rail, from the netlist of the blocks."""
    try:
        text = Path(netlist).read_text()
        return {rail: vectors(pass_devices(text, cell), prefix) for rail, (cell, prefix) in ARRAYS.items()}
    except (OSError, NetlistError) as error:
        raise LevelError(f"{netlist}: {error}") from None


def write_deck(folder, header, netlist, name="level"):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        "* TerraceRail level and trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/terracerail.spice"',
        f'.include "{ROOT}/benches/fixture.inc"',
        f'.include "{ROOT}/benches/bias.inc"',
        f'.include "{ROOT}/benches/pins.inc"',
        "* KLU solves the whole driver's operating points about a fifth faster than the",
        "* default solver, to the same levels within a nanovolt; no .noise runs here",
        ".option klu",
        ".param code=5 trim=8",
        "vsupply vdd 0 {vdd}",
        "iload load 0 0",
        "xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out col terracerail",
        ".end", ""]))
    return deck


def run(driver, vdd, temp):
    measured = driver.level(TRIM_CODE, CENTRE, 0.0, TRIM_TEMP, TRIM_VDD)
    show("pretrim_mv", 1e3 * (measured - TRIM_LEVEL))
    show("trim_code_unclamped", unclamped_code(measured))
    trim = trim_code(measured)
    show("trim_code", trim)

    idle = []
    for code in range(8):
        for load in LOADS:
            level = driver.level(code, trim, load, temp, vdd)
            show(f"level_code{code}_{int(load * 1e3)}ma_v", level)
            show("error_mv", 1e3 * abs(level - nominal(code)))
            if load == 0:
                idle.append(driver.pass_current("out"))
    # the shunt loop opens if the pass devices' current at no load reaches zero; it is least at one end of the codes
    show("pass_idle_ua", 1e6 * min(idle))

    # column rail, before trim at the test floor and after it at the corner
    column = driver.column(TRIM_CODE, CENTRE, COLUMN_IDLE, TRIM_TEMP, TRIM_VDD)
    show("col_pretrim_mv", 1e3 * (column - COLUMN_LEVEL))
    errors = []
    for load in COLUMN_LOADS:
        column = driver.column(TRIM_CODE, trim, load, temp, vdd)
        show(f"col_level_{round(load * 1e3)}ma_v", column)
        errors.append(abs(column - COLUMN_LEVEL))

        # the error split into what the trimmed string hands the column rail and what its own loop adds
        if load == COLUMN_IDLE:
            inherited = COLUMN_GAIN * driver.column_reference()
            show("col_inherited_mv", 1e3 * (inherited - COLUMN_LEVEL))
            show("col_own_mv", 1e3 * (column - inherited))
    show("col_error_mv", 1e3 * max(errors))
    driver.column(TRIM_CODE, trim, 0.0, temp, vdd)
    show("col_pass_idle_ua", 1e6 * driver.pass_current("col"))

    # the die must not change within the run
    again = driver.level(TRIM_CODE, CENTRE, 0.0, TRIM_TEMP, TRIM_VDD)
    show("repeat_uv", 1e6 * abs(again - measured))
    if abs(again - measured) > 1e-6:
        raise LevelError(f"the trim measurement came back {1e6 * abs(again - measured):.3g} uV away")


def main():
    here = corner("trim")
    simulator = Simulator(write_deck(here.folder, here.header, here.netlist), here.folder / "ngspice.log")
    try:
        run(Driver(simulator, find_passes(here.netlist)), here.vdd, here.temp)
    except (LevelError, SimulationError) as error:
        raise SystemExit(f"Error: {error}")
    finally:
        simulator.close()


if __name__ == "__main__":
    sys.exit(main())
