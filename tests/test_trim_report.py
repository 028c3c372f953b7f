from pathlib import Path

import pytest

import trim
from report import ReportError, collect, corners, idle_report, read_log, report, sample, spread

CASE = Path(__file__).parent / "cases" / "trim" / "command.log"


def write_part(folder, name, pretrim, trim, shift_mv=0.0, code7_mv=0.0, unclamped=None, column=(-24.05, 0.2),
               idle=(46.2, 27.5), inherited=0.75):
    """A part from the committed case, its levels moved by shift_mv and code 7 by code7_mv more, its column
    rail's error before trim and at 1 mA after it with the share inherited from the string, and the idle pass currents
    of both rails."""
    lines = []
    for line in CASE.read_text().splitlines():
        name_, value = line.split(" = ")
        if name_ == "pretrim_mv":
            value = f"{pretrim}"
            if unclamped is not None:
                lines.append(f"trim_code_unclamped = {unclamped}")
        elif name_ == "trim_code":
            value = f"{trim}"
        elif name_.startswith("level_code"):
            value = f"{float(value) - 1e-4 + 1e-3 * shift_mv + (1e-3 * code7_mv if 'code7' in name_ else 0):.7f}"
        elif name_ == "col_pretrim_mv":
            value = f"{column[0]}"
        elif name_ == "col_level_1ma_v":
            value = f"{1.8 + 1e-3 * column[1]:.7f}"
        elif name_ == "col_inherited_mv":
            value = f"{inherited * column[1]}"
        elif name_ == "col_own_mv":
            value = f"{(1 - inherited) * column[1]}"
        elif name_ == "pass_idle_ua":
            value = f"{idle[0]}"
        elif name_ == "col_pass_idle_ua":
            value = f"{idle[1]}"
        lines.append(f"{name_} = {value}")
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text("\n".join(lines) + "\n")


def write_group(folder, vref, count=2, trim=8):
    """The other end of the reference spread, every part on target."""
    for number in range(1, count + 1):
        write_part(folder, f"tt_vref_{vref}_sample_{number}", 0.0, trim)


def test_the_case_reads_as_one_part():
    part = sample(read_log(CASE), "case")
    assert part["pretrim_mv"] == pytest.approx(-20.025)
    assert part["trim_code"] == 12
    assert part["posttrim_mv"] == pytest.approx(0.1)
    assert part["worst_mv"] == pytest.approx(0.1)
    assert part["col_pretrim_mv"] == pytest.approx(-24.05)
    assert part["col_posttrim_mv"] == pytest.approx(0.2)
    assert (part["pass_idle_ua"], part["col_pass_idle_ua"]) == pytest.approx((46.2, 27.5))


def test_spread_is_mean_and_three_sample_sigma():
    assert spread([-10.0, -12.0, -14.0]) == pytest.approx((-12.0, 6.0))
    assert spread([4.0, 2.0]) == pytest.approx((3.0, 3 * 2 ** 0.5))


def test_worst_keeps_its_sign_in_either_order(tmp_path):
    for first, second in ((3.0, -4.0), (-4.0, 3.0)):
        folder = tmp_path / f"{first}"
        folder.mkdir()
        write_part(folder, "tt_vref_1.182_sample_1", -10, 11, code7_mv=first)
        write_part(folder, "tt_vref_1.182_sample_2", -14, 12, code7_mv=second)
        write_group(folder, "1.218")
        parts = collect(folder, 2)[("tt", 1.182)]
        assert [part["worst_mv"] for part in parts] == pytest.approx([first, second])
        table = report(collect(folder, 2))
        assert "| -4.00 |" in table and "11: 1, 12: 1" in table and "-12.00 +- 8.49" in table


def test_before_and_after_are_not_swapped(tmp_path):
    write_part(tmp_path, "tt_vref_1.218_sample_1", 24.0, 3, shift_mv=1.0)
    write_part(tmp_path, "tt_vref_1.218_sample_2", 28.0, 3, shift_mv=-1.0)
    write_group(tmp_path, "1.182")
    line = [line for line in report(collect(tmp_path, 2)).splitlines() if line.startswith("| tt | 1.218 |")][0]
    assert line.startswith("| tt | 1.218 | 2 | +26.00 +- 8.49 | +0.00 +- 4.24 |")


