"""Types out an xschem schematic from a cell file of xschem/cells.

A cell file lists ports and kit devices in SPICE order, with the reason for
each size after a semicolon. A group label may carry the reason instead, for
devices that share one, and the schematic shows it once above the first device
of the group. Every device pin gets a net label, so the schematic netlists
exactly as the cell file reads. A line that names another cell of the same
folder places that cell's symbol, which is typed out too.
"""

import re
import sys
from pathlib import Path

SYMBOLS = {
    "nfet_g5v0d10v5": ("nfet_g5v0d10v5", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "nfet_05v0_nvt": ("nfet_05v0_nvt", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]),
    "pfet_g5v0d10v5": ("pfet_g5v0d10v5", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]),
    "res_high_po": ("res_high_po", [("P", 0, -30), ("M", 0, 30), ("B", -20, 0)]),
    "cap_mim_m3_1": ("cap_mim_m3_1", [("c0", 0, -30), ("c1", 0, 30)]),
}
PORT_SYMBOLS = {".ipin": "ipin", ".opin": "opin", ".iopin": "iopin"}
COLUMNS, PITCH_X, PITCH_Y = 6, 420, 260


def read_cell(path):
    folder = Path(path).parent
    ports, devices, groups = [], [], {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line, _, reason = raw.partition(";")
        words = line.split()
        if words and words[0].startswith("*") and reason.strip():
            if len(devices) in groups:
                raise SystemExit(f"{path}:{number}: two group labels with no device between them")
            groups[len(devices)] = (line.lstrip(" *").strip(), reason.strip(), number)
            continue
        if not words or words[0].startswith("*"):
            continue
        if words[0] in PORT_SYMBOLS:
            ports += [(PORT_SYMBOLS[words[0]], name) for name in words[1:]]
            continue
        model = next((word for word in words if word in SYMBOLS), None)
        if model is None and (folder / f"{words[-1]}.cir").is_file():
            child = [name for _, name in read_cell(folder / f"{words[-1]}.cir")[0]]
            if len(words) - 2 != len(child):
                raise SystemExit(f"{path}:{number}: {words[-1]} takes {len(child)} nets")
            devices.append((words[0], words[-1], words[1:-1], child, reason.strip()))
            continue
        if model is None:
            raise SystemExit(f"{path}:{number}: no kit device in '{raw.strip()}'")
        at = words.index(model)
        nets, values = words[1:at], dict(word.split("=", 1) for word in words[at + 1:])
        if len(nets) != len(SYMBOLS[model][1]):
            raise SystemExit(f"{path}:{number}: {model} takes {len(SYMBOLS[model][1])} nets")
        devices.append((words[0], model, nets, values, reason.strip()))
    if len(devices) in groups:
        raise SystemExit(f"{path}:{groups[len(devices)][2]}: group label with no device below it")
    return ports, devices, groups


def schematic(path):
    ports, devices, groups = read_cell(path)
    out = ["v {xschem version=3.4.5 file_version=1.2}",
           "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{typed out by xschem/draw.py from xschem/cells/{Path(path).name}}} 0 -200 0 0 0.3 0.3 {{}}"]
    for index, (kind, name) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} {index * 120} -120 0 0 {{name=p{index + 1} lab={name}}}")
    labels = 0
    for index, (name, model, nets, values, reason) in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        if index in groups:
            label, reason_of_group, _ = groups[index]
            out.append(f"T {{{label}\n{reason_of_group}}} {x - 40} {y - 110} 0 0 0.25 0.25 {{}}")
        if model not in SYMBOLS:
            out.append(f"C {{{model}.sym}} {x} {y} 0 0 {{name={name}}}")
            for pin, net in enumerate(nets):
                labels += 1
                out.append(f"C {{lab_pin.sym}} {x - 60} {y - 40 + 20 * pin} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}")
            continue
        symbol, pins = SYMBOLS[model]
        values = {"model": model, **values} if model != "cap_mim_m3_1" else values
        if model.endswith(("fet_g5v0d10v5", "05v0_nvt")) or model == "cap_mim_m3_1":
            values.setdefault("spiceprefix", "X")
        attributes = " ".join([f"name={name}", *(f"{key}={value}" for key, value in values.items())])
        out.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for (pin, dx, dy), net in zip(pins, nets):
            labels += 1
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} sig_type=std_logic lab={net}}}")
        if reason:
            out.append(f"T {{{reason}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol(path):
    """A box with one pin a port, pins top to bottom in port order, for a cell placed by another."""
    ports = read_cell(path)[0]
    height = 20 * len(ports) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "G {}", "V {}", "S {}", "E {}",
           f"B 4 -40 -60 40 {height - 60} {{}}",
           "T {@symname} -35 -80 0 0 0.2 0.2 {}", "T {@name} 45 -80 0 0 0.2 0.2 {}"]
    directions = {"ipin": "in", "opin": "out", "iopin": "inout"}
    for pin, (kind, name) in enumerate(ports):
        y = -40 + 20 * pin
        out.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={name} dir={directions[kind]}}}")
        out.append(f"L 4 -60 {y} -40 {y} {{}}")
        out.append(f"T {{{name}}} -35 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    for source in sys.argv[1:]:
        target = Path(source).parent.parent / (Path(source).stem + ".sch")
        target.write_text(schematic(source))
        for child in {model for _, model, *_ in read_cell(source)[1] if model not in SYMBOLS}:
            (target.parent / f"{child}.sym").write_text(symbol(Path(source).parent / f"{child}.cir"))
