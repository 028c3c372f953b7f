import math

import numpy as np
import pytest

from blocks import (COL_GRID, OUT_GRID, bracket, check_contributions, check_noise_plots, crossing, deck, injection_commands,
                    linear_at, noise_commands, points, probe, read_complex, read_injections, read_table, run,
                    thermal_density)
from level import (COLUMN_LEVELS, Blocks, ColumnBlocks, ColumnModel, Model, ModelError, fit_in_temperature, loop_gain,
                   nominal, output_noise)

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


# closed-loop noise shape

def single_pole(frequency, t0, fc):
    return t0 / (1 + 1j * frequency / fc)


def test_closed_loop_noise_of_a_single_pole_loop():
    # T/(1+T) is then a single pole of T0/(1+T0) at fc*(1+T0), 300 kHz here
    t0, fc, beta = 1e4, 30.0, 0.63
    frequency = np.geomspace(10.0, 1e6, 2001)
    flat = np.full_like(frequency, 20e-9)
    density, total = output_noise(frequency, 0.6 * flat, 0.8 * flat, 0 * flat, beta,
                                  loop=(frequency, single_pole(frequency, t0, fc)))
    share, pole = t0 / (1 + t0), fc * (1 + t0)
    expected = 20e-9 / beta * share * math.sqrt(pole * (math.atan(1e6 / pole) - math.atan(10.0 / pole)))
    assert total == pytest.approx(expected, rel=1e-4)
    assert density[0] == pytest.approx(20e-9 / beta, rel=1e-4)
    assert np.interp(pole, frequency, density) == pytest.approx(20e-9 / beta * share / math.sqrt(2), rel=1e-3)
    _, flat_total = output_noise(frequency, 0.6 * flat, 0.8 * flat, 0 * flat, beta)
    assert flat_total == pytest.approx(20e-9 / beta * math.sqrt(1e6 - 10.0), rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "empty", "nan", "text", "reversed", "folded", "shifted", "open",
                                    "positive"])
def test_a_broken_loop_gain_is_refused(garble):
    frequency = np.geomspace(10.0, 1e6, 101)
    loop_frequency, gain = frequency.copy(), single_pole(frequency, 1e4, 30.0)
    if garble == "short":
        loop_frequency, gain = loop_frequency[:-1], gain[:-1]
    elif garble == "empty":
        loop_frequency, gain = [], []
    elif garble == "nan":
        gain[40] = complex(math.nan, 0)
    elif garble == "text":
        gain = ["one"] * len(frequency)
    elif garble == "reversed":
        loop_frequency, gain = loop_frequency[::-1], gain[::-1]
    elif garble == "folded":
        loop_frequency[[40, 41]] = loop_frequency[[41, 40]]
    elif garble == "shifted":
        loop_frequency = loop_frequency * 1.01
    elif garble == "open":
        gain = single_pole(frequency, 0.5, 30.0)
    elif garble == "positive":
        gain = -gain
    flat = np.full_like(frequency, 20e-9)
    with pytest.raises(ModelError):
        output_noise(frequency, flat, flat, flat, 0.63, loop=(loop_frequency, gain))


def test_noise_frequencies_that_fold_back_are_refused_with_a_loop():
    frequency = np.array([10.0, 100.0, 50.0])
    with pytest.raises(ModelError, match="rise"):
        output_noise(frequency, [1e-9] * 3, [1e-9] * 3, [1e-9] * 3, 0.63,
                     loop=(frequency, single_pole(frequency, 1e4, 30.0)))


def injected(gain, receiving, driving):
    # the amplifier -gain drives behind driving (ohm) into a receiver of receiving (ohm) at the break
    total = receiving + driving + gain * receiving
    forward, returned = receiving / total, -(gain * receiving + driving) / total
    # 1 A into the receiving side with the probe at 0 V: v/receiving + current = 1, current = v (1 + gain) / driving
    voltage = 1 / (1 / receiving + (1 + gain) / driving)
    return forward, returned, voltage * (1 + gain) / driving


def test_loop_gain_of_a_known_break():
    frequency = np.geomspace(10.0, 1e8, 61)
    gain = 1e4 / (1 + 1j * frequency / 30.0)
    receiving = 1e6 / (1 + 1j * frequency / 1e6)
    driving = np.full_like(receiving, 5e3)
    assert loop_gain(*injected(gain, receiving, driving)) == pytest.approx(gain * receiving / (receiving + driving),
                                                                            rel=1e-9)


