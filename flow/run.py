#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "sequencer"
PLATFORM = "sky130hd"
VARIANT = "base"
DRC_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_drc_errors(path):
    if not os.path.isfile(path):
        raise FlowError("no routing metrics %s" % path)
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except (OSError, ValueError) as error:
        raise FlowError("unreadable routing metrics %s: %s" % (path, error))
    count = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError("%s holds no count under %s" % (path, DRC_KEY))
    return count


def read_slack(text):
    """Slack that the timing script prints as 'worst_slack X', in ns."""
    problem = re.search(r"^(Error|Warning).*$", text, re.MULTILINE)
    if problem:
        raise FlowError("sta said %r" % problem.group(0))
    values = re.findall(r"^worst_slack (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError("sta printed %d slacks, expected one" % len(values))
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError("sta printed the slack %r" % values[0])

    # sta reports an unconstrained design as an infinite slack of 1e30
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise FlowError("no constrained path (slack %s)" % values[0])
    return slack


def read_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow does not set %s" % ", ".join(missing))
    return values


def flow_environment():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")

    # yosys-abc can hang under a long TMPDIR when TERM is unset or dumb
    environment = dict(os.environ, TMPDIR="/tmp")

    # make flags from a calling Makefile must not reach the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def make(work, targets, log):
    environment = flow_environment()
    cores = min(4, len(os.sched_getaffinity(0)))
    command = ["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=" + CONFIG,
               "WORK_HOME=" + work, "NUM_CORES=%d" % cores] + targets
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=work)
    if result.returncode != 0:
        raise FlowError("%s failed (exit %d), see %s" % (" ".join(targets), result.returncode, log))


def liberty(work):
    log = os.path.join(work, "variables.log")
    make(work, ["-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], log)
    with open(log) as stream:
        values = read_variables(stream.read(), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    return {"slow": values["SLOW_LIB_FILES"], "fast": values["FAST_LIB_FILES"]}


STA_SCRIPT = """\
if {[catch {
  %(liberty)s
  read_verilog %(results)s/6_final.v
  link_design %(design)s
  read_sdc %(results)s/6_final.sdc
  read_spef %(results)s/6_final.spef
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  puts "worst_slack [worst_slack -%(check)s]"
} message]} {
  puts $message
  exit 1
}
exit 0
"""


def time_corner(work, results, corner, libraries, check):
    reads = "\n  ".join("read_liberty " + path for path in libraries)
    script = os.path.join(work, "sta_%s.tcl" % corner)
    with open(script, "w") as stream:
        stream.write(STA_SCRIPT % {"liberty": reads, "results": results, "design": DESIGN, "check": check})

    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(work, "sta_%s.log" % corner), "w") as stream:
        stream.write(output)
    if result.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise FlowError("sta at the %s corner failed (exit %d): %s" % (corner, result.returncode, last[0]))
    return read_slack(output)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    results = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)

    # results of an earlier run
    for folder in ("objects", "results", "logs", "reports"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN), ignore_errors=True)

    try:
        libraries = liberty(work)
        start = time.monotonic()
        make(work, ["finish"], os.path.join(work, "flow.log"))
        minutes = (time.monotonic() - start) / 60
        for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
            if not os.path.isfile(os.path.join(results, name)):
                raise FlowError("the flow left no %s" % name)

        violations = read_drc_errors(os.path.join(logs, "5_2_route.json"))
        setup = time_corner(work, results, "slow", libraries["slow"], "max")
        hold = time_corner(work, results, "fast", libraries["fast"], "min")
    except FlowError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    print("flow finished in %.1f minutes" % minutes, file=sys.stderr)
    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)
    print("drc_violations = %d" % violations)
    return 0


if __name__ == "__main__":
    sys.exit(main())
