import math

import numpy as np
import pytest
from scipy import integrate, optimize, signal

import bench
import blocks
import measure
import prbs
import receiver
from receiver import ModelError, Tia

CHARGE = 1.602176634e-19
FREQUENCY = np.logspace(4, 10, 1201)


def design(**changes):
    values = dict(gain=14.0, pole=2 * math.pi * 200e6, rf=2900.0, cin=270e-15, bridge=0.0)
    values.update(changes)
    return Tia(**values)


# second-order tia

def test_natural_frequency_and_damping_follow_the_paper():
    tia = design()
    product = tia.rf * tia.cin
    natural = math.sqrt((tia.gain + 1) * tia.pole / product)
    damping = 0.5 * (product * tia.pole + 1) / math.sqrt((tia.gain + 1) * tia.pole * product)
    assert tia.natural_frequency() == pytest.approx(natural, rel=1e-12)
    assert tia.damping() == pytest.approx(damping, rel=1e-12)
    assert tia.natural_frequency() / (2 * math.pi) == pytest.approx(0.7809e9, rel=1e-3)
    assert tia.damping() == pytest.approx(0.2582, abs=1e-3)


def test_transimpedance_is_the_shunt_feedback_loop_with_its_bridge():
    tia = design(bridge=2e-15)
    s = 2j * np.pi * FREQUENCY
    gain = tia.gain / (1 + s / tia.pole)
    feedback = tia.rf / (1 + s * tia.rf * tia.bridge)
    expected = gain * feedback / (1 + gain + s * tia.cin * feedback)
    assert np.allclose(tia.transimpedance(FREQUENCY), expected, rtol=1e-10, atol=0)
    assert tia.dc_ohm() == pytest.approx(14 * 2900 / 15, rel=1e-12)
    assert tia.damping() > design().damping()


def test_second_order_bandwidth_and_peaking_match_closed_forms():
    tia = design()
    natural, damping = tia.natural_frequency() / (2 * math.pi), tia.damping()
    x = 1 - 2 * damping ** 2
    magnitude = np.abs(tia.transimpedance(FREQUENCY))
    peak = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert measure.bandwidth(FREQUENCY, magnitude, 1e4) == pytest.approx(natural * math.sqrt(x + math.sqrt(x ** 2 + 1)), rel=1e-3)
    assert measure.peaking_db(FREQUENCY, magnitude, 1e4) == pytest.approx(20 * math.log10(peak), abs=0.01)


def test_photodiode_pole_is_the_bench_model_transit_section():
    assert receiver.photodiode_pole() / (2 * math.pi) == pytest.approx(0.4521e9, rel=1e-3)


def test_receiver_bandwidth_is_the_first_crossing_of_the_cascade():
    tia = design()
    reference = abs(receiver.response(tia, receiver.MIDBAND))

    def excess(frequency):
        return abs(receiver.response(tia, frequency)) / reference - 1 / math.sqrt(2)

    expected = optimize.brentq(excess, 0.3e9, 1.5e9, xtol=1e3)
    assert receiver.bandwidth(tia) == pytest.approx(expected, rel=1e-3)


def test_flat_tia_leaves_the_photodiode_pole():
    flat = design(pole=2 * math.pi * 1e12, cin=1e-18)
    pole = receiver.photodiode_pole() / (2 * math.pi)
    expected = pole * math.sqrt(1 + 2 * (receiver.MIDBAND / pole) ** 2)
    assert receiver.bandwidth(flat) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("name", ["gain", "pole", "rf", "cin"])
def test_missing_or_negative_parameter_fails(name):
    with pytest.raises(ModelError):
        design(**{name: float("nan")})
    with pytest.raises(ModelError):
        design(**{name: -1.0})


# noise, snr and bit errors

def test_photodiode_noise_is_shot_noise_through_the_pole():
    frequency = np.logspace(6, 9, 200001)
    pole = receiver.photodiode_pole() / (2 * math.pi)
    density = 2 * CHARGE * 12e-6 / (1 + (frequency / pole) ** 2)
    expected = math.sqrt(integrate.trapezoid(density, frequency))
    assert receiver.photodiode_noise(12e-6) == pytest.approx(expected, rel=1e-4)
    assert receiver.photodiode_noise(12e-6) == pytest.approx(44.6e-9, rel=2e-3)
    assert receiver.photodiode_noise(3e-6) == pytest.approx(receiver.photodiode_noise(12e-6) / 2, rel=1e-12)


