import numpy as np
import pytest

import measure

PERIOD = 20e-9
CURRENTS = [0, 5e-6, 10e-6, 15e-6]


def staircase(slope, offset=0.01, tau=1e-9, codes=CURRENTS, lead=80e-9):
    """Output steps every four cycles with a strobe in each step's last cycle."""
    time = np.arange(0, lead + 4 * len(codes) * PERIOD + 40e-9, 0.1e-9)
    output = np.full_like(time, offset)
    strobe = np.zeros_like(time)
    for index, current in enumerate(codes):
        begin = lead + 4 * index * PERIOD
        previous = codes[index - 1] if index else 0.0
        after = time >= begin
        output[after] = offset + slope * (previous + (current - previous) * (1 - np.exp(-(time[after] - begin) / tau)))
        window = (time >= begin + 3 * PERIOD) & (time < begin + 4 * PERIOD)
        strobe[window] = 1.8
    return time, output, strobe


def test_slope_is_the_transimpedance():
    slope, values, settling = measure.code_slope(*staircase(2000.0), 0.9, CURRENTS, PERIOD)
    assert slope == pytest.approx(2000.0, rel=1e-6)
    assert values[3] - values[0] == pytest.approx(2000.0 * 15e-6, rel=1e-6)
    assert np.all(np.abs(settling) < 1e-6)


def test_error_against_midband():
    slope, _, _ = measure.code_slope(*staircase(1900.0), 0.9, CURRENTS, PERIOD)
    assert measure.relative_error_pct(slope, 2000.0) == pytest.approx(5.0, rel=1e-6)
    assert measure.relative_error_pct(2 * slope, 2000.0) == pytest.approx(90.0, rel=1e-6)


def test_inverted_output_is_a_large_error():
    slope, _, _ = measure.code_slope(*staircase(-2000.0), 0.9, CURRENTS, PERIOD)
    assert measure.relative_error_pct(slope, 2000.0) == pytest.approx(200.0, rel=1e-6)


def test_slow_step_shows_in_settling():
    # settling over the cycle before the strobe's middle, 50 to 70 ns after the step
    slope, _, settling = measure.code_slope(*staircase(2000.0, tau=30e-9), 0.9, CURRENTS, PERIOD)
    expected = 100 * (np.exp(-50 / 30) - np.exp(-70 / 30))
    assert settling[1] == pytest.approx(expected, rel=0.05)
    assert settling[0] == pytest.approx(0, abs=1e-9)


def test_missing_strobe_fails():
    time, output, strobe = staircase(2000.0)
    strobe[time > 300e-9] = 0
    with pytest.raises(measure.MeasurementError):
        measure.code_slope(time, output, strobe, 0.9, CURRENTS, PERIOD)


def test_no_reference_fails():
    with pytest.raises(measure.MeasurementError):
        measure.relative_error_pct(2000.0, 0.0)


def test_single_value_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 5.0e+07  2.1e+03\n")
    assert measure.read_value(str(path)) == pytest.approx(2100.0)
    path.write_text(" 5.0e+07  nan\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_value(str(path))
    with pytest.raises(measure.MeasurementError):
        measure.read_value(str(tmp_path / "none.txt"))


RUN_DECK = """.include cells.spice
xdut vdd 0 pd pdd outp outn iref freeze code0 code1 basepeak
ainputs [clock reset_n test] [clock_d reset_d test_d] logic_in
.model logic_in adc_bridge(in_low=0.9 in_high=0.9)
asequencer [clock_d reset_d test_d] [freeze_d code1_d code0_d strobe_d] null sequencer_model
.model sequencer_model d_cosim(simulation="ivlng" sim_args=["./cosim"])
.model nch nmos
.control
tran 0.2n 5u
.endc
.end
"""


def test_midband_deck_drops_the_sequencer_and_idles_the_pins():
    import testmode_post

    deck = testmode_post.midband_deck(RUN_DECK)
    lines = deck.splitlines()
    assert not any(line.startswith(("asequencer", "ainputs")) for line in lines)
    assert not any("d_cosim" in line or "adc_bridge" in line for line in lines)
    assert ".model nch nmos" in lines
    assert "tran 0.2n 5u" not in deck
    assert "ac lin 1 50e6 50e6" in deck
    for pin in ("freeze", "code0", "code1"):
        assert "r%s_idle %s_drive 0 50" % (pin, pin) in lines
    assert lines[-1] == ".end"
    assert deck.count(".control") == 1


def test_midband_deck_needs_the_receiver():
    import testmode_post

    with pytest.raises(measure.MeasurementError):
        testmode_post.midband_deck(RUN_DECK.replace("xdut", "xother"))


def test_code_steps_follow_a_bending_output():
    steps = measure.code_steps([0.0, 0.010, 0.0205, 0.0315], CURRENTS)
    assert steps == pytest.approx([2000.0, 2100.0, 2200.0])
    assert measure.code_steps([0.0315, 0.0205, 0.010, 0.0], CURRENTS)[0] == pytest.approx(-2200.0)


def test_code_steps_need_distinct_currents():
    with pytest.raises(measure.MeasurementError):
        measure.code_steps([0.0, 0.01, 0.02, 0.03], [0, 5e-6, 5e-6, 15e-6])


def freeze_release(step, edge=100e-9, fall=0.2e-9):
    time = np.arange(0, 200e-9, 0.5e-9)
    freeze = np.interp(time, [0, edge - fall / 2, edge + fall / 2, 1], [1.8, 1.8, 0, 0])
    hold = np.where(time < edge + 1e-9, 0.7, 0.7 + step) + 1e-6 * time
    return time, freeze, hold


@pytest.mark.parametrize("step", [0.012, -0.024])
def test_release_step_reads_the_hold_jump_with_its_sign(step):
    time, freeze, hold = freeze_release(step)
    edge, change = measure.release_step(time, freeze, hold, 0.9, 5e-9, 10e-9)
    assert edge == pytest.approx(100e-9, abs=1e-12)
    assert change == pytest.approx(step + 1e-6 * 15e-9, rel=1e-6)


def test_release_step_takes_the_last_release():
    time, freeze, hold = freeze_release(0.012)
    freeze[(time > 20e-9) & (time < 40e-9)] = 0.0
    edge, _ = measure.release_step(time, freeze, hold, 0.9, 5e-9, 10e-9)
    assert edge == pytest.approx(100e-9, abs=1e-12)


def test_release_step_fails_without_a_release():
    time, freeze, hold = freeze_release(0.012)
    with pytest.raises(measure.MeasurementError):
        measure.release_step(time, np.full_like(time, 1.8), hold, 0.9, 5e-9, 10e-9)


def test_release_step_fails_when_the_run_ends_too_soon():
    time, freeze, hold = freeze_release(0.012)
    keep = time < 105e-9
    with pytest.raises(measure.MeasurementError):
        measure.release_step(time[keep], freeze[keep], hold[keep], 0.9, 5e-9, 10e-9)


def test_testmode_post_fails_on_the_old_three_column_run(tmp_path):
    from scripts import run_script

    time, output, strobe = staircase(2000.0)
    np.savetxt(tmp_path / "testmode.txt", np.column_stack([time, output, strobe]))
    result = run_script("benches/testmode_post.py", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_window_mean_of_a_ramp_on_an_uneven_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    signal = 2.0 * time + 1.0
    assert measure.window_mean(time, signal, 0.5, 6.0) == pytest.approx(2.0 * 3.25 + 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, signal, 0.5, 11.0)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, signal, 3.0, 3.0)
