import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import prbs  # noqa: E402
import receiver  # noqa: E402

RUNS = os.path.join(ROOT, "build", "plots")
CONDITIONS = [(corner, temp) for corner in ("slow", "typical", "fast") for temp in (-20, 27, 85)]


def eye_diagram(path):
    data = measure.read_columns(os.path.join(RUNS, "eye", "spec", "eye", "typical", "eye.txt"), 2)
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


def run_folder(bench, corner, temp):
    return os.path.join(RUNS, "small_signal", "spec", bench, "%s_temp_%d" % (corner, temp))


STYLES = {-20: ":", 27: "-", 85: "--"}


def plot_response(axes, folder, colour, style, label):
    data = measure.read_columns(os.path.join(folder, "response.txt"), 2)
    axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), color=colour, linestyle=style, linewidth=0.9, label=label)


def finish_response(figure, axes, path, title, top, columns):
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBOhm)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlim(1e4, 1e10)
    axes.set_ylim(40, top)
    axes.legend(fontsize=6, ncol=columns, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)


def response(path):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    colours = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}
    for corner, temp in CONDITIONS:
        plot_response(axes, run_folder("ac", corner, temp), colours[corner], STYLES[temp], "%s %d C" % (corner, temp))
    finish_response(figure, axes, path, "Photocurrent to outp - outn, 12 uA mean, extracted core", 75, 3)


def response_range(path):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for folder, mean, colour in (("slow_temp_%d", "12 uA", "tab:blue"), ("slow_imean_250u_temp_%d", "250 uA", "tab:orange")):
        for temp in (-20, 27, 85):
            run = os.path.join(RUNS, "small_signal", "spec", "ac", folder % temp)
            plot_response(axes, run, colour, STYLES[temp], "%s, %d C" % (mean, temp))
    finish_response(figure, axes, path, "Photocurrent to outp - outn, slow, 12 and 250 uA mean, extracted core", 80, 2)


def noise_density(path):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, temp, colour in (("typical", 27, "tab:green"), ("fast", 85, "tab:red"), ("slow", -20, "tab:blue")):
        data = measure.read_columns(os.path.join(run_folder("noise", corner, temp), "noise_density.txt"), 2)
        axes.loglog(data[:, 0], data[:, 1] * 1e12, color=colour, label="%s %d C" % (corner, temp))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([3, 5, 10, 20, 30])
    axes.set_title("Input-referred noise density, 12 uA mean, extracted core", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def model_figures(corner):
    path = os.path.join(RUNS, "model", "spec", "model", corner, "command.log")
    figures = {}
    with open(path) as stream:
        for line in stream:
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name.strip()] = float(value)
    return figures


def bit_error_ratio(path):
    # the light's levels scale as the eye bench's 2 and 22 uA, so the mean is 0.6 of the swing
    swings = np.linspace(0.5e-6, 6e-6, 23)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour in (("slow", "tab:blue"), ("typical", "tab:green"), ("fast", "tab:red")):
        figures = model_figures(corner)
        tia = receiver.Tia(figures["a0"], 2 * np.pi * figures["w0_ghz"] * 1e9, figures["rf_ohm"],
                           figures["cin_ff"] * 1e-15, figures["bridge_ff"] * 1e-15)
        _, unit_opening, _ = receiver.eye(tia, 1.0)
        ratios = []
        for swing in swings:
            noise = np.hypot(figures["circuit_noise_ua"] * 1e-6, receiver.photodiode_noise(0.6 * swing))
            ratios.append(receiver.ber_log10(unit_opening * swing, noise))
        axes.plot(swings * 1e6, ratios, color=colour, label=corner, linestyle={"slow": "--"}.get(corner, "-"))
    axes.axhline(-12, color="gray", linewidth=0.8)
    axes.set_xlabel("photocurrent, peak-to-peak (uA)")
    axes.set_ylabel("log10 bit-error ratio")
    axes.set_ylim(-20, 0)
    axes.set_title("Model, PRBS7 at 1.25 Gb/s, parameters from the extracted core", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    eye_diagram(os.path.join(ROOT, "doc", "eye_typical.png"))
    response(os.path.join(ROOT, "doc", "response_corners.png"))
    response_range(os.path.join(ROOT, "doc", "response_range.png"))
    noise_density(os.path.join(ROOT, "doc", "noise_density.png"))
    bit_error_ratio(os.path.join(ROOT, "doc", "model_ber.png"))
