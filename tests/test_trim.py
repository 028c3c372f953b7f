import pytest

import math

import trim
from trim import COLUMN_GAIN, TRIM_STEP, LevelError, bits, nominal, parse_column, parse_level, parse_node, trim_code


def test_parse_level_reads_the_pin():
    lines = ["ngspice 5 -> print v(out)", "v(out) = 1.500123e+00", "ngspice 6 -> print v(load)", "v(load) = 1.480123e+00"]
    assert parse_level(lines, 0.01) == pytest.approx(1.500123)
    assert parse_level(["v(load) = 1.0", "v(out) = 1.0"], 0.0) == pytest.approx(1.0)


def test_parse_level_catches_a_load_that_was_not_applied():
    with pytest.raises(LevelError):
        parse_level(["v(out) = 1.5", "v(load) = 1.5"], 0.01)
    with pytest.raises(LevelError):
        parse_level(["v(out) = 1.5", "v(load) = 1.48"], 0.0)


@pytest.mark.parametrize("lines", [
    [],
    ["v(out) = 1.5"],
    ["v(out) = 1.5", "v(out) = 1.6", "v(load) = 1.5"],
    ["v(out) = one", "v(load) = 1.5"],
    ["v(out) = 7.2e+01", "v(load) = 7.2e+01"],
    ["Error: no such vector v(out)"],
    ["doAnalyses: iteration limit reached", "op simulation(s) aborted", "v(out) = 1.5", "v(load) = 1.5"],
])
def test_parse_level_refuses_garbled_answers(lines):
    with pytest.raises(LevelError):
        parse_level(lines, 0.0)


def test_bits_are_least_significant_first():
    assert bits(5, 3) == [1, 0, 1]
    assert bits(8, 4) == [0, 0, 0, 1]
    assert bits(6, 3) != bits(3, 3)


def test_nominal_levels():
    assert nominal(0) == pytest.approx(1.0)
    assert nominal(7) == pytest.approx(1.7)


def at_code(code, level_at_centre):
    return level_at_centre * (1 + TRIM_STEP) ** (code - 8)


def test_trim_code_of_a_part_on_target():
    # the nominal part lies midway between codes 7 and 8; ties go up
    assert trim_code(1.5 * (1 + TRIM_STEP) ** 0.4) == 8
    assert trim_code(1.5 * (1 + TRIM_STEP) ** 0.6) == 7
    assert trim_code(1.5) == 8


def test_trim_code_follows_the_sign_of_the_error():
    # a part 1.2% low needs about 3.6 steps up, one 1.2% high as many down
    assert trim_code(1.5 * (1 - 0.012)) == 12
    assert trim_code(1.5 * (1 + 0.012)) == 4


def test_trim_code_leaves_at_most_half_a_step():
    for error in (-0.02, -0.011, -0.004, 0.0, 0.003, 0.009, 0.019):
        measured = 1.5 * (1 + error)
        code = trim_code(measured)
        assert abs(math.log(at_code(code, measured) / 1.5)) <= math.log(1 + TRIM_STEP) / 2 + 1e-12


def test_trim_code_clamps_at_both_ends():
    assert trim_code(1.5 * 0.96) == 15
    assert trim_code(1.5 * 1.04) == 0


@pytest.mark.parametrize("measured", [float("nan"), float("inf"), 0.0, -1.5, 7.2, "1.5", None])
def test_trim_code_refuses_a_garbled_measurement(measured):
    with pytest.raises(LevelError):
        trim_code(measured)


def test_show_refuses_a_figure_that_is_not_a_number(capsys):
    from session import SimulationError, show
    show("error_mv", 2.5)
    assert capsys.readouterr().out == "error_mv = 2.5\n"
    with pytest.raises(SimulationError):
        show("error_mv", float("nan"))


def test_a_bench_outside_signoff_stops(monkeypatch):
    from session import corner
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF"):
        monkeypatch.setenv(name, "/tmp" if name == "SIGNOFF_DIR" else "3.3")
    assert corner("trim").vref == 3.3
    monkeypatch.setenv("SIGNOFF_VREF", "one")
    with pytest.raises(SystemExit):
        corner("trim")
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(SystemExit):
        corner("trim")


# column rail