def test_snr_is_peak_to_peak_over_the_root_sum_square():
    assert receiver.snr(5e-6, 3e-7, 4e-7) == pytest.approx(10.0, rel=1e-12)
    assert receiver.snr(5e-6, 4e-7, 3e-7) == pytest.approx(10.0, rel=1e-12)
    with pytest.raises(ModelError):
        receiver.snr(5e-6, 0.0, 0.0)


def test_bit_error_ratio_from_the_eye_and_the_noise():
    assert receiver.ber_log10(2 * 7.0345 * 1e-7, 1e-7) == pytest.approx(-12.0, abs=0.01)
    assert receiver.ber_log10(1e-6, 1e-7) == pytest.approx(math.log10(2.8665e-7), abs=0.01)
    assert receiver.ber_log10(-1e-6, 1e-7) == pytest.approx(math.log10(0.5))
    with pytest.raises(ModelError):
        receiver.ber_log10(1e-6, 0.0)


# eye

def test_pattern_swings_by_its_peak_to_peak_about_the_mean():
    time, current = receiver.pattern_current(5e-6, 2e-12)
    assert current.max() - current.min() == pytest.approx(5e-6, rel=1e-9)
    assert current[0] == pytest.approx(0.0, abs=1e-18)
    assert time[-1] >= prbs.START + (len(prbs.pattern()) + 2) * prbs.UNIT_INTERVAL


def test_eye_of_the_photodiode_pole_alone():
    step = 0.5e-12
    time, current = receiver.pattern_current(5e-6, step)
    decay = math.exp(-step * receiver.photodiode_pole())
    output = signal.lfilter([1 - decay], [1, -decay], current)
    bits = prbs.pattern()[len(prbs.prbs7()):]
    start = prbs.START + len(prbs.prbs7()) * prbs.UNIT_INTERVAL
    _, expected, _ = measure.eye(time, output, bits, start, prbs.UNIT_INTERVAL)
    flat = design(pole=2 * math.pi * 1e12, cin=1e-18)
    _, opening, errors = receiver.eye(flat, 5e-6)
    assert opening == pytest.approx(expected, rel=5e-3)
    assert errors == 0


def test_eye_scales_with_the_swing_and_closes_when_slow():
    tia = design()
    _, small, _ = receiver.eye(tia, 2.5e-6, step=4e-12)
    _, large, _ = receiver.eye(tia, 5e-6, step=4e-12)
    assert large == pytest.approx(2 * small, rel=1e-9)
    assert 0.5 * 5e-6 < large < 5e-6
    _, closed, errors = receiver.eye(design(pole=2 * math.pi * 5e6), 5e-6, step=4e-12)
    assert closed < 0
    assert errors > 0


# plateau comparison

@pytest.mark.parametrize("high_first", [True, False])
def test_plateau_error_picks_the_larger_difference_in_either_order(high_first):
    frequency = np.array([1e7, 5e7, 1e8, 3e8, 5e8, 7e8, 9e8, 1.2e9])
    transistors = np.ones_like(frequency)
    model = np.ones_like(frequency)
    first, second = (0.5, -0.8) if high_first else (-0.5, 0.8)
    model[3] = 10 ** (first / 20)
    model[5] = 10 ** (second / 20)
    model[7] = 10 ** (3.0 / 20)
    assert receiver.plateau_error_db(frequency, model, transistors, 1e9) == pytest.approx(second, abs=1e-9)
    swapped = receiver.plateau_error_db(frequency, transistors, model, 1e9)
    assert swapped == pytest.approx(-second, abs=1e-9)


def test_plateau_error_reads_against_each_mid_band_value():
    frequency = np.array([1e7, 5e7, 1e8, 5e8, 9e8])
    transistors = np.array([2.0, 2.0, 2.0, 2.0, 2.0])
    model = np.array([1.0, 1.0, 1.0, 1.0, 1.2])
    assert receiver.plateau_error_db(frequency, model, transistors, 1e9) == pytest.approx(20 * math.log10(1.2), abs=1e-9)


def test_empty_plateau_fails():
    frequency = np.array([1e7, 5e7, 1e8])
    with pytest.raises(ModelError):
        receiver.plateau_error_db(frequency, np.ones(3), np.ones(3), 6e7)


# fit to the open-loop half

