import math

import numpy as np
import pytest

from blocks import OUT_GRID, check_noise_plots, crossing, deck, linear_at, noise_commands, points, read_table, run
from level import Blocks, Model, ModelError, fit_in_temperature, nominal, output_noise

STEP = 0.00335


def blocks(temp, offset=0.0, gain=1e4, vgs=0.6, regulation=0.05, beta=2 / 3):
    # a tap of 1.0 V at code 5 and trim 8 from a 1.2 V reference, so 1.5 V at the output
    trim_gain = 0.95 * (1 + STEP) ** (np.arange(16) - 8)
    ratio = (2 / 3) * np.array([nominal(code) for code in range(8)]) / 1.2 / 0.95
    return Blocks(temp=temp, gain=trim_gain, ratio=ratio, beta=np.full(8, beta), offset=np.full(8, offset),
                  a=np.full(8, gain), vg0=np.array([nominal(code) + vgs for code in range(8)]), out_grid=OUT_GRID,
                  vgs={0.0: np.full_like(OUT_GRID, vgs), 0.01: np.full_like(OUT_GRID, vgs + regulation)})


def test_level_is_reference_times_ratio_and_trim_over_beta():
    model = Model([blocks(27.0)])
    assert model.level(5, 8, 1.2, 27.0) == pytest.approx(1.5, abs=1e-6)
    assert model.level(0, 8, 1.2, 27.0) == pytest.approx(1.0, abs=1e-6)
    assert model.level(5, 9, 1.2, 27.0) == pytest.approx(1.5 * (1 + STEP), abs=1e-6)
    assert model.level(5, 8, 1.182, 27.0) == pytest.approx(1.5 * 1.182 / 1.2, abs=5e-6)


def test_offset_and_divider_move_the_level_the_right_way():
    # an inverting input that must sit 1 mV above the tap lifts the output by 1.5 mV
    assert Model([blocks(27.0, offset=1e-3)]).level(5, 8, 1.2, 27.0) == pytest.approx(1.5015, abs=1e-6)
    assert Model([blocks(27.0, offset=-1e-3)]).level(5, 8, 1.2, 27.0) == pytest.approx(1.4985, abs=1e-6)
    assert Model([blocks(27.0, beta=0.6)]).level(5, 8, 1.2, 27.0) == pytest.approx(1.0 / 0.6, abs=5e-5)


def test_load_regulation_is_the_gate_step_over_the_gain():
    model = Model([blocks(27.0, gain=1e3, regulation=0.05)])
    drop = model.level(5, 8, 1.2, 27.0) - model.level(5, 8, 1.2, 27.0, 0.01)
    assert drop == pytest.approx(0.05 / 1e3 * 1.5, rel=2e-3)


def test_temperature_terms_are_exact_at_the_simulated_points_and_quadratic_between():
    points_ = [blocks(-20.0, offset=1e-3), blocks(27.0), blocks(85.0, offset=1e-3)]
    model = Model(list(reversed(points_)))
    assert model.level(5, 8, 1.2, -20.0) == pytest.approx(1.5015, abs=1e-6)
    assert model.level(5, 8, 1.2, 27.0) == pytest.approx(1.5, abs=1e-6)
    assert model.level(5, 8, 1.2, 85.0) == pytest.approx(1.5015, abs=1e-6)
    assert 1.5 < model.level(5, 8, 1.2, 60.0) < 1.5015
    with pytest.raises(ModelError):
        model.level(5, 8, 1.2, 100.0)
    with pytest.raises(ModelError):
        fit_in_temperature([blocks(27.0), blocks(27.0)], 27.0)


def test_incomplete_blocks_are_refused():
    broken = blocks(27.0)
    broken.offset = np.full(7, 0.0)
    with pytest.raises(ModelError):
        Model([broken])
    broken = blocks(27.0)
    broken.a[3] = math.nan
    with pytest.raises(ModelError):
        Model([broken])
    with pytest.raises(ModelError):
        Model([blocks(27.0)]).level(8, 8, 1.2, 27.0)
    with pytest.raises(ModelError):
        Model([blocks(27.0)]).level(5, 8, 1.2, 27.0, 0.005)