def test_the_column_rail_is_reported_beside_the_pixel_rail(tmp_path):
    for first, second in (((-20.0, 1.0), (-30.0, -3.0)), ((-30.0, -3.0), (-20.0, 1.0))):
        folder = tmp_path / f"{first[0]}"
        folder.mkdir()
        write_part(folder, "tt_vref_1.182_sample_1", -10, 11, column=first)
        write_part(folder, "tt_vref_1.182_sample_2", -14, 12, column=second)
        write_group(folder, "1.218")
        line = [line for line in report(collect(folder, 2)).splitlines() if line.startswith("| tt | 1.182 |")][0]
        # pixel before and after, its worst, then the column before and after, mean and 3 sigma
        assert line.startswith("| tt | 1.182 | 2 | -12.00 +- 8.49 | +0.00 +- 0.00 |")
        assert line.endswith("| -25.00 +- 21.21 | -1.00 +- 8.49 | 11: 1, 12: 1 |")


def test_a_missing_sample_fails(tmp_path):
    write_part(tmp_path, "tt_vref_1.182_sample_1", -10, 11)
    write_part(tmp_path, "tt_vref_1.182_sample_3", -10, 11)
    write_group(tmp_path, "1.218")
    with pytest.raises(ReportError):
        collect(tmp_path, 2)


def test_no_runs_fails(tmp_path):
    with pytest.raises(ReportError):
        collect(tmp_path, 40)
    with pytest.raises(ReportError):
        collect(tmp_path / "absent", 40)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trim_code = 12", "trim_code = 16"),
    lambda text: text.replace("trim_code = 12", "trim_code = 12.5"),
    lambda text: text.replace("pretrim_mv = -20.025", "pretrim_mv = nan"),
    lambda text: text.replace("level_code3_10ma_v = 1.3001\n", ""),
    lambda text: text + "level_code3_10ma_v = 1.3001\n",
    lambda text: text + "Error: op simulation(s) aborted\n",
    lambda text: text.replace("= 1.6001", "= one"),
    lambda text: "",
    lambda text: text.replace("col_pretrim_mv = -24.05\n", ""),
    lambda text: text.replace("col_level_1ma_v = 1.8002\n", ""),
    lambda text: text + "col_level_1ma_v = 1.8002\n",
    lambda text: text.replace("col_pretrim_mv = -24.05", "col_pretrim_mv = inf"),
    lambda text: text.replace("pass_idle_ua = 46.2\n", ""),
    lambda text: text.replace("col_pass_idle_ua = 27.5\n", ""),
    lambda text: text + "pass_idle_ua = 46.2\n",
    lambda text: text.replace("col_pass_idle_ua = 27.5", "col_pass_idle_ua = 0"),
    lambda text: text.replace("pass_idle_ua = 46.2", "pass_idle_ua = -3.1"),
    lambda text: text.replace("col_pass_idle_ua = 27.5", "col_pass_idle_ua = many"),
])
def test_a_garbled_log_fails(tmp_path, change):
    path = tmp_path / "command.log"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(ReportError):
        sample(read_log(path), "garbled")


# groups and folder names

def test_the_corner_runs_beside_the_samples_are_passed_over(tmp_path):
    write_group(tmp_path, "1.182")
    write_group(tmp_path, "1.218")
    write_part(tmp_path, "tt_vref_1.2", -30, 15)
    write_part(tmp_path, "ss_cold_vref_1.182", -30, 15)
    (tmp_path / "notes").mkdir()
    (tmp_path / "table.md").write_text("")
    assert sorted(collect(tmp_path, 2)) == [("tt", 1.182), ("tt", 1.218)]


@pytest.mark.parametrize("present, extra", [
    (["1.182"], None),
    (["1.218"], None),
    (["1.182", "1.218"], "tt_vref_1.2_sample_1"),
    (["1.182", "1.218"], "ss_cold_vref_1.182_sample_1"),
])
def test_the_mismatch_runs_must_be_the_two_ends_of_the_spread(tmp_path, present, extra):
    for vref in present:
        write_group(tmp_path, vref, count=1)
    if extra:
        write_part(tmp_path, extra, 0.0, 8)
    with pytest.raises(ReportError, match="1.182 and 1.218"):
        collect(tmp_path, 1)


def one_part_each_and(folder, name):
    """Both reference groups with one part each, and one more folder of the given name."""
    write_group(folder, "1.182", count=1)
    write_group(folder, "1.218", count=1)
    write_part(folder, name, 0.0, 8)
    return folder


@pytest.mark.parametrize("name", ["tt_vref_1.182_sample_x", "tt_vref_1.182_smple_2", "tt_vref_1.182_sample_02",
                                  "tt_vref_1.182_sample_0", "tt-vref-1.182-sample-2", "tt_vref_1.1.82_sample_2",
                                  "tt_vref_1.182_sample_2_old"])