def synthetic(tia, bridge_input):
    s = 2j * np.pi * FREQUENCY
    gain = tia.gain / (1 + s / tia.pole)
    admittance = s * tia.cin + s * bridge_input * (1 + gain)
    return gain, admittance


def test_fit_recovers_a_one_pole_half():
    tia = design(pole=2 * math.pi * 220e6, cin=267e-15, bridge=0.07e-15)
    gain, admittance = synthetic(tia, 0.04e-15)
    fitted, band = blocks.fit(FREQUENCY, gain, admittance, tia.gain, tia.rf, 0.04e-15, tia.bridge)
    assert fitted.pole == pytest.approx(tia.pole, rel=1e-6)
    assert fitted.cin == pytest.approx(tia.cin, rel=1e-6)
    natural = fitted.natural_frequency() / (2 * math.pi)
    assert band[0] == pytest.approx(natural / 2, rel=1e-5)
    assert band[1] == pytest.approx(natural * 2, rel=1e-5)


def test_pole_fit_reads_only_the_band_it_is_given():
    s = 2j * np.pi * FREQUENCY
    inside = (FREQUENCY >= 0.5e9) & (FREQUENCY <= 2e9)
    gain = np.where(inside, 14 / (1 + s / (2 * math.pi * 220e6)), 14 / (1 + s / (2 * math.pi * 70e6)))
    assert blocks.fit_pole(FREQUENCY, gain, 14, (0.5e9, 2e9)) == pytest.approx(2 * math.pi * 220e6, rel=1e-6)
    assert blocks.fit_pole(FREQUENCY, gain, 14, (1e6, 0.3e9)) == pytest.approx(2 * math.pi * 70e6, rel=1e-6)


def test_dc_value_takes_the_first_point():
    frequency = np.array([1e4, 1e6, 1e8])
    assert blocks.dc_value(frequency, np.array([14.1 + 0j, 12.0, 5.0]), "gain") == pytest.approx(14.1)
    with pytest.raises(ModelError):
        blocks.dc_value(frequency * 100, np.array([14.1 + 0j, 12.0, 5.0]), "gain")
    with pytest.raises(ModelError):
        blocks.dc_value(frequency, np.array([-14.1 + 0j, 12.0, 5.0]), "gain")
    with pytest.raises(ModelError):
        blocks.dc_value(frequency, np.array([14.1 + 3j, 12.0, 5.0]), "gain")


def test_capacitance_that_reads_negative_fails():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(ModelError):
        blocks.fit_capacitance(FREQUENCY, -s * 1e-13, np.full(len(FREQUENCY), 14.0), 0.0, (1e8, 1e9))


# simulation output

NETLIST = """* extracted
.subckt core pd pdd fbp fbn tia_p tia_n lpp lpn freeze vcas vbp vbn vdd vss
Cw1 pd tia_p 4.022e-17
Cw2 tia_p fbp
+ 2.709e-17
Cw3 pd vss 3e-15
Cw4 fbn tia_p 2.5e-17
Cw5 pdd fbp 1.1e-15
Cw6 tia_n tia_p 2.2e-15
Cw7 pd fbn 3e-16
X1 pd tia_p vss sky130_fd_pr__res_high_po_1p41 l=11
.ends core
.subckt other pd tia_p
C1 pd tia_p 1p
.ends other
"""


def test_bridge_is_read_from_the_core_alone():
    assert blocks.coupling(NETLIST, "core", ("pd", "fbp"), "tia_p") == pytest.approx(0.06731e-15, rel=1e-9)
    assert blocks.coupling(NETLIST, "core", ("pd",), "tia_p") == pytest.approx(0.04022e-15, rel=1e-9)


def test_couplings_between_the_halves_are_read_apart_from_the_bridge():
    inputs = sum(blocks.coupling(NETLIST, "core", ("pd", "fbp"), net) for net in ("pdd", "fbn"))
    assert inputs == pytest.approx(1.4e-15, rel=1e-9)
    assert blocks.coupling(NETLIST, "core", ("tia_p",), "tia_n") == pytest.approx(2.2e-15, rel=1e-9)
    assert blocks.coupling(NETLIST, "core", ("tia_n",), "tia_p") == pytest.approx(2.2e-15, rel=1e-9)


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("4.022e-17", "4.0x22"),
    NETLIST.replace(".subckt core", ".subckt shell"),
    NETLIST.replace(".ends core", ""),
    "",
])
def test_garbled_or_missing_netlist_fails(netlist):
    with pytest.raises(ModelError):
        blocks.coupling(netlist, "core", ("pd", "fbp"), "tia_p")


