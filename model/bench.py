"""Level model of both rails against the whole driver at one corner, and the model's output noise."""

import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "trim"), str(ROOT / "benches")]

from blocks import Bench  # noqa: E402
from level import CODES, COLUMN_CODE, COLUMN_LOADS, ColumnModel, Model, ModelError, output_noise  # noqa: E402
from session import SimulationError, Simulator, check, corner, show  # noqa: E402
from trim import Driver, LevelError, write_deck  # noqa: E402

TEMPS = (-20.0, 27.0, 85.0)
# both loads at trim code 8, no load at the ends of the trim range
TRIMS = (0, 8, 15)
LOADS = (0.0, 0.01)

# points off the fit, at trim code 8: between the fit temperatures (both loads at the
# first) and at the ends of the reference spread, at the corner's temperature
BETWEEN = (55.0, 0.0)
SPREAD = (1.182, 1.218)
REFERENCE = re.compile(r"^v\(vref_source\)\s*=\s*(\S+)\s*$")


def set_reference(simulator, vref):
    """Move the reference source of the running driver, then read it back from an op."""
    lines = check(simulator.ask(f"alter vreference dc={vref:g}\nop\nprint v(vref_source)"))
    values = [match[1] for match in map(REFERENCE.match, lines) if match]
    try:
        moved = len(values) == 1 and abs(float(values[0]) - vref) <= 1e-6
    except ValueError:
        moved = False
    if not moved:
        raise SimulationError(f"the reference reads {values} after it was set to {vref:g} V")


def compare(driver, model, code, trim, vref, temp, load, vdd, name):
    transistors = driver.level(code, trim, load, temp, vdd)
    predicted = model.level(code, trim, vref, temp, load)
    show(name, predicted)
    show("error_mv", 1e3 * abs(predicted - transistors))


def compare_column(driver, model, trim, vref, temp, load, vdd, record):
    transistors = driver.column(COLUMN_CODE, trim, load, temp, vdd)
    predicted = model.level(trim, vref, temp, load)
    record.writerow([trim, f"{vref:g}", f"{temp:g}", f"{load:g}", f"{predicted:.9f}", f"{transistors:.9f}"])
    show("col_error_mv", 1e3 * abs(predicted - transistors))


def main():
    folder, header, netlist, vdd, temp, vref = corner("model")
    temps = sorted({*TEMPS, temp})
    try:
        bench = Bench(folder, header, netlist, vdd, vref)
        model = Model(bench.blocks(temps))
        column = ColumnModel(bench.column_blocks(temps, bench.references))
        blocks = model.blocks(temp)
        show("trim_step_pct", 100 * ((blocks.gain[15] / blocks.gain[0]) ** (1 / 15) - 1))
        show("beta_code0", blocks.beta[0])
        for code in range(CODES):
            show(f"offset_code{code}_uv", 1e6 * blocks.offset[code])
        show("gain_min_db", 20 * math.log10(min(blocks.a)))

        simulator = Simulator(write_deck(folder, header, netlist, "driver"), folder / "driver.log")
        try:
            driver = Driver(simulator)
            for trim in TRIMS:
                for code in range(CODES):
                    for load in LOADS if trim == 8 else LOADS[:1]:
                        compare(driver, model, code, trim, vref, temp, load, vdd,
                                f"level_code{code}_trim{trim}_{int(load * 1e3)}ma_v")

            for between in BETWEEN:
                for code in range(CODES):
                    for load in LOADS if between == BETWEEN[0] else LOADS[:1]:
                        compare(driver, model, code, 8, vref, between, load, vdd,
                                f"level_code{code}_trim8_{int(load * 1e3)}ma_{between:g}c_v")

            for end in SPREAD:
                set_reference(simulator, end)
                for code in range(CODES):
                    compare(driver, model, code, 8, end, temp, 0.0, vdd,
                            f"level_code{code}_trim8_0ma_vref{1e3 * end:.0f}mv_v")
            set_reference(simulator, vref)

            # column rail, every point at both column loads; the points go to column.csv unprinted
            with open(folder / "column.csv", "w", newline="") as handle:
                record = csv.writer(handle)
                record.writerow(["trim", "vref_v", "temp_c", "load_a", "model_v", "transistors_v"])
                for trim in TRIMS:
                    for load in COLUMN_LOADS:
                        compare_column(driver, column, trim, vref, temp, load, vdd, record)
                for between in BETWEEN:
                    for load in COLUMN_LOADS:
                        compare_column(driver, column, 8, vref, between, load, vdd, record)
                for end in SPREAD:
                    set_reference(simulator, end)
                    for load in COLUMN_LOADS:
                        compare_column(driver, column, 8, end, temp, load, vdd, record)
                set_reference(simulator, vref)
        finally:
            simulator.close()

        noise = bench.noise(temp, bench.taps[temp], bench.balance[temp])
        for code in range(CODES):
            frequency, tap, amplifier, divider = noise[code]
            _, total = output_noise(frequency, tap, amplifier, divider, blocks.beta[code])
            show("vn_uvrms", 1e6 * total)

        # column noise at 20 mA, the amplifier balanced at that load's gate, shaped by the loop there
        level = column.level(8, vref, temp, COLUMN_LOADS[-1])
        gate = column.gate(level, temp, COLUMN_LOADS[-1])
        noise = bench.column_noise(temp, bench.column_refc[temp], bench.column_balance(temp, gate), gate)
        loop = bench.column_loop(temp, bench.column_refc[temp], level, gate)
        _, total = output_noise(*noise, column.beta(column.blocks(temp), level), loop=loop)
        show("col_vn_uvrms", 1e6 * total)
    except (ModelError, LevelError, SimulationError) as error:
        raise SystemExit(f"Error: {error}")


if __name__ == "__main__":
    sys.exit(main())