def test_parse_column_reads_the_column_pin():
    lines = ["ngspice 7 -> print v(col)", "v(col) = 1.802500e+00", "ngspice 8 -> print v(colload)", "v(colload) = 1.782500e+00"]
    assert parse_column(lines, 0.02) == pytest.approx(1.8025)
    assert parse_column(["v(colload) = 1.7990", "v(col) = 1.8000"], 0.001) == pytest.approx(1.8)


def test_each_parse_keeps_to_its_own_pin():
    lines = ["v(out) = 1.5", "v(load) = 1.48", "v(col) = 1.8", "v(colload) = 1.799"]
    assert parse_level(lines, 0.01) == pytest.approx(1.5)
    assert parse_column(lines, 0.001) == pytest.approx(1.8)
    with pytest.raises(LevelError):
        parse_column(["v(out) = 1.8", "v(load) = 1.799"], 0.001)


@pytest.mark.parametrize("lines, load", [
    (["v(col) = 1.8", "v(colload) = 1.8"], 0.02),
    (["v(col) = 1.8", "v(colload) = 1.799"], 0.02),
    (["v(col) = 1.8", "v(colload) = 1.78"], 0.001),
    (["v(col) = 1.8", "v(colload) = 1.82"], 0.02),
])
def test_parse_column_catches_a_load_that_was_not_applied(lines, load):
    with pytest.raises(LevelError, match="not applied"):
        parse_column(lines, load)


@pytest.mark.parametrize("lines", [
    [],
    ["v(col) = 1.8"],
    ["v(col) = 1.8", "v(col) = 1.8", "v(colload) = 1.799"],
    ["v(col) = x", "v(colload) = 1.799"],
    ["v(col) = -1.8", "v(colload) = -1.801"],
    ["Error: no such vector v(colload)"],
    ["Warning: singular matrix", "v(col) = 1.8", "v(colload) = 1.799"],
])
def test_parse_column_refuses_garbled_answers(lines):
    with pytest.raises(LevelError):
        parse_column(lines, 0.001)


def test_parse_node_reads_an_inner_node():
    lines = ["ngspice 9 -> print v(xdut.xopen.refc)", "v(xdut.xopen.refc) = 1.133500e+00"]
    assert parse_node(lines, "xdut.xopen.refc") == pytest.approx(1.1335)


@pytest.mark.parametrize("lines", [
    [],
    ["v(xdut.xopen.tap17) = 1.1335"],
    ["v(xdut.xopen.refc) = 1.1335", "v(xdut.xopen.refc) = 1.1335"],
    ["v(xdut.xopen.refc) = nan"],
    ["v(xdut.xopen.refc) = one"],
    ["v(xdut.xopen.refc) = -1.1335"],
    ["Error: no such vector xdut.xopen.refc"],
])
def test_parse_node_refuses_garbled_answers(lines):
    with pytest.raises(LevelError):
        parse_node(lines, "xdut.xopen.refc")


class Die:
    """A die on target whose column rail sits offset from 1.8 V and moves by slope V/A with its load; inherited of
    the offset comes with the column amplifier's reference, and the rest from the column rail's own loop."""

    def __init__(self, offset, slope, idle=lambda code: 40e-6, inherited=0.0):
        self.offset, self.slope, self.columns, self.idle, self.code = offset, slope, [], idle, None
        self.inherited, self.references = inherited, []

    def column_reference(self):
        trim_code, load, temp, vdd = self.columns[-1]
        self.references.append(load)
        return (1.8 + self.inherited) / COLUMN_GAIN

    def level(self, code, trim_code, load, temp, vdd):
        self.code = code
        return (1.0 + 0.1 * code) * (1 + TRIM_STEP) ** (trim_code - 8)

    def pass_current(self, rail):
        # the column rail's pass devices carry 1 uA more for each mA of its load
        return self.idle(self.code) if rail == "out" else 20e-6 + 1e-3 * self.columns[-1][1]

    def column(self, code, trim_code, load, temp, vdd):
        self.columns.append((trim_code, load, temp, vdd))
        return (1.8 + self.offset + self.slope * load) * (1 + TRIM_STEP) ** (trim_code - 8) * (1 + 0.001 * (temp - 27))


def run_figures(die, capsys, vdd=3.465, temp=85.0):
    trim.run(die, vdd, temp)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


@pytest.mark.parametrize("offset, slope, worst", [(0.001, -0.25, 4.0), (-0.004, 0.2, 3.8)])
def test_column_error_is_the_worse_of_its_two_loads(capsys, offset, slope, worst):
    found = run_figures(Die(offset, slope), capsys, vdd=3.3, temp=27.0)
    assert found["col_level_1ma_v"] == pytest.approx([1.8 + offset + slope * 0.001])
    assert found["col_level_20ma_v"] == pytest.approx([1.8 + offset + slope * 0.02])
    assert found["col_error_mv"] == pytest.approx([worst])


