import os
import sys

import numpy as np

import measure

LIMIT = 5e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_columns(os.path.join(folder, "balance_range.txt"), 3)
    mean, size, gate = data[:, 0], np.abs(data[:, 1]), data[:, 2]
    if size[0] > LIMIT:
        raise measure.MeasurementError("the offset is %.1f mV already in the dark" % (size[0] * 1e3))
    if size.max() <= LIMIT:
        # the loop still cancels at the sweep's end, so the end is only a bound below the range
        limit = mean[-1]
        beyond = 1
    else:
        limit = measure.first_crossing(mean, size, LIMIT)
        beyond = 0
    print("range_ua = %.2f" % (limit * 1e6))
    print("range_beyond_sweep = %d" % beyond)
    print("mc_gate_at_range_v = %.4f" % np.interp(limit, mean, gate))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit("balance range: %s" % error)
