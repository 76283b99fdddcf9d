import os

import numpy as np
import pytest

from scripts import figure, run_script

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def run_post(folder, mean, offset):
    np.savetxt(folder / "balance_range.txt", np.column_stack([mean, offset, 0.5 + 0 * mean]))
    return run_script("benches/balance_range_post.py", folder)


@pytest.mark.parametrize("sign", [1, -1])
def test_range_ends_where_the_offset_first_leaves_5_mv(tmp_path, sign):
    mean = np.linspace(0, 300e-6, 301)
    offset = sign * np.where(mean < 60e-6, 0.1e-3, 0.1e-3 + (mean - 60e-6) * 1e3)
    result = run_post(tmp_path, mean, offset)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "range_ua") == pytest.approx(64.9, rel=1e-3)
    assert figure(result.stdout, "range_beyond_sweep") == 0


def test_steeper_offset_gives_a_shorter_range(tmp_path):
    mean = np.linspace(0, 300e-6, 301)
    offset = np.where(mean < 60e-6, 0.1e-3, 0.1e-3 + (mean - 60e-6) * 2e3)
    result = run_post(tmp_path, mean, offset)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "range_ua") == pytest.approx(62.45, rel=1e-3)


def test_range_beyond_the_sweep_reads_as_its_end_and_a_bound(tmp_path):
    mean = np.linspace(0, 300e-6, 301)
    result = run_post(tmp_path, mean, 1e-3 * np.ones_like(mean))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "range_ua") == pytest.approx(300.0)
    assert figure(result.stdout, "range_beyond_sweep") == 1


def test_offset_out_of_range_in_the_dark_fails(tmp_path):
    mean = np.linspace(0, 300e-6, 301)
    result = run_post(tmp_path, mean, 6e-3 * np.ones_like(mean))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_garbled_sweep_fails(tmp_path):
    with open(os.path.join(CASES, "balance_range_garbled.txt")) as stream:
        (tmp_path / "balance_range.txt").write_text(stream.read())
    result = run_script("benches/balance_range_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
