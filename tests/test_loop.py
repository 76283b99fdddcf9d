import os
import shutil
import subprocess

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def two_pole(frequency, gain=99.0099, first=1e3, second=1e5):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_probe_recovers_a_known_loop(tmp_path, ngspice):
    shutil.copy(os.path.join(CASES, "known_loop.sp"), tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run([ngspice, "-b", "known_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, gain = measure.return_ratio(measure.read_probe(str(tmp_path / "loop_voltage.txt")),
                                           measure.read_probe(str(tmp_path / "loop_current.txt")))
    assert np.max(np.abs(gain / two_pole(frequency) - 1)) < 1e-4
    crossover, margin = measure.phase_margin(frequency, gain)
    expected_crossover, expected_margin = measure.phase_margin(frequency, two_pole(frequency))
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert 50 < margin < 55


def test_margin_of_a_single_pole_is_ninety_degrees():
    frequency = np.logspace(0, 8, 801)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    crossover, margin = measure.phase_margin(frequency, gain)
    assert crossover == pytest.approx(1e6, rel=1e-2)
    assert margin == pytest.approx(90.0, abs=0.2)


def test_positive_feedback_fails():
    frequency = np.logspace(0, 8, 801)
    gain = -1000 / (1 + 1j * frequency / 1e3)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, gain)


def test_three_poles_can_read_a_negative_margin():
    frequency = np.logspace(0, 8, 1601)
    s = 1j * frequency / 1e4
    gain = 100 / (1 + s) ** 3
    _, margin = measure.phase_margin(frequency, gain)
    crossing = np.sqrt(100 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(crossing)), abs=0.5)
    assert margin < 0


def test_late_recrossing_is_taken():
    frequency = np.logspace(0, 9, 1801)
    gain = two_pole(frequency, 10.0, 1e2, 1e9)
    bump = 5.0 / (1 + ((frequency - 1e5) / 2e4) ** 2)
    early, _ = measure.phase_margin(frequency, gain)
    late, _ = measure.phase_margin(frequency, gain + bump)
    assert early == pytest.approx(995, rel=0.02)
    assert late > 1e5


def test_mismatched_runs_fail():
    frequency = np.logspace(0, 3, 4)
    run = (frequency, np.zeros(4, complex), np.ones(4, complex))
    other = (frequency * 2, np.zeros(4, complex), np.ones(4, complex))
    with pytest.raises(measure.MeasurementError):
        measure.return_ratio(run, other)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 3, 4)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, np.full(4, 10.0 + 0j))


def test_gain_at_reads_one_frequency_of_the_sweep():
    frequency = np.logspace(7, 10, 301)
    gain = 15 / (1 + 1j * frequency / 2e8)
    assert measure.gain_at(frequency, gain, 2e7) == pytest.approx(15 / np.sqrt(1.01), rel=1e-3)
    assert measure.gain_at(frequency, gain, 2e8) == pytest.approx(15 / np.sqrt(2), rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.gain_at(frequency, gain, 1e6)


def test_failed_margin_names_its_loop():
    import loop_post

    frequency = np.logspace(3, 9, 241)
    with pytest.raises(measure.MeasurementError, match="balancing loop"):
        loop_post.margin("balancing", frequency, np.full(241, 1e-4 + 0j))
    _, margin = loop_post.margin("tia", frequency, 1000 / (1 + 1j * frequency / 1e3))
    assert margin == pytest.approx(90.0, abs=0.5)