def test_loop_gain_refuses_broken_injections():
    forward, returned, current = injected(np.full(5, 1e3 + 0j), np.full(5, 1e6 + 0j), np.full(5, 1e3 + 0j))
    with pytest.raises(ModelError):
        loop_gain(forward[:-1], returned, current)
    with pytest.raises(ModelError):
        loop_gain(forward, returned, np.where(np.arange(5) == 2, math.nan, current))
    with pytest.raises(ModelError):
        loop_gain(np.zeros(5), returned, current)


def loop_deck(folder):
    # -100 behind 10 kohm into 1 Mohm and 1 nF at the break
    (folder / "empty.inc").write_text("")
    lines = ["rin core 0 1meg", "cin core 0 1n", "edrive drive 0 core 0 -100", "rdrive drive amp 10k",
             *probe("core", "amp")]
    control = ["op", *injection_commands("dec 5 10 100k", "core", "amp", "loop")]
    return deck(folder, "loop", folder / "empty.inc", folder / "empty.inc", lines, control)


def test_loop_gain_as_ngspice_gives_the_injections(tmp_path):
    run(loop_deck(tmp_path))
    frequency, gain = read_injections(tmp_path, "loop")
    receiving = 1e6 / (1 + 2j * math.pi * frequency * 1e6 * 1e-9)
    assert len(frequency) == 21
    assert gain == pytest.approx(100 * receiving / (receiving + 1e4), rel=1e-6)


def test_injections_that_did_not_run_are_refused(tmp_path):
    # the current injection's file written from the voltage injection's sweep, as a failed second sweep leaves it
    (tmp_path / "empty.inc").write_text("")
    lines = ["rin core 0 1meg", "edrive drive 0 core 0 -100", "rdrive drive amp 10k", *probe("core", "amp")]
    control = ["op", *injection_commands("dec 5 10 100k", "core", "amp", "loop")[:2],
               "wrdata loop_i v(core) v(amp) i(vprobe)"]
    run(deck(tmp_path, "loop", tmp_path / "empty.inc", tmp_path / "empty.inc", lines, control))
    assert len(read_complex(tmp_path / "loop_i", 3)[0]) == 21
    with pytest.raises(ModelError, match="current injection"):
        read_injections(tmp_path, "loop")
    (tmp_path / "loop_i").unlink()
    with pytest.raises(ModelError):
        read_injections(tmp_path, "loop")


# column rail

def column(temp, offset=0.0, gain=1e4, vgs=0.49, regulation=0.05, beta=(17 / 27,) * 3, filter_ratio=1.0):
    # refc of 1.8 * 17/27 V at trim 8 from a 1.2 V reference, so 1.8 V on col
    trim_gain = 0.95 * (1 + STEP) ** (np.arange(16) - 8)
    return ColumnBlocks(temp=temp, gain=trim_gain, ratio=1.8 * 17 / 27 / 1.2 / 0.95, filter=filter_ratio,
                        beta=np.array(beta), offset=offset, a=gain, vg0=1.8 + vgs, col_grid=COL_GRID,
                        vgs={0.001: np.full_like(COL_GRID, vgs), 0.02: np.full_like(COL_GRID, vgs + regulation)})


def balanced_column(refc, beta=17 / 27, gain=1e4, offset=0.0):
    # beta * col = refc + offset - (col - 1.8) / gain, with vgs flat in col
    return (refc + offset + 1.8 / gain) / (beta + 1 / gain)


def test_column_level_is_tap17_through_the_filter_over_beta():
    model = ColumnModel([column(27.0)])
    refc = 1.8 * 17 / 27
    assert model.reference(8, 1.2, 27.0) == pytest.approx(refc, abs=1e-9)
    assert model.level(8, 1.2, 27.0) == pytest.approx(1.8, abs=1e-9)
    assert model.level(9, 1.2, 27.0) == pytest.approx(balanced_column(refc * (1 + STEP)), abs=1e-9)
    assert model.level(8, 1.218, 27.0) == pytest.approx(balanced_column(refc * 1.218 / 1.2), abs=1e-9)
    assert model.level(8, 1.218, 27.0) == pytest.approx(1.8 * 1.218 / 1.2, abs=1e-5)
    assert ColumnModel([column(27.0, filter_ratio=0.9995)]).level(8, 1.2, 27.0) == pytest.approx(
        balanced_column(refc * 0.9995), abs=1e-9)


