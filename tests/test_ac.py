import math

import numpy as np
import pytest

import measure

FREQUENCY = np.logspace(4, 10, 601)


def band_pass(frequency, low=0.4e6, high=0.8e9):
    s = 1j * frequency
    return 2000 * (s / low) / (1 + s / low) / (1 + s / high)


def second_order(frequency, natural=1e9, damping=0.5):
    s = 1j * frequency / natural
    return 2000 / (1 + 2 * damping * s + s ** 2)


def test_band_pass_reads_its_corners():
    gain = np.abs(band_pass(FREQUENCY))
    assert measure.bandwidth(FREQUENCY, gain, 50e6) == pytest.approx(0.8e9, rel=0.01)
    assert measure.low_cutoff(FREQUENCY, gain, 50e6) == pytest.approx(0.4e6, rel=0.01)
    fine = np.logspace(6, 9, 30001)
    expected = 20 * math.log10(np.abs(band_pass(fine)).max() / abs(band_pass(50e6)))
    assert measure.peaking_db(FREQUENCY, gain, 50e6) == pytest.approx(expected, abs=0.002)


def test_second_order_bandwidth_and_peaking_match_closed_forms():
    damping = 0.5
    gain = np.abs(second_order(FREQUENCY, damping=damping))
    x = 1 - 2 * damping ** 2
    expected_bandwidth = 1e9 * math.sqrt(x + math.sqrt(x ** 2 + 1))
    expected_peak = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert measure.bandwidth(FREQUENCY, gain, 50e6) == pytest.approx(expected_bandwidth, rel=0.005)
    assert measure.peaking_db(FREQUENCY, gain, 50e6) == pytest.approx(20 * math.log10(expected_peak), abs=0.02)


def test_dip_that_recovers_gives_the_first_crossing():
    frequency = np.array([1e7, 5e7, 2e8, 5e8, 6e8, 7e8, 9e8, 1.1e9, 1.3e9, 2e9])
    gain = np.array([1.0, 1.0, 0.9, 0.75, 0.65, 0.6, 0.85, 0.9, 0.5, 0.1])
    first = measure.bandwidth(frequency, gain, 5e7)
    assert 5e8 < first < 6e8
    level = 1 / math.sqrt(2)
    weight = (0.75 - level) / (0.75 - 0.65)
    assert first == pytest.approx(math.exp(math.log(5e8) + weight * math.log(6e8 / 5e8)), rel=1e-9)


def test_low_cutoff_takes_the_highest_crossing_below_mid_band():
    frequency = np.array([1e4, 1e5, 1e6, 2e6, 5e6, 5e7])
    gain = np.array([0.1, 0.8, 0.5, 0.9, 1.0, 1.0])
    assert 1e6 < measure.low_cutoff(frequency, gain, 5e7) < 2e6


def test_peaking_reads_the_larger_of_two_bumps_in_either_order():
    frequency = np.logspace(5, 10, 11)
    low_bump = np.ones(11)
    low_bump[2], low_bump[8] = 1.2, 1.1
    high_bump = np.ones(11)
    high_bump[2], high_bump[8] = 1.1, 1.2
    for gain in (low_bump, high_bump):
        assert measure.peaking_db(frequency, gain, 1e7) == pytest.approx(20 * math.log10(1.2), rel=1e-9)


def test_response_that_never_falls_fails():
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth(FREQUENCY, np.ones_like(FREQUENCY), 50e6)


def test_garbled_response_fails():
    gain = np.abs(band_pass(FREQUENCY))
    gain[300] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth(FREQUENCY, gain, 50e6)
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth(FREQUENCY[::-1], gain, 50e6)


def test_missing_response_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(str(tmp_path / "response.txt"), 2)


def test_post_prints_nothing_when_the_loop_leaves_no_low_cutoff(tmp_path):
    from scripts import run_script

    flat = np.abs(band_pass(FREQUENCY, low=1e-3))
    np.savetxt(tmp_path / "response.txt", np.column_stack([FREQUENCY, flat]))
    result = run_script("benches/ac_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
