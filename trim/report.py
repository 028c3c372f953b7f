"""Spread before and after the production trim over the mismatch samples of a sign-off run, and the idle pass
current of both rails at each corner and over the samples.

usage: python3 trim/report.py FOLDER [--samples N]

FOLDER holds the trim bench's runs (build/signoff/terracerail/spec/level).
"""

import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import MeasureError, read_figures  # noqa: E402

RUN = re.compile(r"^(?P<corner>\w+?)_vref_(?P<vref>\d+(?:\.\d+)?)_sample_(?P<sample>[1-9]\d*)$")
CORNER_RUN = re.compile(r"^(?P<corner>\w+?)_vref_(?P<vref>\d+(?:\.\d+)?)$")
CODES, LEVEL_CODE, LEVEL = range(8), 5, 1.5
COLUMN_LEVEL = 1.8
MISMATCH_CORNER, REFERENCES = "tt", (1.182, 1.218)
IDLE = ("pass_idle_ua", "col_pass_idle_ua")
SPLIT = ("col_inherited_mv", "col_own_mv")


class ReportError(RuntimeError):
    pass


def read_log(path):
    """Every figure of one run's command.log, a name to a list of values."""
    try:
        return read_figures(path)
    except MeasureError as error:
        raise ReportError(str(error)) from None


def sample(figures, where):
    """Pre-trim error, trim code, post-trim error at the 1.5 V code and worst post-trim error of one part, and the
    column rail's error at 1 mA before and after trim."""
    def one(name):
        if len(figures.get(name, [])) != 1:
            raise ReportError(f"{where}: expected one {name}, found {len(figures.get(name, []))}")
        return figures[name][0]

    levels = {(code, load): one(f"level_code{code}_{load}ma_v") for code in CODES for load in (0, 10)}
    errors = [1e3 * (level - (1.0 + 0.1 * code)) for (code, _), level in levels.items()]
    code = one("trim_code")
    if code != int(code) or not 0 <= code <= 15:
        raise ReportError(f"{where}: trim code {code} is not one of 0 to 15")

    # logs from before the unclamped code was printed lack it
    unclamped = None
    if "trim_code_unclamped" in figures:
        unclamped = one("trim_code_unclamped")
        if unclamped != int(unclamped) or min(15, max(0, unclamped)) != code:
            raise ReportError(f"{where}: unclamped trim code {unclamped:g} does not give trim code {code:g}")
        unclamped = int(unclamped)
    return {"pretrim_mv": one("pretrim_mv"), "trim_code": int(code), "unclamped": unclamped,
            "posttrim_mv": 1e3 * (levels[(LEVEL_CODE, 0)] - LEVEL),
            "worst_mv": max(errors, key=abs),
            "col_pretrim_mv": one("col_pretrim_mv"), "col_posttrim_mv": 1e3 * (one("col_level_1ma_v") - COLUMN_LEVEL),
            **split(figures, where, one), **idle(figures, where)}


def split(figures, where, one):
    """The column rail's error after trim at 1 mA, as the trimmed string hands it over and as its own loop adds to it."""
    found = {name: one(name) for name in SPLIT}
    total = 1e3 * (one("col_level_1ma_v") - COLUMN_LEVEL)
    # the level is printed to six digits, 10 uV at 1.8 V
    if abs(sum(found.values()) - total) > 0.02:
        raise ReportError(f"{where}: the column error's parts add to {sum(found.values()):.4f} mV, not {total:.4f} mV")
    return found


def idle(figures, where):
    """The idle pass current of both rails at no load, in microamperes."""
    found = {}
    for name in IDLE:
        values = figures.get(name, [])
        if len(values) != 1:
            raise ReportError(f"{where}: expected one {name}, found {len(values)}")
        if not values[0] > 0:
            raise ReportError(f"{where}: {name} = {values[0]:g} is no idle current")
        found[name] = values[0]
    return found


def clamped(part):
    """Whether the part's trim code was held at 0 or 15, or may have been when its log lacks the unclamped code."""
    if part["unclamped"] is None:
        return part["trim_code"] in (0, 15)
    return not 0 <= part["unclamped"] <= 15


def collect(folder, count):
    """Samples by (corner, vref), each a list of count parts in sample order."""
    groups = {}
    for run in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        if not run.is_dir() or CORNER_RUN.match(run.name):
            continue
        match = RUN.match(run.name)
        if not match:
            if (run / "command.log").exists() or "sample" in run.name or "vref" in run.name:
                raise ReportError(f"{run}: a run of the trim bench that is not named CORNER_vref_V_sample_N")
            continue
        key, number = (match["corner"], float(match["vref"])), int(match["sample"])
        if number in groups.get(key, {}):
            raise ReportError(f"{run.name}: sample {number} at {key[0]}, vref {key[1]} comes twice")
        part = sample(read_log(run / "command.log"), run.name)
        groups.setdefault(key, {})[number] = {**part, "corner": key[0], "vref": key[1], "sample": number}
    if not groups:
        raise ReportError(f"{folder}: no mismatch runs of the trim bench")
    expected = {(MISMATCH_CORNER, vref) for vref in REFERENCES}
    if set(groups) != expected:
        found = ", ".join(f"{corner} at {vref:g} V" for corner, vref in sorted(groups))
        raise ReportError(f"{folder}: expected mismatch runs at {MISMATCH_CORNER}, vref 1.182 and 1.218 V, found {found}")
    for (corner, vref), parts in groups.items():
        if sorted(parts) != list(range(1, count + 1)):
            raise ReportError(f"{corner} at vref {vref}: samples {sorted(parts)} are not 1 to {count}")
    return {key: [parts[number] for number in sorted(parts)] for key, parts in groups.items()}


