import os
import sys

import measure
import prbs

DRIFT_PERIODS = 10


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_columns(os.path.join(folder, "overload.txt"), 3)
    time, output, hold = data[:, 0], data[:, 1], data[:, 2]

    period = len(prbs.prbs7()) * prbs.UNIT_INTERVAL
    settled = prbs.START + len(prbs.settle_bits()) * prbs.UNIT_INTERVAL
    start = settled + period
    bits = prbs.pattern()[len(prbs.prbs7()):]
    delay, opening, errors = measure.eye(time, output, bits, start, prbs.UNIT_INTERVAL)

    # hold is averaged over whole periods, since the pattern ripples it within each
    last = measure.window_mean(time, hold, settled - period, settled)
    earlier = measure.window_mean(time, hold, settled - (DRIFT_PERIODS + 1) * period,
                                  settled - DRIFT_PERIODS * period)
    end = start + len(bits) * prbs.UNIT_INTERVAL
    judged = measure.window_mean(time, hold, end - period, end)

    print("eye_mv = %.4f" % (opening * 1e3))
    print("errors = %d" % errors)
    print("eye_delay_ps = %.1f" % (delay * 1e12))
    print("settle_us = %.4f" % (start * 1e6))
    print("hold_v = %.4f" % hold[-1])
    print("hold_drift_mv = %.3f" % ((last - earlier) * 1e3))
    print("hold_drift_window_us = %.3f" % (DRIFT_PERIODS * period * 1e6))
    print("hold_pattern_drift_mv = %.3f" % ((judged - last) * 1e3))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit("overload: %s" % error)
