import math
import os
import sys

import numpy as np

import measure

RELEASE = 10e-9
LIMIT = 2e-6


def main(runs):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    settled = measure.read_row(os.path.join(folder, "startup_op.txt"), 3)[1:]
    times = []
    for name, reference in runs:
        data = measure.read_columns(os.path.join(folder, "startup_%s.txt" % name), 4)
        start = reference
        if start is None:
            start = measure.first_crossing(data[:, 0], data[:, 1], 0.9 * data[:, 1].max())
        if data[-1, 0] - start <= LIMIT:
            raise measure.MeasurementError("the %s run ends within %g us of its start" % (name, LIMIT * 1e6))
        for column, line in ((2, "n"), (3, "p")):
            ready = measure.settle_time(data[:, 0], data[:, column], settled[column - 2])
            if math.isinf(ready):
                # a bias that never settles is reported at the run's length, a bound above the limit
                print("startup_%s_%s: not settled when the run ends" % (name, line))
                ready = data[-1, 0]
            print("startup_%s_%s_us = %.4f" % (name, line, (ready - start) * 1e6))
            times.append(ready - start)
    print("t_start_us = %.4f" % (max(max(times), 0.0) * 1e6))


if __name__ == "__main__":
    runs = (("ramp", None), ("held", RELEASE))
    if sys.argv[1:] == ["--ramp-only"]:
        runs = runs[:1]
    try:
        main(runs)
    except measure.MeasurementError as error:
        sys.exit("startup: %s" % error)
