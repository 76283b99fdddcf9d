import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import prbs  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")


def eye_diagram(path):
    data = measure.read_columns(os.path.join(RUNS, "basepeak.sim.eye", "spec", "eye", "typical", "eye.txt"), 2)
    bits = prbs.pattern()[len(prbs.prbs7()):]
    start = prbs.START + len(prbs.prbs7()) * prbs.UNIT_INTERVAL
    delay, opening, errors = measure.eye(data[:, 0], data[:, 1], bits, start, prbs.UNIT_INTERVAL)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    window = 2 * prbs.UNIT_INTERVAL
    for index in range(len(bits) - 2):
        begin = start + index * prbs.UNIT_INTERVAL + delay - prbs.UNIT_INTERVAL
        keep = (data[:, 0] >= begin) & (data[:, 0] <= begin + window)
        axes.plot((data[keep, 0] - begin) * 1e12, data[keep, 1] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.4)
    axes.axvline(prbs.UNIT_INTERVAL * 1e12, color="gray", linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("PRBS7, 1.25 Gb/s, 2 to 22 uA, typical, extracted core: eye %.1f mV, %d errors" % (opening * 1e3, errors), fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def response(path):
    folder = os.path.join(RUNS, "basepeak.sim.ac", "spec", "ac", "typical_temp_27")
    data = measure.read_columns(os.path.join(folder, "response.txt"), 2)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title("Photocurrent to outp - outn, 12 uA mean, typical, extracted core", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_ylim(20 * np.log10(data[:, 1].max()) - 30, 20 * np.log10(data[:, 1].max()) + 3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    eye_diagram(os.path.join(ROOT, "doc", "eye_typical.png"))
    response(os.path.join(ROOT, "doc", "response_typical.png"))
