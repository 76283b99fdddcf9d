import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks
import measure
import receiver
from receiver import ModelError

# 5 uA peak-to-peak with the eye bench's extinction (2 and 22 uA), so 0.5 and 5.5 uA
PEAK_TO_PEAK = 5e-6
MEAN = 3e-6

BRIDGE_INPUTS = ("pd", "fbp")
DUMMY_INPUTS = ("pdd", "fbn")
OUTPUT = "tia_p"


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def expand(path, held, seen=()):
    """Lines of a deck file with the project's includes inlined, and those whose subcircuits
    the netlist already holds dropped, as signoff does with its own decks."""
    if path in seen:
        raise ModelError("%s includes itself" % path)
    with open(path) as stream:
        text = stream.read()
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match is None:
            lines.append(line)
            continue
        name = match.group(1).strip("\"'")
        target = name if os.path.isabs(name) else os.path.join(ROOT, name)
        if not os.path.isfile(target):
            raise ModelError("%s includes %s, which does not exist" % (path, name))
        with open(target) as stream:
            defined = subcircuits(stream.read())
        if defined and defined <= held:
            continue
        lines.extend(expand(target, held, seen + (path,)))
    return lines


def prepare(source, header, netlist, parameters=None):
    """A deck from one of the project's, with the corner's header and netlist in place of its
    own cells, and one thread for every control block."""
    with open(netlist) as stream:
        held = subcircuits(stream.read())
    lines = expand(os.path.join(ROOT, source), held)
    deck = [lines[0], ".include %s" % header, ".include %s" % netlist]
    for name, value in (parameters or {}).items():
        deck.append(".param %s=%.9g" % (name, value))
    for line in lines[1:]:
        deck.append(line)
        if line.strip().lower() == ".control":
            deck.append("set num_threads=1")
    return "\n".join(deck) + "\n"


def check_log(path):
    with open(path) as stream:
        for line in stream:
            if re.match(r"\s*error\b", line, re.I):
                raise ModelError("%s: %s" % (os.path.basename(path), line.strip()))


def simulate(name, source, folder, header, netlist, outputs, parameters=None):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as stream:
        stream.write(prepare(source, header, netlist, parameters))
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError("%s: ngspice exited with %d, see %s" % (name, result.returncode, log))
    check_log(log)
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise ModelError("%s: ngspice wrote no %s" % (name, output))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError("%s is not set" % name)
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ModelError("no file %s" % path)

    # block runs
    simulate("open_loop", "model/open_loop.sp", folder, header, netlist, ["open_loop.txt"])
    simulate("noise", "model/noise.sp", folder, header, netlist, ["noise_mid.txt", "noise_total.raw"], {"mean": MEAN})

    # the receiver's own response
    simulate("ac", "benches/ac.sp", folder, header, netlist, ["response.txt"])

    # parameters
    with open(netlist) as stream:
        text = stream.read()
    bridge_input = blocks.coupling(text, "core", ("pd",), OUTPUT)
    bridge = blocks.coupling(text, "core", BRIDGE_INPUTS, OUTPUT)
    input_coupling = sum(blocks.coupling(text, "core", BRIDGE_INPUTS, net) for net in DUMMY_INPUTS)
    output_coupling = blocks.coupling(text, "core", (OUTPUT,), "tia_n")
    frequency, gain, admittance, feedback = blocks.read_open_loop(os.path.join(folder, "open_loop.txt"))
    dc_gain = blocks.dc_value(frequency, gain, "the open-loop gain")
    rf = blocks.dc_value(frequency, feedback, "RF")
    tia, band = blocks.fit(frequency, gain, admittance, dc_gain, rf, bridge_input, bridge)
    circuit_noise = blocks.read_noise(os.path.join(folder, "noise_mid.txt"), os.path.join(folder, "noise_total.raw"))

    # model against the transistors
    data = measure.read_columns(os.path.join(folder, "response.txt"), 2)
    ac_frequency, transistors = data[:, 0], data[:, 1]
    transistor_bw = measure.bandwidth(ac_frequency, transistors, receiver.MIDBAND)
    model_bw = receiver.bandwidth(tia)
    model = np.abs(receiver.response(tia, ac_frequency))
    plateau = receiver.plateau_error_db(ac_frequency, model, transistors, transistor_bw)

    # noise and eye at 5 uA peak-to-peak
    photodiode_noise = receiver.photodiode_noise(MEAN)
    total_noise = math.hypot(photodiode_noise, circuit_noise)
    _, opening, errors = receiver.eye(tia, PEAK_TO_PEAK)

    figures = [
        ("bw_error_pct", "%.3f", 100 * abs(model_bw / transistor_bw - 1)),
        ("model_bw_ghz", "%.5f", model_bw / 1e9),
        ("transistor_bw_ghz", "%.5f", transistor_bw / 1e9),
        ("plateau_error_db", "%.3f", plateau),
        ("model_peaking_db", "%.3f", receiver.peaking_db(tia)),
        ("a0", "%.4f", tia.gain),
        ("w0_ghz", "%.5f", tia.pole / (2 * math.pi * 1e9)),
        ("rf_ohm", "%.2f", tia.rf),
        ("cin_ff", "%.2f", tia.cin * 1e15),
        ("bridge_ff", "%.4f", tia.bridge * 1e15),
        ("input_coupling_ff", "%.3f", input_coupling * 1e15),
        ("output_coupling_ff", "%.3f", output_coupling * 1e15),
        ("zeta", "%.4f", tia.damping()),
        ("fn_ghz", "%.5f", tia.natural_frequency() / (2 * math.pi * 1e9)),
        ("fit_low_ghz", "%.4f", band[0] / 1e9),
        ("fit_high_ghz", "%.4f", band[1] / 1e9),
        ("zt_ohm", "%.1f", tia.dc_ohm()),
        ("imean_ua", "%.2f", MEAN * 1e6),
        ("pd_noise_ua", "%.4f", photodiode_noise * 1e6),
        ("circuit_noise_ua", "%.4f", circuit_noise * 1e6),
        ("snr_5ua", "%.3f", receiver.snr(PEAK_TO_PEAK, photodiode_noise, circuit_noise)),
        ("eye_ua", "%.4f", opening * 1e6),
        ("eye_errors", "%d", errors),
        ("ber_log10", "%.2f", receiver.ber_log10(opening, total_noise)),
    ]
    for name, form, value in figures:
        if not math.isfinite(value):
            raise ModelError("%s is not a number" % name)
    for name, form, value in figures:
        print(("%s = " + form) % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasurementError, OSError) as error:
        sys.exit("model: %s" % error)