def test_column_before_trim_is_read_at_the_test_floor_and_after_at_the_corner(capsys):
    die = Die(0.002, 0.0)
    found = run_figures(die, capsys)
    assert die.columns == [(8, 0.001, 27.0, 3.3), (8, 0.001, 85.0, 3.465), (8, 0.02, 85.0, 3.465), (8, 0.0, 85.0, 3.465)]
    assert found["col_pretrim_mv"] == pytest.approx([2.0])
    # 58 C above the test floor moves this die's column by 0.1% a degree
    assert found["col_error_mv"] == pytest.approx([1e3 * (1.802 * 1.058 - 1.8)])


@pytest.mark.parametrize("offset, inherited", [(0.003, 0.002), (0.003, -0.002), (-0.001, 0.004)])
def test_column_error_splits_into_inherited_and_own(capsys, offset, inherited):
    die = Die(offset, 0.0, inherited=inherited)
    found = run_figures(die, capsys, vdd=3.3, temp=27.0)
    assert die.references == [0.001]
    assert found["col_inherited_mv"] == pytest.approx([1e3 * inherited])
    assert found["col_own_mv"] == pytest.approx([1e3 * (offset - inherited)])


@pytest.mark.parametrize("idle, least", [(lambda code: 30e-6 + 5e-6 * code, 30.0), (lambda code: 65e-6 - 5e-6 * code, 30.0),
                                         (lambda code: 40e-6 + 4e-6 * abs(code - 3), 40.0)])
def test_pixel_idle_pass_current_is_the_least_over_the_codes(capsys, idle, least):
    found = run_figures(Die(0.0, 0.0, idle), capsys)
    assert found["pass_idle_ua"] == pytest.approx([least])


def test_column_idle_pass_current_is_read_at_no_load(capsys):
    found = run_figures(Die(0.0, 0.0), capsys)
    assert found["col_pass_idle_ua"] == pytest.approx([20.0])


class Session:
    """An ngspice session that answers each print of a pass current from a table."""

    def __init__(self, currents):
        self.currents, self.asked = currents, []

    def ask(self, command):
        self.asked.append(command)
        lines = []
        for line in command.splitlines():
            name = line.removeprefix("print ")
            lines += [f"ngspice 7 -> {line}", f"{name} = {self.currents[name]}"] if name in self.currents else []
        return lines


def test_driver_sums_the_pass_currents_of_the_rail_asked():
    names = {"out": ["@m.a.x0.m[id]", "@m.a.x1.m[id]"], "col": ["@m.b.x1.m[id]"]}
    session = Session({"@m.a.x0.m[id]": "2.5e-07", "@m.a.x1.m[id]": "1.25e-07", "@m.b.x1.m[id]": "3e-06"})
    driver = trim.Driver(session, names)
    assert driver.pass_current("out") == pytest.approx(3.75e-7)
    assert driver.pass_current("col") == pytest.approx(3e-6)


def test_driver_without_the_rails_pass_devices_fails():
    with pytest.raises(LevelError):
        trim.Driver(Session({}), {"out": ["@m.a.x0.m[id]"]}).pass_current("col")
    with pytest.raises(LevelError):
        trim.Driver(Session({}), {"out": ["@m.a.x0.m[id]"]}).pass_current("out")


def test_find_passes_reads_both_arrays(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* two arrays
.subckt ssf_array vdd vss vg out xd xg ibp ibn
X0 vdd xg out vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5
X1 out xg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5
.ends
.subckt col_slice vdd vg out xg
XMp out xg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5
.ends col_slice
.subckt col_array vdd vss vg out xd xg ibp ibn
X1 vdd vg out xg col_slice
.ends
""")
    assert trim.find_passes(netlist) == {
        "out": ["@m.xdut.xopen.xarray.x0.msky130_fd_pr__pfet_g5v0d10v5[id]",
                "@m.xdut.xopen.xarray.x1.msky130_fd_pr__pfet_g5v0d10v5[id]"],
        "col": ["@m.xdut.xopen.xcolarray.x1.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]"]}


def test_find_passes_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(LevelError):
        trim.find_passes(tmp_path / "none.spice")
