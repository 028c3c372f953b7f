"""An interactive ngspice session for benches that step a circuit with alter and op."""

import re
import subprocess

FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|iteration limit|singular matrix")


class SimulationError(RuntimeError):
    pass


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
