import os
import subprocess
import sys

import pytest

from measure import MeasurementError
from sequencer_bench import bench_failures, read_count, reset_unknowns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "benches", "sequencer_bench.py")


def test_known_count():
    log = "  70.0 ns: freeze 1 code 0 strobe 1, expected freeze 1 code 0 strobe 0\nchecks = 7335\nfailures = 3\n"
    assert bench_failures(log, 0) == 3


@pytest.mark.parametrize("bench, reset", [(2, 0), (0, 2)])
def test_counts_in_both_orders(bench, reset):
    bench_log = "checks = 10\nfailures = %d\n" % bench
    reset_log = "unknown_outputs = %d\nFATAL: outputs unknown after reset\n" % reset
    assert bench_failures(bench_log, 0) == bench
    assert reset_unknowns(reset_log, 1 if reset else 0) == reset


@pytest.mark.parametrize("log", ["", "checks = 10\n", "failures = \n", "failures = x3\n", "failures = -1\n",
                                 "failures = 2.5\n", "failures = 0\nfailures = 0\n", "failures = 0\nchecks = 10\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(MeasurementError):
        bench_failures(log, 0)


def test_crashed_bench_fails():
    with pytest.raises(MeasurementError):
        bench_failures("failures = 0\n", 2)


@pytest.mark.parametrize("log, returncode", [("unknown_outputs = 2\n", 0), ("unknown_outputs = 0\n", 1),
                                             ("unknown_outputs = 0\n", 2), ("FATAL\n", 1)])
def test_reset_exit_disagrees(log, returncode):
    with pytest.raises(MeasurementError):
        reset_unknowns(log, returncode)


def test_count_takes_its_own_name():
    assert read_count("unknown_outputs = 4\nfailures = 1\n", "failures") == 1


def test_rtl_passes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, RUNNER], capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


def test_early_strobe_is_a_figure(tmp_path):
    with open(os.path.join(ROOT, "rtl", "sequencer.sv")) as stream:
        source = stream.read()
    early = source.replace("count + 5'd2", "count + 5'd3")
    assert early != source
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text(early)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, RUNNER, str(rtl)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert read_count(result.stdout, "failures") > 0
    assert read_count(result.stdout, "unknown_outputs") == 0
