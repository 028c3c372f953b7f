import math

import numpy as np
import pytest

import post
from measure import MeasureError

US, NS = 1e-6, 1e-9


def write_step(folder, dip=0.06, tail=50 * NS, release=0.05, release_tail=100 * NS, ringing=0.0):
    time = np.arange(0, 50 * US + 1 * NS, 2 * NS)
    load = np.full_like(time, 1.0)
    loaded = (time >= 10 * US) & (time < 30 * US)
    load[loaded] = 0.98 - (dip - 0.02) * np.exp(-(time[loaded] - 10 * US) / tail)
    released = time >= 30 * US
    load[released] = 1.0 + release * np.exp(-(time[released] - 30 * US) / release_tail)
    load[released] += ringing * np.cos(2 * np.pi * 1e6 * (time[released] - 30 * US))
    out = load + 2 * np.where(loaded, 0.01, 0.0)
    drain = out + 0.3
    np.savetxt(folder / "step.dat", np.column_stack([time, out, time, load, time, drain]))
    return folder


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_step_figures_of_known_waveform(tmp_path, capsys):
    post.step(write_step(tmp_path))
    found = figures(capsys)
    assert found["undershoot_mv"] == pytest.approx(60, abs=0.5)
    assert found["recovery_ns"] == pytest.approx(50 * math.log(8), abs=3)
    assert found["release_overshoot_mv"] == pytest.approx(50, abs=0.5)
    assert found["release_settle_ns"] == pytest.approx(100 * math.log(10), abs=3)
    assert found["follower_vds_v"] == pytest.approx(0.3, abs=1e-6)


def test_step_and_release_are_told_apart(tmp_path, capsys):
    post.step(write_step(tmp_path, dip=0.03, release=0.08, release_tail=200 * NS))
    found = figures(capsys)
    assert found["undershoot_mv"] == pytest.approx(30, abs=0.5)
    assert found["release_overshoot_mv"] == pytest.approx(80, abs=0.5)
    assert found["release_settle_ns"] == pytest.approx(200 * math.log(16), abs=5)


def test_release_that_never_settles_is_nan(tmp_path, capsys):
    post.step(write_step(tmp_path, ringing=0.02))
    assert math.isnan(figures(capsys)["release_settle_ns"])


def test_step_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def write_biasloss(folder, absent=0.3, peak=1.8, tau=2 * US):
    time = np.arange(0, 80 * US + 1 * NS, 10 * NS)
    out = np.where(time < 40 * US, absent * np.minimum(time / (10 * US), 1), 0.0)
    arrived = time >= 40 * US
    out[arrived] = 1.7 + (peak - 1.7) * np.exp(-(time[arrived] - 40 * US) / tau)
    np.savetxt(folder / "biasloss.dat", np.column_stack([time, out]))
    return folder


def test_biasloss_figures_of_known_waveform(tmp_path, capsys):
    post.biasloss(write_biasloss(tmp_path))
    found = figures(capsys)
    assert found["absent_peak_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["peak_v"] == pytest.approx(1.8, abs=1e-6)
    assert found["settle_us"] == pytest.approx(2 * math.log(20), abs=0.05)


def test_biasloss_peak_while_absent_is_its_own(tmp_path, capsys):
    post.biasloss(write_biasloss(tmp_path, absent=2.9, peak=1.75))
    found = figures(capsys)
    assert found["absent_peak_v"] == pytest.approx(2.9, abs=1e-6)
    assert found["peak_v"] == pytest.approx(2.9, abs=1e-6)


def test_biasloss_garbled_file_fails(tmp_path):
    (tmp_path / "biasloss.dat").write_text("0 1.0\n1e-6 nan\n")
    with pytest.raises(MeasureError):
        post.biasloss(tmp_path)