def test_a_misnamed_sample_folder_fails(tmp_path, name):
    with pytest.raises(ReportError, match="not named"):
        collect(one_part_each_and(tmp_path, name), 1)


def test_a_folder_with_a_log_but_no_run_name_fails(tmp_path):
    with pytest.raises(ReportError, match="not named"):
        collect(one_part_each_and(tmp_path, "copy"), 1)


def test_a_sample_named_twice_fails(tmp_path):
    with pytest.raises(ReportError, match="twice"):
        collect(one_part_each_and(tmp_path, "tt_vref_1.2180_sample_1"), 1)


# parts at the end of the trim range

def clamped_lines(table):
    lines = table.splitlines()
    return lines[lines.index("| corner | vref (V) | sample | trim code | unclamped code | before trim (mV) |") + 2:]


def test_clamped_parts_are_listed_with_their_unclamped_codes(tmp_path):
    write_part(tmp_path, "tt_vref_1.182_sample_1", -50.0, 15, unclamped=19)
    write_part(tmp_path, "tt_vref_1.182_sample_2", -44.0, 15, unclamped=15)
    write_part(tmp_path, "tt_vref_1.218_sample_1", 3.0, 7, unclamped=7)
    write_part(tmp_path, "tt_vref_1.218_sample_2", 38.0, 0, unclamped=-3)
    assert clamped_lines(report(collect(tmp_path, 2))) == ["| tt | 1.182 | 1 | 15 | 19 | -50.00 |",
                                                           "| tt | 1.218 | 2 | 0 | -3 | +38.00 |"]


def test_parts_at_either_end_are_listed_from_a_log_without_the_unclamped_code(tmp_path):
    write_part(tmp_path, "tt_vref_1.182_sample_1", -12.0, 12)
    write_part(tmp_path, "tt_vref_1.182_sample_2", -47.0, 15)
    write_part(tmp_path, "tt_vref_1.218_sample_1", 41.0, 0)
    write_part(tmp_path, "tt_vref_1.218_sample_2", 20.0, 2)
    assert clamped_lines(report(collect(tmp_path, 2))) == ["| tt | 1.182 | 2 | 15 | not in the log | -47.00 |",
                                                           "| tt | 1.218 | 1 | 0 | not in the log | +41.00 |"]


def test_no_clamped_part_is_said(tmp_path):
    write_group(tmp_path, "1.182", trim=15)
    write_part(tmp_path, "tt_vref_1.218_sample_1", 0.0, 0, unclamped=0)
    write_part(tmp_path, "tt_vref_1.218_sample_2", 0.0, 8, unclamped=8)
    for number in (1, 2):
        (tmp_path / f"tt_vref_1.182_sample_{number}" / "command.log").write_text(
            (tmp_path / f"tt_vref_1.182_sample_{number}" / "command.log").read_text()
            .replace("trim_code = 15", "trim_code_unclamped = 15\ntrim_code = 15"))
    assert report(collect(tmp_path, 2)).splitlines()[-1] == "No trim code was clamped at 0 or 15."


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trim_code = 12", "trim_code = 12\ntrim_code_unclamped = 13"),
    lambda text: text.replace("trim_code = 12", "trim_code = 12\ntrim_code_unclamped = 12.5"),
    lambda text: text.replace("trim_code = 12", "trim_code = 12\ntrim_code_unclamped = 12\ntrim_code_unclamped = 12"),
    lambda text: text.replace("trim_code = 12", "trim_code = 12\ntrim_code_unclamped = -1"),
    lambda text: text.replace("trim_code = 12", "trim_code = 12\ntrim_code_unclamped = nan"),
])
def test_a_garbled_unclamped_code_fails(tmp_path, change):
    path = tmp_path / "command.log"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(ReportError):
        sample(read_log(path), "garbled")


class Part:
    """A die whose level is off by error, stepped by the trim as trim.py assumes, its column rail with it."""

    def __init__(self, error):
        self.error = error

    def level(self, code, trim_code, load, temp, vdd):
        return (1.0 + 0.1 * code) * (1 + self.error) * (1 + trim.TRIM_STEP) ** (trim_code - trim.CENTRE)

    def column(self, code, trim_code, load, temp, vdd):
        self.last = 1.8 * (1 + self.error) * (1 + trim.TRIM_STEP) ** (trim_code - trim.CENTRE)
        return self.last

    def column_reference(self):
        return self.last / trim.COLUMN_GAIN

    def pass_current(self, rail):
        return 46e-6 if rail == "out" else 27e-6


