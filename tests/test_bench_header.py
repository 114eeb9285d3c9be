"""Shared bench header: CLKS low at the start, one dummy conversion"""

import math
import re

import pytest

from hadtile.benches import clock as bench_header
from hadtile.benches.clock import CLOCK, Clock

PULSE = re.compile(r"^(\S+) (\S+) 0 pulse\((\S+) (\S+) (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n\)$")


def level(line: str, time_ns: float) -> float:
    """Value of an ngspice pulse source at a time, from its text."""
    low, high, delay, rise, fall, width, period = (float(value) for value in PULSE.match(line).groups()[2:])
    if time_ns < delay:
        return low
    phase = (time_ns - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high + (low - high) * (phase - rise - width) / fall
    return low


def test_source_text():
    clks, clksb = CLOCK.sources()
    print(clks)
    print(clksb)
    assert clks == "Vclks clks 0 pulse(0 1.8 45n 0.05n 0.05n 4.95n 50n)"
    assert clksb == "Vclksb clksb 0 pulse(1.8 0 45n 0.05n 0.05n 4.95n 50n)"


def test_named_nodes():
    clks, clksb = CLOCK.sources("s", "sb")
    assert PULSE.match(clks).group(2) == "s" and PULSE.match(clksb).group(2) == "sb"


@pytest.mark.parametrize("time_ns, clks", [(0, 0.0), (44.9, 0.0), (47.5, 1.8), (60, 0.0), (94.9, 0.0),
                                            (97.5, 1.8), (120, 0.0), (147.5, 1.8)])
def test_clks_is_low_through_the_opening_hold_and_high_while_tracking(time_ns, clks):
    on, off = CLOCK.sources()
    assert level(on, time_ns) == pytest.approx(clks)
    assert level(off, time_ns) == pytest.approx(1.8 - clks)


def test_tracking_lasts_five_ns_between_the_half_points():
    on, _ = CLOCK.sources()
    rise = CLOCK.rise_ns(1) + CLOCK.edge_ns / 2
    assert level(on, rise) == pytest.approx(0.9)
    assert level(on, CLOCK.sample_ns(1)) == pytest.approx(0.9)
    assert CLOCK.sample_ns(1) - rise == pytest.approx(5.0)


def test_first_measured_edge_comes_after_the_dummy_period():
    dummy_end = CLOCK.hold_ns + CLOCK.period_ns
    print(f"opening hold {CLOCK.hold_ns} ns, dummy period ends at {dummy_end} ns, measured from {CLOCK.measure_ns} ns")
    assert CLOCK.hold_ns == 45.0
    assert CLOCK.measure_ns >= dummy_end
    assert CLOCK.measure_ns == CLOCK.rise_ns(1) == 95.0
    on, _ = CLOCK.sources()
    # only one CLKS rise, the dummy period's, before the measurement starts
    rises = [time / 100 for time in range(0, 9600) if level(on, time / 100) > 0.9 >= level(on, time / 100 - 0.01)]
    assert len([time for time in rises if time < CLOCK.measure_ns]) == 1
    assert rises[1] >= CLOCK.measure_ns


def test_sampling_instants_and_stop():
    assert CLOCK.sample_ns(0) == pytest.approx(50.025)
    assert CLOCK.sample_ns(1) == pytest.approx(100.025)
    assert CLOCK.stop_ns(2) == 195.0
    with pytest.raises(ValueError, match="at least one period"):
        CLOCK.stop_ns(0)


@pytest.mark.parametrize("changes", [{"edge_ps": 0}, {"track_ns": 0.04}, {"track_ns": 50.0}])
def test_an_impossible_clock_is_refused(changes):
    with pytest.raises(ValueError, match="a clock needs"):
        Clock(**changes)


@pytest.mark.parametrize("stop_ns", [195, 1000, 3300, 6500])
def test_the_step_floor_exceeds_the_rounding_of_a_period_of_largest_steps(stop_ns):
    largest_ns = bench_header.largest_step_ns(stop_ns)
    largest = largest_ns * 1e-9
    steps = CLOCK.period_ns * 1e-9 / largest
    rounding = steps * math.ulp(stop_ns * 1e-9)
    print(f"{stop_ns} ns: largest step {largest * 1e9:g} ns, floor {largest * 1e-11:.2e} s, rounding {rounding:.2e} s")
    assert largest * bench_header.STEP_FLOOR >= 2 * rounding
    assert largest_ns / 0.5 == int(largest_ns / 0.5)
    assert bench_header.transient(stop_ns).endswith(f" 0 {largest_ns:g}n")
