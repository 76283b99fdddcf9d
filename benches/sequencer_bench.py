import os
import re
import subprocess
import sys

from measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_count(log, name, last=False):
    """The count printed once in a log as 'name = N'; with last, it must be the log's last line."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    found = [index for index, line in enumerate(lines) if re.match(r"%s\s*=" % re.escape(name), line)]
    if not found:
        raise MeasurementError("the log prints no %s" % name)
    if len(found) > 1:
        raise MeasurementError("the log prints %s %d times" % (name, len(found)))
    line = lines[found[0]]
    value = line.split("=", 1)[1].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise MeasurementError("garbled count: %r" % line)
    if last and found[0] != len(lines) - 1:
        raise MeasurementError("%s is not the last line of the log" % name)
    return int(value)


def bench_failures(log, returncode):
    if returncode != 0:
        raise MeasurementError("the testbench exited with %d" % returncode)
    return read_count(log, "failures", last=True)


def reset_unknowns(log, returncode):
    count = read_count(log, "unknown_outputs")
    if returncode not in (0, 1) or (returncode == 1) != (count > 0):
        raise MeasurementError("the reset test exited with %d for %d unknown outputs" % (returncode, count))
    return count


def simulate(folder, top, sources):
    """Compiles one testbench with Icarus and runs it; returns its output and exit code."""
    program = os.path.join(folder, top + ".vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program, "-s", top] + sources,
                           capture_output=True, text=True)
    with open(os.path.join(folder, top + ".compile.log"), "w") as stream:
        stream.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasurementError("iverilog failed on %s:\n%s" % (top, build.stderr.strip()))

    run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, top + ".log"), "w") as stream:
        stream.write(run.stdout + run.stderr)
    return run.stdout, run.returncode


def main(arguments):
    rtl = os.path.abspath(arguments[0]) if arguments else os.path.join(ROOT, "rtl", "sequencer.sv")
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer_bench")
    os.makedirs(folder, exist_ok=True)

    try:
        log, returncode = simulate(folder, "sequencer_tb", [rtl, os.path.join(ROOT, "tb", "sequencer_tb.sv")])
        failures = bench_failures(log, returncode)
        log, returncode = simulate(folder, "sequencer_reset", [rtl, os.path.join(ROOT, "tb", "sequencer_reset.sv")])
        unknowns = reset_unknowns(log, returncode)
    except (MeasurementError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknowns)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
