import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("script", ["ac_post.py", "balance_range_post.py", "eye_post.py", "loop_post.py", "noise_post.py",
                                    "overload_post.py", "startup_post.py", "supply_post.py", "testmode_post.py"])
def test_post_fails_without_its_run(tmp_path, script):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_model_bench_fails_without_simulator_output(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_model_bench_fails_without_its_corner(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_NETLIST", None)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
