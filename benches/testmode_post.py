import os
import subprocess
import sys

import measure

CODE_CURRENTS = [0, 5e-6, 10e-6, 15e-6]
CLOCK_PERIOD = 20e-9
RELEASE_BEFORE = 5e-9
RELEASE_AFTER = 10e-9
LOGIC_PINS = ["freeze", "code0", "code1"]

MIDBAND = """.control
set wr_singlescale
option numdgt=9
op
ac lin 1 50e6 50e6
let zt = mag(v(outp) - v(outn))
wrdata testmode_ac.txt zt
.endc
"""


def midband_deck(text):
    """The run's own deck with the sequencer and its bridges replaced by an idle tester, for .ac.

    The pins' standard-cell buffers stay, with their inputs held low.
    """
    kept = []
    inside_control = False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside_control = True
        if inside_control:
            inside_control = word != ".endc"
            continue
        if word.startswith("a") or word == ".end":
            continue
        if word == ".model" and any(kind in line for kind in ("d_cosim", "adc_bridge", "dac_bridge")):
            continue
        kept.append(line)
    if not any(line.split()[:1] == ["xdut"] for line in kept if line.strip()):
        raise measure.MeasurementError("the run's deck has no receiver")
    kept += ["r%s_idle %s_drive 0 50" % (pin, pin) for pin in LOGIC_PINS]
    return "\n".join(kept) + "\n" + MIDBAND + ".end\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_columns(os.path.join(folder, "testmode.txt"), 5)

    with open(os.path.join(folder, "run.sp")) as stream:
        deck = midband_deck(stream.read())
    with open(os.path.join(folder, "testmode_ac.sp"), "w") as stream:
        stream.write(deck)
    result = subprocess.run(["ngspice", "-b", "testmode_ac.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasurementError("the mid-band .ac failed: %s" % result.stdout[-400:])
    midband = measure.read_value(os.path.join(folder, "testmode_ac.txt"))

    threshold = data[:, 2].max() / 2
    slope, values, settling = measure.code_slope(data[:, 0], data[:, 1], data[:, 2], threshold,
                                                 CODE_CURRENTS, CLOCK_PERIOD)
    error = measure.relative_error_pct(slope, midband)
    steps = measure.code_steps(values, CODE_CURRENTS)
    release, hold_step = measure.release_step(data[:, 0], data[:, 3], data[:, 4], data[:, 3].max() / 2,
                                              RELEASE_BEFORE, RELEASE_AFTER)

    print("zt_mid_ohm = %.2f" % midband)
    print("zt_code_ohm = %.2f" % slope)
    print("zt_error_pct = %.4f" % error)
    for code, percent in enumerate(settling):
        print("settling_code%d_pct = %.4f" % (code, abs(percent)))
    for code, step in enumerate(steps, 1):
        print("zt_step%d_ohm = %.2f" % (code, step))
    print("release_us = %.4f" % (release * 1e6))
    print("hold_step_mv = %.3f" % (hold_step * 1e3))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit("testmode: %s" % error)
