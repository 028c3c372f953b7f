from pathlib import Path

import pytest

from report import ReportError, collect, read_log, report, sample, spread

CASE = Path(__file__).parent / "cases" / "trim" / "command.log"


def write_part(folder, name, pretrim, trim, shift_mv=0.0, code7_mv=0.0):
    """A part from the committed case, its levels moved by shift_mv and code 7 by code7_mv more."""
    lines = []
    for line in CASE.read_text().splitlines():
        name_, value = line.split(" = ")
        if name_ == "pretrim_mv":
            value = f"{pretrim}"
        elif name_ == "trim_code":
            value = f"{trim}"
        elif name_.startswith("level_code"):
            value = f"{float(value) - 1e-4 + 1e-3 * shift_mv + (1e-3 * code7_mv if 'code7' in name_ else 0):.7f}"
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


@pytest.mark.parametrize("name", ["tt_vref_1.182_sample_x", "tt_vref_1.182_smple_2", "tt_vref_1.182_sample_02",
                                  "tt_vref_1.182_sample_0", "tt-vref-1.182-sample-2", "tt_vref_1.1.82_sample_2",
                                  "tt_vref_1.182_sample_2_old"])
def test_a_misnamed_sample_folder_fails(tmp_path, name):
    write_group(tmp_path, "1.182", count=1)
    write_group(tmp_path, "1.218", count=1)
    write_part(tmp_path, name, 0.0, 8)
    with pytest.raises(ReportError, match="not named"):
        collect(tmp_path, 1)


def test_a_folder_with_a_log_but_no_run_name_fails(tmp_path):
    write_group(tmp_path, "1.182", count=1)
    write_group(tmp_path, "1.218", count=1)
    write_part(tmp_path, "copy", 0.0, 8)
    with pytest.raises(ReportError, match="not named"):
        collect(tmp_path, 1)


def test_a_sample_named_twice_fails(tmp_path):
    write_group(tmp_path, "1.182", count=1)
    write_group(tmp_path, "1.218", count=1)
    write_part(tmp_path, "tt_vref_1.2180_sample_1", 0.0, 8)
    with pytest.raises(ReportError, match="twice"):
        collect(tmp_path, 1)

