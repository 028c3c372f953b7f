"""The corner of a command bench's run, and an interactive ngspice session that steps a circuit with alter and op."""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|iteration limit|singular matrix")


class SimulationError(RuntimeError):
    pass


class Corner(NamedTuple):
    folder: Path
    header: str
    netlist: str
    vdd: float
    temp: float
    vref: float


def corner(bench):
    """The run's folder, netlists and corner, as signoff sets them for a command bench."""
    try:
        return Corner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ["SIGNOFF_VREF"]))
    except (KeyError, ValueError) as error:
        raise SystemExit(f"Error: the {bench} bench runs under signoff, which sets SIGNOFF_* ({error})")


def show(name, value):
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def check(lines):
    for line in lines:
        if FAILURE.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
    return lines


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
        raise SimulationError("ngspice ended before answering: " + " | ".join(lines)[-300:])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(60)
        self.log.close()
