import os
import shutil

import numpy as np
import pytest

from scripts import figure, run_script

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCY = np.logspace(6, np.log10(500e6), 55)


def run_post(folder, supply, photo, frequency=FREQUENCY):
    np.savetxt(folder / "supply_vdd.txt", np.column_stack([frequency, supply]))
    np.savetxt(folder / "supply_photo.txt", np.column_stack([FREQUENCY, photo]))
    return run_script("benches/supply_post.py", folder)


def test_flat_sensitivity_is_the_output_over_the_transimpedance(tmp_path):
    result = run_post(tmp_path, np.full_like(FREQUENCY, 0.01), np.full_like(FREQUENCY, 2000.0))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "supply_ua_per_v") == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("index", [3, 50])
def test_worst_frequency_is_found_at_either_end(tmp_path, index):
    supply = np.full_like(FREQUENCY, 0.01)
    supply[index] = 0.03
    supply[53 - index] = 0.02
    photo = np.full_like(FREQUENCY, 2000.0)
    photo[index] = 1500.0
    result = run_post(tmp_path, supply, photo)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "supply_ua_per_v") == pytest.approx(20.0, rel=1e-4)
    assert figure(result.stdout, "supply_worst_mhz") == pytest.approx(FREQUENCY[index] / 1e6, rel=1e-3)


def test_runs_on_different_frequencies_fail(tmp_path):
    result = run_post(tmp_path, np.full_like(FREQUENCY, 0.01), np.full_like(FREQUENCY, 2000.0), FREQUENCY * 1.1)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_transimpedance_run_fails(tmp_path):
    np.savetxt(tmp_path / "supply_vdd.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 0.01)]))
    result = run_script("benches/supply_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_run_fails(tmp_path):
    np.savetxt(tmp_path / "supply_vdd.txt", np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 0.01)]))
    shutil.copy(os.path.join(CASES, "supply_photo_garbled.txt"), tmp_path / "supply_photo.txt")
    result = run_script("benches/supply_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_zero_transimpedance_fails(tmp_path):
    photo = np.full_like(FREQUENCY, 2000.0)
    photo[10] = 0.0
    result = run_post(tmp_path, np.full_like(FREQUENCY, 0.01), photo)
    assert result.returncode != 0
    assert " = " not in result.stdout