def test_spice_numbers_take_their_suffixes():
    assert blocks.spice_number("5f") == pytest.approx(5e-15)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("2.709e-17") == pytest.approx(2.709e-17)
    with pytest.raises(ModelError):
        blocks.spice_number("five")


def write_open_loop(path, rows):
    np.savetxt(path, rows)
    return str(path)


def open_loop_rows():
    tia = design(pole=2 * math.pi * 220e6)
    gain, admittance = synthetic(tia, 0.0)
    return np.column_stack([FREQUENCY, gain.real, gain.imag, admittance.real, admittance.imag,
                            np.full(len(FREQUENCY), 2900.0), np.zeros(len(FREQUENCY))])


def test_open_loop_file_is_read(tmp_path):
    frequency, gain, admittance, feedback = blocks.read_open_loop(write_open_loop(tmp_path / "open_loop.txt", open_loop_rows()))
    assert frequency[0] == pytest.approx(1e4)
    assert abs(gain[0]) == pytest.approx(14.0, rel=1e-6)
    assert feedback[0] == pytest.approx(2900.0)


def test_missing_open_loop_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        blocks.read_open_loop(str(tmp_path / "open_loop.txt"))


def test_garbled_open_loop_file_fails(tmp_path):
    rows = open_loop_rows()
    rows[100, 1] = np.nan
    with pytest.raises(measure.MeasurementError):
        blocks.read_open_loop(write_open_loop(tmp_path / "nan.txt", rows))
    with pytest.raises(measure.MeasurementError):
        blocks.read_open_loop(write_open_loop(tmp_path / "short.txt", open_loop_rows()[:, :5]))
    path = tmp_path / "cut.txt"
    path.write_text("1e4 14.0 0.0 1e-9\n")
    with pytest.raises(measure.MeasurementError):
        blocks.read_open_loop(str(path))


RAW = """Title: noise
Plotname: Integrated Noise
Flags: real
No. Variables: 1
No. Points: 1
Variables:
\t0\tv(onoise_total)\tvoltage
Values:
 0\t5.5e-04
"""


def test_noise_is_referred_by_the_mid_band_transimpedance(tmp_path):
    (tmp_path / "noise_mid.txt").write_text(" 5.0e+07  2.2e+03\n")
    (tmp_path / "noise_total.raw").write_text(RAW)
    noise = blocks.read_noise(str(tmp_path / "noise_mid.txt"), str(tmp_path / "noise_total.raw"))
    assert noise == pytest.approx(0.25e-6, rel=1e-9)


@pytest.mark.parametrize("raw", ["", RAW.replace("onoise_total", "inoise_total"), RAW.replace("5.5e-04", "0.0"),
                                 RAW.replace("5.5e-04", "nan")])
def test_missing_or_garbled_noise_fails(tmp_path, raw):
    (tmp_path / "noise_mid.txt").write_text(" 5.0e+07  2.2e+03\n")
    if raw:
        (tmp_path / "noise_total.raw").write_text(raw)
    with pytest.raises((ModelError, measure.MeasurementError)):
        blocks.read_noise(str(tmp_path / "noise_mid.txt"), str(tmp_path / "noise_total.raw"))


def test_simulator_error_in_the_log_fails(tmp_path):
    log = tmp_path / "ac.log"
    log.write_text("Circuit: receiver\nError: unknown subckt: xdut core\n")
    with pytest.raises(ModelError):
        bench.check_log(str(log))
    log.write_text("Warning : current source i.xtester.iforce has non-increasing PWL time points.\nNo. of Data Rows : 601\n")
    bench.check_log(str(log))


# decks

def test_decks_take_the_corner_netlist_in_place_of_their_own_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = bench.prepare("benches/ac.sp", str(header), str(netlist))
    lines = deck.splitlines()
    assert lines[0].startswith("receiver small-signal response")
    assert lines[1:3] == [".include %s" % header, ".include %s" % netlist]
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert "xsignal pd fbp tia_p vcas vbp vdd vss tia_half" not in deck
    assert ".subckt basepeak vdd vss pd pdd outp outn iref freeze code0 code1" in deck
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    assert controls and all(lines[index + 1] == "set num_threads=1" for index in controls)
    noise = bench.prepare("model/noise.sp", str(header), str(netlist), {"mean": 3e-6})
    assert ".param mean=3e-06" in noise.splitlines()