def test_column_offset_divider_and_load_move_the_level_the_right_way():
    # 1 mV of offset at the inverting input lifts col by 27/17 mV
    assert ColumnModel([column(27.0, offset=1e-3)]).level(8, 1.2, 27.0) == pytest.approx(1.8 + 27e-3 / 17, abs=1e-6)
    assert ColumnModel([column(27.0, offset=-1e-3)]).level(8, 1.2, 27.0) == pytest.approx(1.8 - 27e-3 / 17, abs=1e-6)
    assert ColumnModel([column(27.0, beta=(0.6,) * 3)]).level(8, 1.2, 27.0) == pytest.approx(
        balanced_column(1.8 * 17 / 27, beta=0.6), abs=1e-9)
    model = ColumnModel([column(27.0, gain=1e3, regulation=0.05)])
    drop = model.level(8, 1.2, 27.0, 0.001) - model.level(8, 1.2, 27.0, 0.02)
    assert drop == pytest.approx(0.05 / 1e3 * 27 / 17, rel=2e-3)
    assert model.gate(1.8, 27.0, 0.02) == pytest.approx(1.8 + 0.54)


def test_column_beta_is_a_line_through_its_levels():
    blocks = column(27.0, beta=(0.62, 0.63, 0.64))
    assert ColumnModel.beta(blocks, 1.75) == pytest.approx(0.625)
    assert ColumnModel.beta(blocks, COLUMN_LEVELS[-1]) == pytest.approx(0.64)


def test_column_temperature_terms_are_exact_at_the_simulated_points():
    model = ColumnModel([column(85.0, offset=1e-3), column(-20.0, offset=1e-3), column(27.0)])
    lifted = 1.8 + 27e-3 / 17
    assert model.level(8, 1.2, -20.0) == pytest.approx(lifted, abs=1e-6)
    assert model.level(8, 1.2, 27.0) == pytest.approx(1.8, abs=1e-6)
    assert model.level(8, 1.2, 85.0) == pytest.approx(lifted, abs=1e-6)
    assert 1.8 < model.level(8, 1.2, 55.0) < lifted
    with pytest.raises(ModelError):
        model.level(8, 1.2, -40.0)
    with pytest.raises(ModelError, match="mix"):
        fit_in_temperature([column(27.0), blocks(85.0)], 27.0)


@pytest.mark.parametrize("change", [{"filter_ratio": 0.99}, {"gain": -1e4}, {"beta": (0.63, 0.63)},
                                    {"beta": (0.63, 1.2, 0.63)}, {"offset": math.nan}])
def test_broken_column_blocks_are_refused(change):
    with pytest.raises(ModelError):
        ColumnModel([column(27.0, **change)])


def test_column_tables_and_ranges_are_held():
    broken = column(27.0)
    del broken.vgs[0.02]
    with pytest.raises(ModelError):
        ColumnModel([broken])
    broken = column(27.0)
    broken.vgs[0.001] = broken.vgs[0.001][:-1]
    with pytest.raises(ModelError):
        ColumnModel([broken])
    model = ColumnModel([column(27.0)])
    with pytest.raises(ModelError):
        model.level(16, 1.2, 27.0)
    with pytest.raises(ModelError):
        model.level(8, 1.2, 27.0, 0.005)
    # a reference far off leaves no level within the follower table
    with pytest.raises(ModelError):
        model.level(8, 1.4, 27.0)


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


# noise contributions

def test_contributions_pass_when_no_part_is_negative():
    found = {("contributions", "tap"): {"onoise_total": 1e-5, "onoise_total_r.xr1.rbody": 6e-6,
                                        "onoise_total_r.xr1.rbody_thermal": 6e-6, "onoise_total_r.xr1.rbody_1overf": 0.0,
                                        "onoise_total.m.xm1.msky130_fd_pr__nfet_g5v0d10v5": 8e-6,
                                        "onoise_total.m.xm1.msky130_fd_pr__nfet_g5v0d10v5.id": 8e-6}}
    assert check_contributions(found, "tap") == 0.0


def fully_on(total, device=3e-9, drain=5e-9):
    # the channel's part prints nan, so it takes 16e-18 V^2 off the drain resistance's 25e-18
    return {("contributions", "amplifier"): {"inoise_total": total, "inoise_total.m.xs.msw": device,
                                              "inoise_total.m.xs.msw.rd": drain, "inoise_total.m.xs.msw.id": math.nan,
                                              "inoise_total.m.xs.msw1": 1e-9, "inoise_total.m.xs.msw1.id": 1e-9}}


def test_negative_noise_of_a_fully_on_switch_is_measured():
    assert check_contributions(fully_on(1e-6), "amplifier", "inoise_total") == pytest.approx(16e-18 / 1e-12)
    with pytest.raises(ModelError, match="lowers"):
        check_contributions(fully_on(1e-7), "amplifier", "inoise_total")
    with pytest.raises(ModelError, match="negative"):
        check_contributions(fully_on(1e-6, device=math.nan), "amplifier", "inoise_total")


