import os
import sys

import measure

MIDBAND = 50e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_columns(os.path.join(folder, "response.txt"), 2)
    frequency, gain = data[:, 0], data[:, 1]
    midband = measure.gain_at(frequency, gain, MIDBAND)
    bandwidth = measure.bandwidth(frequency, gain, MIDBAND)
    peaking = measure.peaking_db(frequency, gain, MIDBAND)
    lowcut = measure.low_cutoff(frequency, gain, MIDBAND)
    print("zt_dbohm = %.4f" % (20 * measure.math.log10(midband)))
    print("bw_ghz = %.5f" % (bandwidth / 1e9))
    print("peaking_db = %.4f" % peaking)
    print("lowcut_mhz = %.5f" % (lowcut / 1e6))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit("ac: %s" % error)
