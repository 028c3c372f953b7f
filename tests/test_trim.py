import pytest

import math

from trim import TRIM_STEP, LevelError, bits, nominal, parse_level, trim_code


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
