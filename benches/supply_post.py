import os
import sys

import numpy as np

import measure

LOWEST = 1e6
HIGHEST = 500e6


def worst_sensitivity(supply, photo):
    """Largest input-referred supply sensitivity in A/V over the band, and its frequency.

    Each run holds frequency and the magnitude of the differential output, per volt on vdd and
    per amp of photocurrent.
    """
    if supply.shape != photo.shape or not np.allclose(supply[:, 0], photo[:, 0], rtol=1e-9, atol=0):
        raise measure.MeasurementError("the two runs have different frequencies")
    frequency = supply[:, 0]
    band = (frequency >= LOWEST * (1 - 1e-9)) & (frequency <= HIGHEST * (1 + 1e-9))
    if frequency[0] > LOWEST * (1 + 1e-9) or frequency[-1] < HIGHEST * (1 - 1e-9):
        raise measure.MeasurementError("the sweep does not cover %g to %g Hz" % (LOWEST, HIGHEST))
    if not np.all(photo[band, 1] > 0):
        raise measure.MeasurementError("no transimpedance at some frequency")
    sensitivity = supply[band, 1] / photo[band, 1]
    index = int(np.argmax(sensitivity))
    return float(sensitivity[index]), float(frequency[band][index])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = measure.read_columns(os.path.join(folder, "supply_vdd.txt"), 2)
    photo = measure.read_columns(os.path.join(folder, "supply_photo.txt"), 2)
    worst, frequency = worst_sensitivity(supply, photo)
    print("supply_ua_per_v = %.4f" % (worst * 1e6))
    print("supply_worst_mhz = %.3f" % (frequency / 1e6))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit("supply: %s" % error)
