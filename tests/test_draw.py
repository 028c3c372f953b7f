import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "draw"
SPEC = importlib.util.spec_from_file_location("draw", Path(__file__).parent.parent / "xschem" / "draw.py")
draw = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(draw)


def test_group_reason_is_shown_once_above_its_first_device():
    lines = draw.schematic(CASES / "grouped.cir").splitlines()
    group = [index for index, line in enumerate(lines) if "native, both inputs below 1.2 V" in line]
    assert len(group) == 1
    assert lines[group[0] - 1] == "T {pass switches"
    assert lines[group[0] + 1].startswith("C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 0 0 0 {name=M1 ")
    assert sum(line.startswith("T {about 2 kohm}") for line in lines) == 1


def test_devices_of_a_group_have_no_reason_of_their_own():
    _, devices, groups = draw.read_cell(CASES / "grouped.cir")
    assert [(name, reason) for name, _, _, _, reason in devices] == [("R1", "about 2 kohm"), ("M1", ""), ("M2", "")]
    assert groups == {1: ("pass switches", "native, both inputs below 1.2 V", 8)}


@pytest.mark.parametrize("case, message", [("group_without_device", "group label with no device below it"),
                                           ("two_group_labels", "two group labels with no device between them")])
def test_group_label_without_its_devices_fails(case, message):
    with pytest.raises(SystemExit, match=message):
        draw.read_cell(CASES / f"{case}.cir")
