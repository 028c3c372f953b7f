"""The level over every trim code, code, reference and temperature, from the model at one corner.

The whole driver is run at 0 and 55 C, between the temperatures that the model is
built from, as a check of its temperature terms.
"""

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "trim"), str(ROOT / "benches")]

from blocks import Bench  # noqa: E402
from level import CODES, TRIMS, Model, ModelError, nominal  # noqa: E402
from session import SimulationError, Simulator, corner, show  # noqa: E402
from trim import TRIM_CODE, TRIM_TEMP, Driver, LevelError, trim_code, write_deck  # noqa: E402

BUILT_AT = (-20.0, 27.0, 85.0)
CHECKED_AT = (0.0, 55.0)
TEMPS = np.arange(-20.0, 85.1, 5.0)
VREFS = (1.182, 1.2, 1.218)


def main():
    folder, header, netlist, vdd, _, vref = corner("sweep")
    try:
        model = Model(Bench(folder, header, netlist, vdd, vref).blocks(list(BUILT_AT)))

        # temperature terms against the transistors between the simulated points
        simulator = Simulator(write_deck(folder, header, netlist, "driver"), folder / "driver.log")
        try:
            driver = Driver(simulator)
            for temp in CHECKED_AT:
                worst = max(abs(model.level(code, 8, vref, temp) - driver.level(code, 8, 0.0, temp, vdd))
                            for code in range(CODES))
                show(f"between_{temp:g}c_error_mv", 1e3 * worst)
        finally:
            simulator.close()

        # every trim code, code and temperature
        with open(folder / "sweep.csv", "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(["vref_v", "temp_c", "trim", "code", "level_v"])
            for reference in VREFS:
                for temp in TEMPS:
                    for trim in range(TRIMS):
                        for code in range(CODES):
                            table.writerow([reference, temp, trim, code, f"{model.level(code, trim, reference, temp):.7f}"])

        # the production trim at 27 C and the drift it leaves
        for reference in VREFS:
            label = f"vref{round(reference * 1000)}"
            trim = trim_code(model.level(TRIM_CODE, 8, reference, TRIM_TEMP))
            show(f"trim_code_{label}", trim)
            for temp in (-20.0, 27.0, 85.0):
                error = max((model.level(code, trim, reference, temp) - nominal(code) for code in range(CODES)), key=abs)
                show(f"error_{label}_{temp:g}c_mv".replace("-", "minus"), 1e3 * error)
            worst = max((model.level(code, trim, reference, temp) - nominal(code)
                         for code in range(CODES) for temp in TEMPS), key=abs)
            show(f"error_{label}_worst_mv", 1e3 * worst)

        # drift of every trim code at the 1.5 V code over the range
        for trim in range(TRIMS):
            levels = [model.level(TRIM_CODE, trim, vref, temp) for temp in TEMPS]
            show(f"drift_trim{trim}_mv", 1e3 * (max(levels) - min(levels)))
    except (ModelError, LevelError, SimulationError) as error:
        raise SystemExit(f"Error: {error}")


if __name__ == "__main__":
    sys.exit(main())
