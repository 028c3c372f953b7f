"""Level model against the whole driver at one corner, and the model's output noise."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "trim"), str(ROOT / "benches")]

from blocks import Bench  # noqa: E402
from level import CODES, Model, ModelError, output_noise  # noqa: E402
from session import SimulationError, Simulator, corner, show  # noqa: E402
from trim import Driver, LevelError, write_deck  # noqa: E402

TEMPS = (-20.0, 27.0, 85.0)
# both loads at trim code 8, no load at the ends of the trim range
TRIMS = (0, 8, 15)
LOADS = (0.0, 0.01)


def main():
    folder, header, netlist, vdd, temp, vref = corner("model")
    temps = sorted({*TEMPS, temp})
    try:
        bench = Bench(folder, header, netlist, vdd, vref)
        model = Model(bench.blocks(temps))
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
                        transistors = driver.level(code, trim, load, temp, vdd)
                        predicted = model.level(code, trim, vref, temp, load)
                        show(f"level_code{code}_trim{trim}_{int(load * 1e3)}ma_v", predicted)
                        show("error_mv", 1e3 * abs(predicted - transistors))
        finally:
            simulator.close()

        noise = bench.noise(temp, bench.taps[temp], bench.balance[temp])
        for code in range(CODES):
            frequency, tap, amplifier, divider = noise[code]
            _, total = output_noise(frequency, tap, amplifier, divider, blocks.beta[code])
            show("vn_uvrms", 1e6 * total)
    except (ModelError, LevelError, SimulationError) as error:
        raise SystemExit(f"Error: {error}")


if __name__ == "__main__":
    sys.exit(main())
