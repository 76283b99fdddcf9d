import os
import shutil

import numpy as np
import pytest

import prbs
from scripts import figure, run_script

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = len(prbs.prbs7()) * prbs.UNIT_INTERVAL
SETTLED = prbs.START + len(prbs.settle_bits()) * prbs.UNIT_INTERVAL
JUDGED = SETTLED + PERIOD
END = prbs.START + len(prbs.overload_pattern()) * prbs.UNIT_INTERVAL


def waveform(level=0.05, flipped=None, hold_slope=0.0, begin=0.1e-6, stop=END + 4e-9):
    """Ideal NRZ of the overload pattern with 1 ps edges, and a hold line that ramps."""
    bits = prbs.overload_pattern()
    edges = prbs.START + np.arange(len(bits)) * prbs.UNIT_INTERVAL
    levels = np.where(np.array(bits) == 1, level, -level)
    if flipped is not None:
        levels[flipped] = -levels[flipped]
    time = np.sort(np.concatenate([edges, edges + 1e-12, [begin, stop]]))
    time = time[(time >= begin) & (time <= stop)]
    index = np.clip(np.searchsorted(edges, time - 0.5e-12) - 1, 0, len(bits) - 1)
    output = levels[index]
    output[time < prbs.START] = 0.0
    hold = 0.6 + hold_slope * (time - SETTLED)
    return np.column_stack([time, output, hold])


def run_post(folder, data):
    np.savetxt(folder / "overload.txt", data)
    return run_script("benches/overload_post.py", folder)


def test_clean_pattern_gives_its_eye_and_no_errors(tmp_path):
    result = run_post(tmp_path, waveform(level=0.05))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "eye_mv") == pytest.approx(100.0, rel=1e-3)
    assert figure(result.stdout, "errors") == 0
    assert figure(result.stdout, "settle_us") == pytest.approx(JUDGED * 1e6, rel=1e-4)
    assert figure(result.stdout, "hold_v") == pytest.approx(0.6, abs=1e-6)
    assert figure(result.stdout, "hold_drift_mv") == pytest.approx(0.0, abs=1e-6)


def test_flipped_judged_bit_is_an_error(tmp_path):
    result = run_post(tmp_path, waveform(flipped=len(prbs.settle_bits()) + len(prbs.prbs7()) + 40))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "errors") == 1
    assert figure(result.stdout, "eye_mv") == pytest.approx(0.0, abs=1e-3)


def test_flipped_settling_bit_is_not_judged(tmp_path):
    result = run_post(tmp_path, waveform(flipped=len(prbs.settle_bits()) - 10))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "errors") == 0


@pytest.mark.parametrize("slope", [1e3, -2e3])
def test_hold_drift_is_signed_and_over_ten_periods(tmp_path, slope):
    result = run_post(tmp_path, waveform(hold_slope=slope))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "hold_drift_mv") == pytest.approx(slope * 10 * PERIOD * 1e3, rel=1e-3)
    judged_end = JUDGED + 2 * PERIOD
    assert figure(result.stdout, "hold_pattern_drift_mv") == pytest.approx(
        slope * (judged_end - SETTLED) * 1e3, rel=1e-3)


def test_run_that_stops_inside_the_judged_patterns_fails(tmp_path):
    result = run_post(tmp_path, waveform(stop=JUDGED + PERIOD))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_run_that_starts_inside_the_drift_window_fails(tmp_path):
    result = run_post(tmp_path, waveform(begin=SETTLED - 5 * PERIOD))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_run_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "overload_garbled.txt"), tmp_path / "overload.txt")
    result = run_script("benches/overload_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
