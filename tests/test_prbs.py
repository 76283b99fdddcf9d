import io
import os

import pytest

import prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_prbs7_is_maximal_length():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127


def test_pattern_has_both_levels_and_its_mean():
    points = prbs.pwl_points(prbs.pattern())
    currents = {current for _, current in points}
    assert prbs.LOW in currents and prbs.HIGH in currents
    assert abs(points[0][1] - (prbs.LOW + prbs.HIGH * 64 / 127 - prbs.LOW * 64 / 127)) < 1e-12
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("write, name", [(prbs.write_source, "eye_light.sp"), (prbs.write_overload, "overload_light.sp")])
def test_committed_light_sources_are_current(write, name):
    stream = io.StringIO()
    write(stream)
    with open(os.path.join(ROOT, "benches", name)) as committed:
        assert committed.read() == stream.getvalue()


def test_settling_is_whole_patterns():
    bits = prbs.settle_bits()
    assert len(bits) == prbs.SETTLE_PATTERNS * len(prbs.prbs7())
    assert bits == prbs.prbs7() * prbs.SETTLE_PATTERNS


def test_overload_source_holds_both_levels_and_ends_with_the_pattern():
    points = prbs.pwl_points(prbs.overload_pattern(), prbs.OVERLOAD_LOW, prbs.OVERLOAD_HIGH)
    currents = {current for _, current in points}
    assert currents == {prbs.OVERLOAD_LOW, prbs.OVERLOAD_HIGH, points[0][1]}
    assert abs(points[0][1] - (2e-6 + 400e-6 * 64 / 127)) < 1e-12
    assert prbs.overload_pattern()[-3 * 127:] == prbs.pattern()
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
