import os

import numpy as np
import pytest

import measure
from scripts import figure, run_script


def rise(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_first_order_rise_reaches_ninety_percent_at_tau_ln10():
    time = np.linspace(0, 5e-6, 20001)
    current = rise(time, 1e-6, 0.2e-6, 10e-6)
    assert measure.settle_time(time, current, 10e-6) == pytest.approx(1e-6 + 0.2e-6 * np.log(10), rel=1e-3)


def test_stuck_bias_never_settles_instead_of_starting_at_once():
    time = np.linspace(0, 5e-6, 2001)
    leakage = 1e-12 * time / time[-1]
    assert measure.settle_time(time, leakage, 10e-6) == float("inf")


def test_overshoot_counts_until_the_last_dip():
    time = np.linspace(0, 5e-6, 50001)
    current = 10e-6 * (1 + 4 * np.exp(-time / 0.1e-6) * np.cos(2 * np.pi * time / 0.4e-6))
    ready = measure.settle_time(time, current, 10e-6)
    assert np.all(current[time >= ready + 1e-9] >= 9e-6)
    assert np.any(current[(time < ready) & (time > ready - 0.2e-6)] < 9e-6)


def test_zero_operating_point_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, np.zeros_like(time), 0.0)


def write_case(folder, name, start, tau_n, tau_p, supply_ramp):
    time = np.linspace(0, 5e-6, 5001)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8 if supply_ramp else np.full_like(time, 1.8)
    rows = np.column_stack([time, supply, rise(time, start, tau_n, 10e-6), rise(time, start, tau_p, 10e-6)])
    np.savetxt(os.path.join(folder, "startup_%s.txt" % name), rows)


def run_post(folder, *options):
    return run_script("benches/startup_post.py", folder, *options)


@pytest.mark.parametrize("slow_case", ["ramp", "held"])
def test_slower_case_is_reported(tmp_path, slow_case):
    np.savetxt(tmp_path / "startup_op.txt", [[0.0, 10e-6, 10e-6]])
    slow, fast = 0.5e-6, 0.1e-6
    write_case(tmp_path, "ramp", 0.9e-6, slow if slow_case == "ramp" else fast, fast, True)
    write_case(tmp_path, "held", 10e-9, fast, slow if slow_case == "held" else fast, False)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = slow * np.log(10)
    assert figure(result.stdout, "t_start_us") == pytest.approx(expected * 1e6, rel=0.02)


def test_missing_run_fails(tmp_path):
    np.savetxt(tmp_path / "startup_op.txt", [[0.0, 10e-6, 10e-6]])
    write_case(tmp_path, "ramp", 0.9e-6, 0.1e-6, 0.1e-6, True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout


def test_stuck_held_run_reads_above_the_limit(tmp_path):
    np.savetxt(tmp_path / "startup_op.txt", [[0.0, 10e-6, 10e-6]])
    write_case(tmp_path, "ramp", 0.9e-6, 0.1e-6, 0.1e-6, True)
    write_case(tmp_path, "held", 10e-9, 0.1e-6, 0.1e-6, False)
    stuck = np.loadtxt(tmp_path / "startup_held.txt")
    stuck[:, 2:] = 1e-12
    np.savetxt(tmp_path / "startup_held.txt", stuck)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "t_start_us") == pytest.approx(5.0 - 0.01, rel=1e-3)
    assert "not settled" in result.stdout


def test_run_shorter_than_the_limit_fails(tmp_path):
    np.savetxt(tmp_path / "startup_op.txt", [[0.0, 10e-6, 10e-6]])
    write_case(tmp_path, "ramp", 0.9e-6, 0.1e-6, 0.1e-6, True)
    write_case(tmp_path, "held", 10e-9, 0.1e-6, 0.1e-6, False)
    short = np.loadtxt(tmp_path / "startup_held.txt")
    np.savetxt(tmp_path / "startup_held.txt", short[short[:, 0] < 1.5e-6])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout


def test_ramp_only_reads_the_ramp_alone(tmp_path):
    np.savetxt(tmp_path / "startup_op.txt", [[0.0, 10e-6, 10e-6]])
    write_case(tmp_path, "ramp", 0.9e-6, 0.3e-6, 0.1e-6, True)
    result = run_post(tmp_path, "--ramp-only")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "t_start_us") == pytest.approx(0.3 * np.log(10), rel=0.02)
    assert "startup_held" not in result.stdout
