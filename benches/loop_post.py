import os
import sys

import measure


def margin(name, frequency, gain):
    try:
        return measure.phase_margin(frequency, gain)
    except measure.MeasurementError as error:
        raise measure.MeasurementError("the %s loop: %s" % (name, error))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def loop(name):
        voltage = measure.read_probe(os.path.join(folder, name + "_voltage.txt"))
        current = measure.read_probe(os.path.join(folder, name + "_current.txt"))
        return measure.return_ratio(voltage, current)

    tia_frequency, tia_gain = loop("tia")
    tia_crossover, tia_margin = margin("tia", tia_frequency, tia_gain)
    balance_crossover, balance_margin = margin("balancing", *loop("balance"))
    tia_gain_20mhz = measure.gain_at(tia_frequency, tia_gain, 20e6)
    print("tia_pm_deg = %.2f" % tia_margin)
    print("tia_crossover_ghz = %.4f" % (tia_crossover / 1e9))
    print("tia_loop_gain_20mhz = %.3f" % tia_gain_20mhz)
    print("bal_pm_deg = %.2f" % balance_margin)
    print("bal_crossover_mhz = %.4f" % (balance_crossover / 1e6))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit("loop: %s" % error)