def test_output_noise_sums_the_blocks_in_power_over_beta():
    frequency = np.array([10.0, 1e6])
    density, total = output_noise(frequency, [3e-9, 3e-9], [4e-9, 4e-9], [0.0, 0.0], 0.5)
    assert density == pytest.approx([10e-9, 10e-9])
    assert total == pytest.approx(10e-9 * math.sqrt(1e6 - 10))
    with pytest.raises(ModelError):
        output_noise(frequency, [3e-9, -3e-9], [0, 0], [0, 0], 0.5)
    with pytest.raises(ModelError):
        output_noise(frequency, [3e-9], [0, 0], [0, 0], 0.5)
    with pytest.raises(ModelError):
        output_noise(frequency[::-1], [3e-9, 3e-9], [0, 0], [0, 0], 0.5)


def test_crossing_in_both_directions():
    x = np.array([0.0, 1.0, 2.0])
    assert crossing(x, [1.0, 2.0, 4.0], 3.0) == pytest.approx(1.5)
    assert crossing(x, [4.0, 2.0, 1.0], 3.0) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        crossing(x, [1.0, 3.0, 2.0], 2.5)
    with pytest.raises(ModelError):
        crossing(x, [1.0, 2.0, 4.0], 5.0)


def test_linear_at_gives_value_and_slope():
    x = np.linspace(1.0, 3.0, 21)
    value, slope = linear_at(x, 2e-5 - 1e-5 * (x - 2.0), 2.0, 0.3)
    assert value == pytest.approx(2e-5) and slope == pytest.approx(-1e-5)
    with pytest.raises(ModelError):
        linear_at(x, x, 2.0, 0.05)


def test_points_are_read_by_key():
    lines = ["@ ref 27 3 8", "v(tap) = 8.5e-01", "v(top) = 1.1e+00", "@ ref 27 4 8", "v(tap) = 9.0e-01"]
    found = points(lines)
    assert found[("ref", "27", "3", "8")] == {"v(tap)": 0.85, "v(top)": 1.1}
    assert found[("ref", "27", "4", "8")] == {"v(tap)": 0.9}
    with pytest.raises(ModelError):
        points(lines + ["@ ref 27 3 8"])
    with pytest.raises(ModelError):
        points(["@ ref 27 3 8", "v(tap) = nine"])
    with pytest.raises(ModelError, match="twice"):
        points(lines + ["v(tap) = 9.1e-01"])


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    good = tmp_path / "good"
    good.write_text(" 1.0 2.0\n 2.0 3.0\n")
    assert read_table(good)[:, 1] == pytest.approx([2.0, 3.0])
    for name, text in (("short", " 1.0 2.0\n"), ("wide", " 1 2 3\n 2 3 4\n"), ("nan", " 1 2\n 2 nan\n"),
                       ("text", " 1 2\n 2 x\n"), ("empty", "")):
        (tmp_path / name).write_text(text)
        with pytest.raises(ModelError):
            read_table(tmp_path / name)
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent")


# noise plots

PLOTS = ["@plot tap_0 integrated noise2 Integrated Noise", "@plot tap_0 spectrum noise1 Noise Spectral Density Curves",
         "@plot divider_0 integrated noise4 Integrated Noise", "@plot divider_0 spectrum noise3 Noise Spectral Density Curves"]


def test_noise_plots_are_held_to_their_numbers():
    check_noise_plots(PLOTS, ["tap_0", "divider_0"])
    with pytest.raises(ModelError, match="divider_0"):
        check_noise_plots(PLOTS, ["divider_0", "tap_0"])
    with pytest.raises(ModelError, match="tap_1"):
        check_noise_plots(PLOTS, ["tap_0", "divider_0", "tap_1"])
    with pytest.raises(ModelError, match="spectrum"):
        check_noise_plots([line.replace("noise3", "noise4") for line in PLOTS], ["tap_0", "divider_0"])
    with pytest.raises(ModelError, match="spectrum"):
        check_noise_plots([line.replace("Spectral Density", "Operating Point") for line in PLOTS], ["tap_0", "divider_0"])
    with pytest.raises(ModelError, match="twice"):
        check_noise_plots(PLOTS + PLOTS[:1], ["tap_0", "divider_0"])
    with pytest.raises(ModelError):
        check_noise_plots([], ["tap_0"])