# 5% low needs 15.9 steps up, 4% high 12.2 steps down, 1.2% low 3.7 steps up
@pytest.mark.parametrize("error, code, unclamped", [(-0.05, 15, 24), (0.04, 0, -4), (-0.012, 12, 12)])
def test_the_trim_bench_prints_the_unclamped_code(tmp_path, capsys, error, code, unclamped):
    trim.run(Part(error), 3.3, 27.0)
    path = tmp_path / "command.log"
    path.write_text(capsys.readouterr().out)
    part = sample(read_log(path), "printed")
    assert (part["trim_code"], part["unclamped"]) == (code, unclamped)
    assert part["col_pretrim_mv"] == pytest.approx(1.8e3 * error)


# idle pass current

def write_corner(folder, name, idle):
    write_part(folder, name, 0.0, 8, idle=idle)


def test_idle_pass_current_is_reported_at_each_corner_and_over_the_samples(tmp_path):
    for first, second in (((50.0, 30.0), (40.0, 20.0)), ((40.0, 20.0), (50.0, 30.0))):
        folder = tmp_path / f"{first[0]}"
        folder.mkdir()
        write_part(folder, "tt_vref_1.182_sample_1", -10, 11, idle=first)
        write_part(folder, "tt_vref_1.182_sample_2", -14, 12, idle=second)
        write_group(folder, "1.218")
        write_corner(folder, "tt_vref_1.2", (46.0, 27.0))
        write_corner(folder, "ff_hot_vref_1.2", (31.0, 12.5))
        table = idle_report(collect(folder, 2), corners(folder)).splitlines()
        # pixel rail before column rail, at each corner
        assert "| ff_hot | 1.200 | 31.0 | 12.5 |" in table and "| tt | 1.200 | 46.0 | 27.0 |" in table
        # mean and 3 sigma, then the least, of each rail in either order of the samples
        assert "| tt | 1.182 | 2 | 45.0 +- 21.2 | 40.0 | 25.0 +- 21.2 | 20.0 |" in table
        assert "| tt | 1.218 | 2 | 46.2 +- 0.0 | 46.2 | 27.5 +- 0.0 | 27.5 |" in table


def test_idle_report_without_corner_runs_fails(tmp_path):
    write_group(tmp_path, "1.182")
    write_group(tmp_path, "1.218")
    with pytest.raises(ReportError):
        corners(tmp_path)
    with pytest.raises(ReportError):
        corners(tmp_path / "absent")


def test_a_corner_run_without_its_idle_current_fails(tmp_path):
    write_corner(tmp_path, "tt_vref_1.2", (46.0, 27.0))
    log = tmp_path / "tt_vref_1.2" / "command.log"
    log.write_text(log.read_text().replace("col_pass_idle_ua = 27.0\n", ""))
    with pytest.raises(ReportError):
        corners(tmp_path)


def test_the_column_split_is_reported_and_must_add_up(tmp_path):
    for first, second in (((-20.0, 4.0), (-30.0, -2.0)), ((-30.0, -2.0), (-20.0, 4.0))):
        folder = tmp_path / f"{first[0]}"
        folder.mkdir()
        write_part(folder, "tt_vref_1.182_sample_1", -10, 11, column=first, inherited=0.75)
        write_part(folder, "tt_vref_1.182_sample_2", -14, 12, column=second, inherited=0.75)
        write_group(folder, "1.218")
        table = report(collect(folder, 2)).splitlines()
        line = [line for line in table if line.startswith("| tt | 1.182 |")][-1]
        # total, from the string and own, mean and 3 sigma
        assert line == "| tt | 1.182 | +1.00 +- 12.73 | +0.75 +- 9.55 | +0.25 +- 3.18 |"

    write_part(tmp_path, "tt_vref_1.218_sample_1", 0, 8, column=(-20.0, 4.0), inherited=0.75)
    log = tmp_path / "tt_vref_1.218_sample_1" / "command.log"
    log.write_text(log.read_text().replace("col_own_mv = 1.0", "col_own_mv = -1.0"))
    with pytest.raises(ReportError, match="add to"):
        sample(read_log(log), "garbled")
    log.write_text(log.read_text().replace("col_own_mv = -1.0\n", ""))
    with pytest.raises(ReportError, match="col_own_mv"):
        sample(read_log(log), "missing")