def test_contributions_that_were_not_printed_fail():
    with pytest.raises(ModelError):
        check_contributions({}, "tap")
    with pytest.raises(ModelError):
        check_contributions({("contributions", "tap"): {"onoise_total_r.xr1.rbody": 1e-6}}, "tap")
    with pytest.raises(ModelError):
        check_contributions({("contributions", "tap"): {"onoise_total": math.nan}}, "tap")


def test_thermal_density_of_a_resistance():
    assert thermal_density(1e3, 27.0) == pytest.approx(4.0709e-9, rel=1e-4)
    assert thermal_density(4e3, -20.0) == pytest.approx(2 * 4.0709e-9 * math.sqrt(253.15 / 300.15), rel=1e-4)
    for resistance in (0.0, -1e3, math.nan):
        with pytest.raises(ModelError):
            thermal_density(resistance, 27.0)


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


def test_contributions_as_ngspice_prints_them(tmp_path):
    (tmp_path / "empty.inc").write_text("")
    lines = ["v1 a 0 1 ac 1", "r1 a b 1k", "r2 b 0 1k"]
    control = ["option temp=27", *noise_commands(1, "b", "v(b)", "v1", "lin 3 1k 2k 1", "onoise_spectrum", "noise_b",
                                                 contributions=True)]
    printed = run(deck(tmp_path, "noise", tmp_path / "empty.inc", tmp_path / "empty.inc", lines, control))
    check_noise_plots(printed, ["b"])
    found = points(printed)
    assert check_contributions(found, "b") == 0.0
    values = found[("contributions", "b")]
    assert math.hypot(values["onoise_total_r1"], values["onoise_total_r2"]) == pytest.approx(values["onoise_total"])
    assert values["onoise_total_r1_thermal"] == pytest.approx(values["onoise_total"] / math.sqrt(2))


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


class Column:
    def __init__(self, level):
        self.level_, self.asked = level, []

    def column(self, code, trim, column, temp, vdd):
        self.asked.append((code, trim, column, temp, vdd))
        return self.level_


class PredictedColumn:
    def __init__(self, level):
        self.level_, self.asked = level, []

    def level(self, trim, vref, temp, load):
        self.asked.append((trim, vref, temp, load))
        return self.level_


class Record:
    def __init__(self):
        self.rows = []

    def writerow(self, row):
        self.rows.append(row)


@pytest.mark.parametrize("model, transistors", [(1.8000047, 1.8), (1.8, 1.8000047)])
def test_compare_column_prints_the_error_alone_either_way(capsys, model, transistors):
    from bench import compare_column
    driver, predicted, record = Column(transistors), PredictedColumn(model), Record()
    compare_column(driver, predicted, 15, 1.182, 0.0, 0.02, 3.3, record)
    assert capsys.readouterr().out == "col_error_mv = 0.0047\n"
    assert driver.asked == [(5, 15, 0.02, 0.0, 3.3)]
    assert predicted.asked == [(15, 1.182, 0.0, 0.02)]
    assert record.rows == [[15, "1.182", "0", "0.02", f"{model:.9f}", f"{transistors:.9f}"]]


def test_bracket_finds_a_fall_between_rails():
    inn = np.arange(-0.04, 0.04001, 0.00025)
    vg = 1.65 - 1.5 * np.tanh((inn + 0.0152) / 2e-5)
    found = bracket(inn, vg, 1.6)
    assert abs(found + 0.0152) <= 0.000125 + 1e-9
    assert abs(bracket(inn, 1.65 - 1.5 * np.tanh((inn - 0.0152) / 2e-5), 1.6) - 0.0152) <= 0.000125 + 1e-9


def test_bracket_refuses_a_rise_no_crossing_and_garbled_sweeps():
    inn = np.linspace(-0.04, 0.04, 321)
    with pytest.raises(ModelError):
        bracket(inn, 1.65 + 1.5 * np.tanh(inn / 2e-5), 1.6)
    with pytest.raises(ModelError):
        bracket(inn, np.full_like(inn, 3.2), 1.6)
    with pytest.raises(ModelError):
        bracket(inn, 1.65 - 1.5 * np.cos(inn * 200), 1.6)
    garbled = 1.65 - 1.5 * np.tanh(inn / 2e-5)
    garbled[100] = np.nan
    with pytest.raises(ModelError):
        bracket(inn, garbled, 1.6)
    with pytest.raises(ModelError):
        bracket(inn[:1], garbled[:1], 1.6)
