import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
POLE = 1 / (2 * np.pi * 1e3 * 352e-15)
SERIES = 100.0
JUNCTION = 150e-15

DECK = """photodiode noise into a short
.temp {temp}
.include {root}/benches/photodiode.sp
iphoto 0 light dc {mean} ac 1
xphoto pd light 0 photodiode imean={mean}
vshort pd 0 0
hsense sense 0 vshort 1
rsense sense 0 1
xdummy pdd 0 photodiode_dummy
vshortd pdd 0 0
hsensed sensed 0 vshortd 1
rsensed sensed 0 1
iprobe 0 sensed dc 0 ac 1
.control
set wr_singlescale
option numdgt=9
noise v(sense) iphoto dec 5 1e6 1e10
setplot noise1
wrdata signal.txt onoise_spectrum
noise v(sensed) iprobe dec 5 1e6 1e10
setplot noise3
wrdata dummy.txt onoise_spectrum
.endc
.end
"""


def run(tmp_path, ngspice, temp, mean):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "deck.sp").write_text(DECK.format(temp=temp, root=ROOT, mean=mean))
    subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    return np.loadtxt(tmp_path / "signal.txt"), np.loadtxt(tmp_path / "dummy.txt")


def junction_share(frequency):
    """Share of the series resistor's noise that reaches the short, and of the photocurrent that does not.

    The junction capacitance closes the resistor's noise loop, so its 4kT/R shows only near
    1 / (2 pi R Cj), about 10 GHz.
    """
    product = (2 * np.pi * frequency * SERIES * JUNCTION) ** 2
    return product / (1 + product)


def resistor_density(frequency, temp):
    return 4 * BOLTZMANN * (temp + 273.15) / SERIES * junction_share(frequency)


@pytest.mark.parametrize("temp", [-20, 27, 85])
@pytest.mark.parametrize("mean", [2e-6, 12e-6])
def test_noise_is_shot_noise_shaped_by_the_poles_plus_the_series_resistor(tmp_path, ngspice, temp, mean):
    signal, _ = run(tmp_path, ngspice, temp, mean)
    frequency, density = signal[:, 0], signal[:, 1] ** 2
    shot = 2 * CHARGE * mean / (1 + (frequency / POLE) ** 2) * (1 - junction_share(frequency))
    expected = shot + resistor_density(frequency, temp)
    assert np.allclose(density, expected, rtol=0.01, atol=0)


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_dummy_is_its_series_resistor_alone(tmp_path, ngspice, temp):
    _, dummy = run(tmp_path, ngspice, temp, 12e-6)
    frequency, density = dummy[:, 0], dummy[:, 1] ** 2
    assert np.allclose(density, resistor_density(frequency, temp), rtol=0.01, atol=0)

