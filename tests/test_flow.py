import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run as flow


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as stream:
        return stream.read()


def test_route_count():
    assert flow.read_drc_errors(case("flow_route.json")) == 3


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_cut.json", "no_such_route.json"])
def test_route_count_missing(name):
    with pytest.raises(flow.FlowError):
        flow.read_drc_errors(case(name))


def test_slack_met():
    assert flow.read_slack(text("flow_sta_met.log")) == pytest.approx(12.048, abs=1e-3)


def test_slack_negative():
    assert flow.read_slack(text("flow_sta_negative.log")) == pytest.approx(-0.232, abs=1e-3)


@pytest.mark.parametrize("name", ["flow_sta_error.log", "flow_sta_garbled.log", "flow_sta_unconstrained.log"])
def test_slack_refused(name):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text(name))


def test_slack_needs_exactly_one():
    with pytest.raises(flow.FlowError):
        flow.read_slack("")
    with pytest.raises(flow.FlowError):
        flow.read_slack(text("flow_sta_met.log") + text("flow_sta_negative.log"))


def test_liberty_of_each_corner():
    values = flow.read_variables(text("flow_variables.log"), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert values["SLOW_LIB_FILES"] == ["/pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert values["FAST_LIB_FILES"] == ["/pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"]


def test_liberty_missing():
    with pytest.raises(flow.FlowError):
        flow.read_variables("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def test_no_figures_when_the_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
