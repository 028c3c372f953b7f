"""Level bench: production trim at the 1.5 V code and 27 C, then every code at 0 and 10 mA at the corner.

One ngspice process holds the whole run, so a mismatch sample stays the same die from
the trim search to the last code. Codes, trims and load are stepped with alter only.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRIM_CODE, TRIM_LEVEL, TRIM_TEMP = 5, 1.5, 27.0
LOADS = (0.0, 0.01)
VALUE = re.compile(r"^v\((out|load)\)\s*=\s*(\S+)\s*$")
WIRING = 2.0
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|iteration limit|singular matrix")


class LevelError(RuntimeError):
    pass


def nominal(code):
    return 1.0 + 0.1 * code


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def parse_level(lines, load):
    """The pin voltage that 'print v(out)' gave, checked against the load node, or LevelError."""
    for line in lines:
        if FAILURE.search(line):
            raise LevelError(f"ngspice: {line.strip()}")
    found = {}
    for match in filter(None, map(VALUE.match, lines)):
        if match[1] in found:
            raise LevelError(f"v({match[1]}) was printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise LevelError(f"v({match[1]}) is not a number: {match[2]}") from None
    if set(found) != {"out", "load"}:
        raise LevelError(f"expected v(out) and v(load): {' | '.join(lines)[-300:]}")
    if not 0 < found["out"] < 5:
        raise LevelError(f"v(out) = {found['out']} is no level")
    drop = found["out"] - found["load"]
    if abs(drop - WIRING * load) > 1e-4:
        raise LevelError(f"the wiring drops {1e3 * drop:.3g} mV, so the load of {1e3 * load:g} mA was not applied")
    return found["out"]


def pick_trim(levels, target):
    """The trim code whose level lies nearest the target; the lower code where two tie."""
    if len(levels) != 16:
        raise LevelError(f"the trim search needs 16 levels, got {len(levels)}")
    return min(range(16), key=lambda trim: (abs(levels[trim] - target), trim))


class Simulator:
    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        cwd=deck.parent)
        self.ask("echo start")

    def ask(self, command):
        self.process.stdin.write(command + "\necho @@done\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == "@@done":
                return lines
            lines.append(line.rstrip("\n"))
        raise LevelError("ngspice ended before answering: " + " | ".join(lines)[-300:])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(60)
        self.log.close()


class Driver:
    def __init__(self, simulator, vdd):
        self.simulator, self.vdd = simulator, vdd

    def set(self, code, trim, load, temp):
        commands = [f"option temp={temp:g}", f"alter iload dc={load:g}"]
        commands += [f"alter vcode{bit} dc={self.vdd * level:g}" for bit, level in enumerate(bits(code, 3))]
        commands += [f"alter vtrim{bit} dc={self.vdd * level:g}" for bit, level in enumerate(bits(trim, 4))]
        for command in commands:
            for line in self.simulator.ask(command):
                if FAILURE.search(line):
                    raise LevelError(f"ngspice: {line.strip()}")

    def level(self, code, trim, load, temp):
        self.set(code, trim, load, temp)
        return parse_level(self.simulator.ask("op\nprint v(out)\nprint v(load)"), load)


def write_deck(folder, header, netlist):
    deck = folder / "level.sp"
    deck.write_text("\n".join([
        "* TerraceRail level and trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/terracerail.spice"',
        f'.include "{ROOT}/benches/fixture.inc"',
        f'.include "{ROOT}/benches/bias.inc"',
        f'.include "{ROOT}/benches/pins.inc"',
        ".param code=5 trim=8",
        "vsupply vdd 0 {vdd}",
        "iload load 0 0",
        "xdut vdd 0 vref ibias code0 code1 code2 trim0 trim1 trim2 trim3 out terracerail",
        ".end", ""]))
    return deck


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(driver, temp):
    first = driver.level(TRIM_CODE, 8, 0.0, TRIM_TEMP)
    show("pretrim_mv", 1e3 * (first - TRIM_LEVEL))

    levels = [driver.level(TRIM_CODE, trim, 0.0, TRIM_TEMP) for trim in range(16)]
    trim = pick_trim(levels, TRIM_LEVEL)
    show("trim_code", trim)
    show("midpoint_mv", 1e3 * ((levels[7] + levels[8]) / 2 - TRIM_LEVEL))
    show("trim_step_pct", 100 * (levels[15] / levels[0]) ** (1 / 15) - 100)

    for code in range(8):
        for load in LOADS:
            level = driver.level(code, trim, load, temp)
            show(f"level_code{code}_{int(load * 1e3)}ma_v", level)
            show("error_mv", 1e3 * abs(level - nominal(code)))

    again = driver.level(TRIM_CODE, 8, 0.0, TRIM_TEMP)
    show("repeat_uv", 1e6 * abs(again - first))
    if abs(again - first) > 1e-6:
        raise LevelError(f"the first operating point came back {1e6 * abs(again - first):.3g} uV away, so the die changed within the run")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"Error: the level bench runs under signoff, which sets SIGNOFF_* ({error})")
    simulator = Simulator(write_deck(folder, header, netlist), folder / "ngspice.log")
    try:
        run(Driver(simulator, vdd), temp)
    except LevelError as error:
        raise SystemExit(f"Error: {error}")
    finally:
        simulator.close()


if __name__ == "__main__":
    sys.exit(main())
