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
        parts = collect(folder, 2)[("tt", 1.182)]
        assert [part["worst_mv"] for part in parts] == pytest.approx([first, second])
        table = report(collect(folder, 2))
        assert "| -4.00 |" in table and "11: 1, 12: 1" in table and "-12.00 +- 8.49" in table


def test_before_and_after_are_not_swapped(tmp_path):
    write_part(tmp_path, "tt_vref_1.218_sample_1", 24.0, 3, shift_mv=1.0)
    write_part(tmp_path, "tt_vref_1.218_sample_2", 28.0, 3, shift_mv=-1.0)
    line = report(collect(tmp_path, 2)).splitlines()[-1]
    assert line.startswith("| tt | 1.218 | 2 | +26.00 +- 8.49 | +0.00 +- 4.24 |")


def test_a_missing_sample_fails(tmp_path):
    write_part(tmp_path, "tt_vref_1.182_sample_1", -10, 11)
    write_part(tmp_path, "tt_vref_1.182_sample_3", -10, 11)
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