def noise_deck(folder, extra=()):
    # two dividers of 1 kohm and 4 kohm halves: 2 and 4 nV/rtHz thermal noise at the tap
    (folder / "empty.inc").write_text("")
    lines = ["v1 a 0 1 ac 1", "r1 a b 1k", "r2 b 0 1k", "v2 c 0 1 ac 1", "r3 c d 4k", "r4 d 0 4k"]
    control = [*extra, "option temp=27"]
    control += noise_commands(1, "b", "v(b)", "v1", "lin 3 1k 2k", "onoise_spectrum", "noise_b")
    control += noise_commands(2, "d", "v(d)", "v2", "lin 3 1k 2k", "onoise_spectrum", "noise_d")
    return deck(folder, "noise", folder / "empty.inc", folder / "empty.inc", lines, control)


def test_noise_plots_as_ngspice_names_them(tmp_path):
    check_noise_plots(run(noise_deck(tmp_path)), ["b", "d"])
    four_k_t = 4 * 1.380649e-23 * 300.15
    assert read_table(tmp_path / "noise_b")[:, 1] == pytest.approx(math.sqrt(four_k_t * 500), rel=1e-3)
    assert read_table(tmp_path / "noise_d")[:, 1] == pytest.approx(math.sqrt(four_k_t * 2000), rel=1e-3)


def test_an_earlier_noise_analysis_shifts_the_numbers_and_fails(tmp_path):
    # noise1 is then another analysis's spectrum, and only the integral's name tells
    with pytest.raises(ModelError, match="integrated plot is noise4 "):
        check_noise_plots(run(noise_deck(tmp_path, ["noise v(d) v2 lin 3 1k 2k"])), ["b", "d"])


# comparisons of the model bench

class Reference:
    """An ngspice session that answers the reference's read-back with answer."""

    def __init__(self, answer):
        self.answer, self.asked = answer, []

    def ask(self, command):
        self.asked.append(command)
        return ["ngspice 3 -> op", *self.answer]


def test_the_reference_is_moved_and_read_back():
    from bench import set_reference
    simulator = Reference(["v(vref_source) = 1.182000e+00"])
    set_reference(simulator, 1.182)
    assert simulator.asked[0].splitlines()[0] == "alter vreference dc=1.182"


@pytest.mark.parametrize("answer", [["v(vref_source) = 1.200000e+00"], [], ["v(vref_source) = one"],
                                    ["v(vref_source) = 1.182", "v(vref_source) = 1.182"],
                                    ["Error: no such vector v(vref_source)"]])
def test_a_reference_that_did_not_move_fails(answer):
    from bench import set_reference
    from session import SimulationError
    with pytest.raises(SimulationError):
        set_reference(Reference(answer), 1.182)


class Transistors:
    def __init__(self, level):
        self.level_, self.asked = level, []

    def level(self, code, trim, load, temp, vdd):
        self.asked.append((code, trim, load, temp, vdd))
        return self.level_


class Predicted:
    def __init__(self, level):
        self.level_, self.asked = level, []

    def level(self, code, trim, vref, temp, load):
        self.asked.append((code, trim, vref, temp, load))
        return self.level_


@pytest.mark.parametrize("model, transistors", [(1.5032, 1.5), (1.5, 1.5032)])
def test_compare_prints_the_model_level_and_the_error_either_way(capsys, model, transistors):
    from bench import compare
    driver, predicted = Transistors(transistors), Predicted(model)
    compare(driver, predicted, 5, 8, 1.218, 55.0, 0.01, 3.3, "level_code5_trim8_10ma_55c_v")
    assert capsys.readouterr().out == f"level_code5_trim8_10ma_55c_v = {model:g}\nerror_mv = 3.2\n"
    assert driver.asked == [(5, 8, 0.01, 55.0, 3.3)]
    assert predicted.asked == [(5, 8, 1.218, 55.0, 0.01)]