def corners(folder):
    """The idle pass currents of the corner runs beside the samples, by (corner, vref)."""
    found = {}
    for run in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = CORNER_RUN.match(run.name)
        if run.is_dir() and match:
            found[(match["corner"], float(match["vref"]))] = idle(read_log(run / "command.log"), run.name)
    if not found:
        raise ReportError(f"{folder}: no corner runs of the trim bench")
    return found


def idle_report(groups, corner_runs):
    """Tables of the idle pass current at each corner and over the mismatch samples."""
    lines = ["Idle pass current at no load, the pixel rail's the least over its eight codes (uA):", "",
             "| corner | vref (V) | pixel rail | column rail |", "|---|---|---|---|"]
    for (corner, vref), found in sorted(corner_runs.items()):
        lines.append(f"| {corner} | {vref:.3f} | {found['pass_idle_ua']:.1f} | {found['col_pass_idle_ua']:.1f} |")
    lines += ["", "| corner | vref (V) | samples | pixel rail, mean +- 3 sigma | pixel rail, least "
              "| column rail, mean +- 3 sigma | column rail, least |", "|---|---|---|---|---|---|---|"]
    for (corner, vref), parts in sorted(groups.items()):
        cells = []
        for name in IDLE:
            values = [part[name] for part in parts]
            mean, band = spread(values)
            cells += [f"{mean:.1f} +- {band:.1f}", f"{min(values):.1f}"]
        lines.append(f"| {corner} | {vref:.3f} | {len(parts)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def spread(values):
    """Mean and 3 sigma, with the sample standard deviation."""
    if len(values) < 2:
        raise ReportError("a spread needs two samples at least")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, 3 * sigma


def report(groups):
    lines = ["| corner | vref (V) | samples | before trim, mean +- 3 sigma (mV) | after trim at 1.5 V, mean +- 3 sigma (mV) "
             "| after trim, worst over codes and loads (mV) | column before trim, mean +- 3 sigma (mV) "
             "| column after trim at 1 mA, mean +- 3 sigma (mV) | trim codes |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, vref), parts in sorted(groups.items()):
        before, after = spread([part["pretrim_mv"] for part in parts]), spread([part["posttrim_mv"] for part in parts])
        column_before = spread([part["col_pretrim_mv"] for part in parts])
        column_after = spread([part["col_posttrim_mv"] for part in parts])
        worst = max((part["worst_mv"] for part in parts), key=abs)
        codes = Counter(part["trim_code"] for part in parts)
        histogram = ", ".join(f"{code}: {codes[code]}" for code in sorted(codes))
        lines.append(f"| {corner} | {vref:.3f} | {len(parts)} | {before[0]:+.2f} +- {before[1]:.2f} "
                     f"| {after[0]:+.2f} +- {after[1]:.2f} | {worst:+.2f} | {column_before[0]:+.2f} +- {column_before[1]:.2f} "
                     f"| {column_after[0]:+.2f} +- {column_after[1]:.2f} | {histogram} |")

    # the column rail's share of its spread
    lines += ["", "Column rail after trim at 1 mA, its error split into the trimmed string's tap 17 times 27/17 and what "
              "its own amplifier and divider add (mV):", "",
              "| corner | vref (V) | total, mean +- 3 sigma | from the string, mean +- 3 sigma "
              "| own loop, mean +- 3 sigma |", "|---|---|---|---|---|"]
    for (corner, vref), parts in sorted(groups.items()):
        cells = [spread([part[name] for part in parts]) for name in ("col_posttrim_mv", *SPLIT)]
        lines.append(f"| {corner} | {vref:.3f} | " + " | ".join(f"{mean:+.2f} +- {band:.2f}" for mean, band in cells) + " |")

    # parts at the end of the trim range
    held = [part for _, parts in sorted(groups.items()) for part in parts if clamped(part)]
    if not held:
        lines += ["", "No trim code was clamped at 0 or 15."]
        return "\n".join(lines)
    lines += ["", "Trim codes clamped at 0 or 15 (a log without the unclamped code lists every part at 0 or 15):", "",
              "| corner | vref (V) | sample | trim code | unclamped code | before trim (mV) |", "|---|---|---|---|---|---|"]
    for part in held:
        unclamped = "not in the log" if part["unclamped"] is None else f"{part['unclamped']}"
        lines.append(f"| {part['corner']} | {part['vref']:.3f} | {part['sample']} | {part['trim_code']} | {unclamped} "
                     f"| {part['pretrim_mv']:+.2f} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=40)
    arguments = parser.parse_args(argv)
    try:
        groups = collect(arguments.folder, arguments.samples)
        print(report(groups))
        print()
        print(idle_report(groups, corners(arguments.folder)))
    except ReportError as error:
        raise SystemExit(f"Error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
