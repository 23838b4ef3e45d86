import numpy as np
import pytest

from measure import period_averages, rising_edges, settled_value, settling_time

STEP = 10e-9
FIRST_RISE = 25e-6
PERIOD = 20e-6
EDGE = 20e-9
HIGH = 1.2


def chopping_clock(period=PERIOD, stop=400e-6):
    """Time grid and a ch1 square wave with 20 ns edges, first rising at 25 us."""
    time = STEP * np.arange(round(stop / STEP) + 1)
    corners, levels = [0.0, FIRST_RISE], [0.0, 0.0]
    for rise in np.arange(FIRST_RISE, stop, period):
        fall = rise + period / 2
        corners += [rise + EDGE, fall, fall + EDGE, fall + period / 2]
        levels += [HIGH, HIGH, 0.0, 0.0]
    return time, np.interp(time, corners, levels)


def test_edges_are_rising_at_half_level():
    time, ch1 = chopping_clock()
    edges = rising_edges(time, ch1, 0)
    assert edges[:3] == pytest.approx(FIRST_RISE + EDGE / 2 + PERIOD * np.arange(3), abs=1e-12)


def test_ramp_averages_at_period_midpoints():
    time, ch1 = chopping_clock()
    ends, averages = period_averages(time, 1e3 * time, ch1, 0)
    first = FIRST_RISE + EDGE / 2
    assert ends[0] == pytest.approx(first + PERIOD, abs=1e-12)
    assert averages[0] == pytest.approx(1e3 * (first + PERIOD / 2), rel=1e-9)
    assert np.diff(ends) == pytest.approx(PERIOD, abs=1e-12)
    assert averages == pytest.approx(1e3 * (ends - PERIOD / 2), rel=1e-9)


def test_ripple_in_step_with_ch1_averages_out():
    time, ch1 = chopping_clock()
    ends, averages = period_averages(time, 0.5e-3 + 1e-3 * (2 * ch1 / HIGH - 1), ch1, 0)
    assert averages == pytest.approx(0.5e-3, abs=1e-12)


def test_periods_begin_at_start():
    time, ch1 = chopping_clock()
    ends, _ = period_averages(time, time, ch1, 50e-6)
    assert ends[0] == pytest.approx(FIRST_RISE + EDGE / 2 + 3 * PERIOD, abs=1e-12)
    assert ends[-1] <= time[-1]


def test_wrong_chopping_period_fails():
    time, ch1 = chopping_clock(period=40e-6)
    with pytest.raises(ValueError, match="lasts 40 us"):
        period_averages(time, time, ch1, 0)


def test_missing_or_stuck_ch1_fails():
    time, ch1 = chopping_clock()
    with pytest.raises(ValueError, match="never goes high"):
        period_averages(time, time, np.zeros_like(time), 0)
    # a sequencer that never started leaves ch1 at a few femtovolts of noise
    noise = 3e-15 * np.sin(2 * np.pi * 200e3 * time)
    with pytest.raises(ValueError, match="never goes high"):
        period_averages(time, time, noise, 0)
    with pytest.raises(ValueError, match="no whole ch1 period"):
        period_averages(time, time, np.full_like(time, HIGH), 0)
    with pytest.raises(ValueError, match="no whole ch1 period"):
        period_averages(time, time, ch1, 390e-6)


def test_garbled_trace_fails():
    time, ch1 = chopping_clock()
    with pytest.raises(ValueError, match="match time"):
        period_averages(time, time[:-1], ch1, 0)
    backwards = time.copy()
    backwards[100] = backwards[99]
    with pytest.raises(ValueError, match="rise strictly"):
        period_averages(backwards, time, ch1, 0)
    with pytest.raises(ValueError, match="rise strictly"):
        period_averages(time, np.where(time > 1e-4, np.nan, 0), ch1, 0)


def test_first_order_settling():
    enable, begin, tau, error, tolerance = 10e-6, 50e-6, 40e-6, 50e-3, 200e-6
    time, ch1 = chopping_clock(stop=800e-6)
    signal = 0.9 + error * np.exp(-np.clip(time - begin, 0, None) / tau)
    ends, averages = period_averages(time, signal, ch1, enable)

    # first period whose exact average lies within tolerance, the decay being monotonic
    starts = ends - PERIOD
    exact = error * tau / PERIOD * (np.exp(-(starts - begin) / tau) - np.exp(-(ends - begin) / tau))
    expected = ends[np.flatnonzero(exact <= tolerance)[0]] - enable
    measured = settling_time(ends, averages, enable, 0.9, tolerance)
    assert measured == pytest.approx(expected, abs=1e-12)
    assert abs(measured - (begin - enable + tau * np.log(error / tolerance))) < PERIOD


def test_settling_counts_the_last_excursion():
    ends = 10e-6 + PERIOD * np.arange(1, 6)
    late = np.array([5e-3, 0.1e-3, 3e-3, 0.1e-3, 0.05e-3])
    early = np.array([5e-3, 3e-3, 0.1e-3, 0.1e-3, 0.05e-3])
    assert settling_time(ends, late, 10e-6, 0, 0.2e-3) == pytest.approx(80e-6)
    assert settling_time(ends, early, 10e-6, 0, 0.2e-3) == pytest.approx(60e-6)
    assert settling_time(ends, -late, 10e-6, 0, 0.2e-3) == pytest.approx(80e-6)


def test_never_settling_fails():
    ends = PERIOD * np.arange(1, 5)
    with pytest.raises(ValueError, match="last period average"):
        settling_time(ends, [1e-3, 0, 0, 1e-3], 0, 0, 0.2e-3)
    with pytest.raises(ValueError, match="equal, non-empty"):
        settling_time([], [], 0, 0, 0.2e-3)
    with pytest.raises(ValueError, match="finite"):
        settling_time(ends, [0, 0, np.nan, 0], 0, 0, 0.2e-3)


@pytest.mark.parametrize("amplitude", [30e-6, -30e-6])
def test_settled_value_of_a_geometric_tail(amplitude):
    averages = -2e-6 + amplitude * 0.65 ** np.arange(7)
    value, ratio, rms = settled_value(averages)
    assert value == pytest.approx(-2e-6, abs=1e-10)
    assert ratio == pytest.approx(0.65, abs=1e-6)
    assert rms < 1e-12


def test_settled_value_refuses_a_drift_or_too_few_periods():
    with pytest.raises(ValueError, match="too slowly"):
        settled_value(1e-6 * np.arange(8))
    with pytest.raises(ValueError, match="at least 4"):
        settled_value([1.0, 0.5, 0.25])
