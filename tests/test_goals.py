import math

import numpy as np
import pytest

from index_sigma.spice.goals import (GoalError, crossing, crossing_delay, delay, fundamental,
                                     integral, maximum, mean, minimum, rms, transition)

NS = 1e-9
VDD = 1.8
# 1 fs is far below anything a Liberty table holds and far above float rounding at ns.
EXACT = dict(abs=1e-15)


def piecewise(t, corners):
    """A piecewise linear waveform through (time, value) corners, sampled at t."""
    times, values = zip(*corners)
    return np.interp(t, times, values)


@pytest.fixture
def t():
    return np.linspace(0.0, 10 * NS, 1001)  # 10 ps steps


# delay and transition

def test_rising_input_falling_output(t):
    # input rising 1 ns .. 3 ns crosses 50 % at 2.0 ns
    vin = piecewise(t, [(0, 0), (1 * NS, 0), (3 * NS, VDD), (10 * NS, VDD)])
    # output falling 2.5 ns .. 3.5 ns crosses 50 % at 3.0 ns, 80 % at 2.7 ns and 20 % at 3.3 ns
    vout = piecewise(t, [(0, VDD), (2.5 * NS, VDD), (3.5 * NS, 0), (10 * NS, 0)])
    assert delay(t, vin, vout, VDD, "rise", "fall", 50, 50, after=1 * NS) == \
        pytest.approx(1.0 * NS, **EXACT)
    assert transition(t, vout, VDD, "fall", 20, 80) == pytest.approx(0.6 * NS, **EXACT)
    # input crosses 20 % at 1.4 ns and 80 % at 2.6 ns
    assert transition(t, vin, VDD, "rise", 20, 80) == pytest.approx(1.2 * NS, **EXACT)


def test_falling_input_rising_output(t):
    # input falling 1 ns .. 3 ns crosses 50 % at 2.0 ns
    vin = piecewise(t, [(0, VDD), (1 * NS, VDD), (3 * NS, 0), (10 * NS, 0)])
    # output rising 2.5 ns .. 4.5 ns crosses 50 % at 3.5 ns, 10 % at 2.7 ns and 90 % at 4.3 ns
    vout = piecewise(t, [(0, 0), (2.5 * NS, 0), (4.5 * NS, VDD), (10 * NS, VDD)])
    assert delay(t, vin, vout, VDD, "fall", "rise", 50, 50) == pytest.approx(1.5 * NS, **EXACT)
    assert transition(t, vout, VDD, "rise", 10, 90) == pytest.approx(1.6 * NS, **EXACT)
    assert transition(t, vin, VDD, "fall", 10, 90) == pytest.approx(1.6 * NS, **EXACT)


def test_uneven_thresholds_pick_the_right_levels(t):
    # input falling 1 ns .. 3 ns crosses 40 % at 2.2 ns, and output rising 2 ns .. 4 ns
    # crosses 60 % at 3.2 ns
    vin = piecewise(t, [(0, VDD), (1 * NS, VDD), (3 * NS, 0), (10 * NS, 0)])
    vout = piecewise(t, [(0, 0), (2 * NS, 0), (4 * NS, VDD), (10 * NS, VDD)])
    assert delay(t, vin, vout, VDD, "fall", "rise", 40, 60) == pytest.approx(1.0 * NS, **EXACT)


def test_slew_derate_divides_the_measured_time(t):
    # on a linear edge 2 ns .. 4 ns, 30-70 % takes 0.8 ns and 10-90 % takes 1.6 ns. Liberty
    # has table * slew_derate_from_library = time between the trip points, so 30-70 % with
    # derate 0.5 gives the 10-90 % figure.
    rising = piecewise(t, [(0, 0), (2 * NS, 0), (4 * NS, VDD), (10 * NS, VDD)])
    falling = VDD - rising
    for edge, v in (("rise", rising), ("fall", falling)):
        assert transition(t, v, VDD, edge, 30, 70) == pytest.approx(0.8 * NS, **EXACT)
        assert transition(t, v, VDD, edge, 30, 70, derate=0.5) == \
            pytest.approx(1.6 * NS, **EXACT)
        assert transition(t, v, VDD, edge, 30, 70, derate=0.5) == \
            pytest.approx(transition(t, v, VDD, edge, 10, 90), **EXACT)
        # 20-80 % with derate 0.6 is the whole 0-100 % edge
        assert transition(t, v, VDD, edge, 20, 80, derate=0.6) == \
            pytest.approx(2.0 * NS, **EXACT)


def test_negative_delay_slow_input_light_load(t):
    # the input creeps up over 0 .. 10 ns (50 % at 5 ns), and the output has already
    # fallen at 3 .. 4 ns (50 % at 3.5 ns)
    vin = piecewise(t, [(0, 0), (10 * NS, VDD)])
    vout = piecewise(t, [(0, VDD), (3 * NS, VDD), (4 * NS, 0), (10 * NS, 0)])
    assert delay(t, vin, vout, VDD, "rise", "fall", 50, 50, after=0.0) == \
        pytest.approx(-1.5 * NS, **EXACT)


def test_delay_ignores_output_edges_before_the_window(t):
    # an earlier output fall at 0.5 .. 1.0 ns (before `after`) is not the one measured
    vin = piecewise(t, [(0, 0), (2 * NS, 0), (4 * NS, VDD), (10 * NS, VDD)])
    vout = piecewise(t, [(0, VDD), (0.5 * NS, VDD), (1 * NS, 0), (1.5 * NS, VDD),
                         (4 * NS, VDD), (5 * NS, 0), (10 * NS, 0)])
    assert delay(t, vin, vout, VDD, "rise", "fall", 50, 50, after=2 * NS) == \
        pytest.approx(1.5 * NS, **EXACT)
    # and without a window the first output fall is taken
    assert delay(t, vin, vout, VDD, "rise", "fall", 50, 50) == pytest.approx(-2.25 * NS, **EXACT)


def test_transition_measures_the_first_edge_in_the_window(t):
    v = piecewise(t, [(0, 0), (1 * NS, 0), (2 * NS, VDD), (4 * NS, VDD), (5 * NS, 0),
                      (6 * NS, 0), (8 * NS, VDD), (10 * NS, VDD)])
    assert transition(t, v, VDD, "rise", 10, 90) == pytest.approx(0.8 * NS, **EXACT)
    assert transition(t, v, VDD, "rise", 10, 90, after=5 * NS) == pytest.approx(1.6 * NS, **EXACT)


# level crossings

def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 1.0])
    assert crossing(t, v, 0.6, "rise") == pytest.approx(1.5)
    assert crossing(t, v, 0.1, "rise") == pytest.approx(0.5)


def test_a_sample_on_the_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.0])
    assert crossing(t, v, 0.5, "rise") == 1.0
    assert crossing(t, v, 0.5, "fall") == 3.0
    with pytest.raises(GoalError):
        crossing(t, v, 0.5, "rise", number=2)
    with pytest.raises(GoalError):
        crossing(t, v, 0.5, "fall", number=2)
    # lingering on the level is still one crossing, at its first sample
    v = np.array([0.0, 0.5, 0.5, 0.5, 1.0, 1.0])
    assert crossing(t, v, 0.5, "rise") == 1.0
    with pytest.raises(GoalError):
        crossing(t, v, 0.5, "rise", number=2)


def test_numbered_crossings():
    t = np.arange(7.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    assert [crossing(t, v, 0.5, "rise", number=n) for n in (1, 2, 3)] == [0.5, 2.5, 4.5]
    assert [crossing(t, v, 0.5, "fall", number=n) for n in (1, 2, 3)] == [1.5, 3.5, 5.5]
    assert crossing(t, v, 0.5, "rise", after=1.0, number=2) == 4.5


def test_no_crossing_says_which_level_edge_and_window():
    t = np.linspace(0.0, 1.0, 11)
    v = np.full(11, 0.3)
    with pytest.raises(GoalError) as caught:
        crossing(t, v, 0.9, "rise", after=0.2)
    message = str(caught.value)
    assert "rise" in message and "0.9" in message and "[0.2, 1]" in message


def test_crossing_limits():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 1.0])
    # a ramp that ends exactly on the level reaches it, but not a level just above
    assert crossing(t, v, 1.0, "rise") == 1.0
    with pytest.raises(GoalError, match="no rise crossing"):
        crossing(t, v, np.nextafter(1.0, 2.0), "rise")
    # a crossing exactly at `after` is in the window, but not one just before it
    assert crossing(t, v, 0.5, "rise", after=0.5) == 0.5
    with pytest.raises(GoalError, match="no rise crossing"):
        crossing(t, v, 0.5, "rise", after=np.nextafter(0.5, 1.0))
    # numbers count from 1
    with pytest.raises(GoalError, match="number"):
        crossing(t, v, 0.5, "rise", number=0)


# input checks

def test_threshold_percent_limits(t):
    vin = piecewise(t, [(0, 0), (1 * NS, 0), (3 * NS, VDD), (10 * NS, VDD)])
    vout = piecewise(t, [(0, VDD), (2 * NS, VDD), (4 * NS, 0), (10 * NS, 0)])
    # 100 % and 0 % are allowed and reached at the ends of the ramps
    assert delay(t, vin, vout, VDD, "rise", "fall", 100, 0) == pytest.approx(1.0 * NS, **EXACT)
    assert transition(t, vin, VDD, "rise", 50, 100) == pytest.approx(1.0 * NS, **EXACT)
    for bad in (np.nextafter(100.0, 200.0), np.nextafter(0.0, -1.0)):
        with pytest.raises(GoalError, match="0..100"):
            delay(t, vin, vout, VDD, "rise", "fall", bad, 50)
        with pytest.raises(GoalError, match="0..100"):
            delay(t, vin, vout, VDD, "rise", "fall", 50, bad)
    with pytest.raises(GoalError, match="0..100"):
        transition(t, vin, VDD, "rise", 50, np.nextafter(100.0, 200.0))
    with pytest.raises(GoalError, match="0..100"):
        transition(t, vin, VDD, "rise", np.nextafter(0.0, -1.0), 50)
    with pytest.raises(GoalError, match="below"):
        transition(t, vin, VDD, "rise", 70, 30)


def test_derate_limits(t):
    v = piecewise(t, [(0, 0), (2 * NS, 0), (4 * NS, VDD), (10 * NS, VDD)])
    assert transition(t, v, VDD, "rise", 30, 70, derate=1.0) == pytest.approx(0.8 * NS, **EXACT)
    for bad in (np.nextafter(1.0, 2.0), 0.0, -0.5, float("nan")):
        with pytest.raises(GoalError, match="derate"):
            transition(t, v, VDD, "rise", 30, 70, derate=bad)


def test_unknown_edge():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 1.0])
    with pytest.raises(GoalError, match="'up'"):
        crossing(t, v, 0.5, "up")
    with pytest.raises(GoalError, match="out_edge"):
        delay(t, v, v, 1.0, "rise", "Rise", 50, 50)
    with pytest.raises(GoalError, match="edge"):
        transition(t, v, 1.0, "falling", 10, 90)


def test_sample_count_limit():
    # two samples are enough, but one is not
    assert crossing([0.0, 1.0], [0.0, 1.0], 0.25, "rise") == 0.25
    with pytest.raises(GoalError, match="at least 2"):
        crossing([0.0], [0.0], 0.5, "rise")
    with pytest.raises(GoalError, match="at least 2"):
        integral([], [], 0.0, 0.0)


def test_mismatched_lengths():
    with pytest.raises(GoalError, match="v has 3 samples and t has 2"):
        crossing([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rise")
    with pytest.raises(GoalError, match="vout has 2 samples and t has 3"):
        delay([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [1.0, 0.0], 1.0, "rise", "fall", 50, 50)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_non_finite_samples(bad):
    with pytest.raises(GoalError, match="non-finite"):
        crossing([0.0, 1.0, 2.0], [0.0, bad, 1.0], 0.5, "rise")
    with pytest.raises(GoalError, match="non-finite"):
        crossing([0.0, bad, 2.0], [0.0, 0.5, 1.0], 0.5, "rise")


def test_time_must_strictly_increase():
    v = [0.0, 0.5, 1.0]
    with pytest.raises(GoalError, match="strictly increasing"):
        crossing([0.0, 1.0, 1.0], v, 0.5, "rise")
    with pytest.raises(GoalError, match="strictly increasing"):
        crossing([0.0, 2.0, 1.0], v, 0.5, "rise")
    # the smallest possible step is still increasing
    assert crossing([0.0, np.nextafter(0.0, 1.0), 1.0], v, 1.0, "rise") == 1.0


def test_other_bad_arguments():
    t = [0.0, 1.0]
    v = [0.0, 1.0]
    with pytest.raises(GoalError, match="vdd"):
        delay(t, v, v, 0.0, "rise", "rise", 50, 50)
    with pytest.raises(GoalError, match="after"):
        crossing(t, v, 0.5, "rise", after=float("nan"))
    with pytest.raises(GoalError, match="one-dimensional"):
        crossing(t, [[0.0, 1.0]], 0.5, "rise")
    with pytest.raises(GoalError, match="level"):
        crossing(t, v, None, "rise")


# integral over a window

def test_integral_of_a_known_pulse():
    # a 1 mA trapezoid of 1 ns up, 2 ns flat and 1 ns down holds 3 pC
    t = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 6.0]) * NS
    i = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0]) * 1e-3
    assert integral(t, i, 0.0, 6 * NS) == pytest.approx(3e-12, rel=1e-12, abs=0)
    # ends between samples are interpolated: 0.375 + 2 + 0.375 pC
    assert integral(t, i, 1.5 * NS, 4.5 * NS) == pytest.approx(2.75e-12, rel=1e-12, abs=0)
    # 1.25 ns .. 1.75 ns lies inside one segment of the rising ramp, with a mean of 0.5 mA
    assert integral(t, i, 1.25 * NS, 1.75 * NS) == pytest.approx(0.25e-12, rel=1e-12, abs=0)
    assert integral(t, i, 3 * NS, 3 * NS) == 0.0


def test_integral_window_limits():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 1.0, 1.0])
    assert integral(t, v, 0.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(GoalError, match="not within"):
        integral(t, v, np.nextafter(0.0, -1.0), 2.0)
    with pytest.raises(GoalError, match="not within"):
        integral(t, v, 0.0, np.nextafter(2.0, 3.0))
    with pytest.raises(GoalError, match="after stop"):
        integral(t, v, 1.5, 0.5)


# delay between two crossings

def test_crossing_delay_at_any_levels():
    t = np.arange(7.0)
    # first rises 1 .. 3 (0.25 at 1.5) and second falls 2 .. 4 (0.5 at 3.0)
    rising = piecewise(t, [(0, 0), (1, 0), (3, 1), (6, 1)])
    falling = piecewise(t, [(0, 1), (2, 1), (4, 0), (6, 0)])
    assert crossing_delay(t, rising, 0.25, "rise", falling, 0.5, "fall") == pytest.approx(1.5)
    # the other way round, falling crosses 0.75 at 2.5 and rising crosses 0.5 at 2.0
    assert crossing_delay(t, falling, 0.75, "fall", rising, 0.5, "rise") == pytest.approx(-0.5)


def test_crossing_delay_window():
    t = np.arange(11.0)
    # first pulses at 1 .. 3 and 6 .. 8, and second at 2 .. 4 and 7 .. 9
    first = piecewise(t, [(0, 0), (1, 0), (2, 1), (3, 0), (6, 0), (7, 1), (8, 0), (10, 0)])
    second = piecewise(t, [(0, 0), (2, 0), (3, 1), (4, 0), (7, 0), (8, 1), (9, 0), (10, 0)])
    # first rises through 0.5 at 1.5 and second falls through 0.5 at 3.5
    assert crossing_delay(t, first, 0.5, "rise", second, 0.5, "fall") == pytest.approx(2.0)
    # from 5 on, first rises through 0.5 at 6.5 and second falls through 0.5 at 8.5
    assert crossing_delay(t, first, 0.5, "rise", second, 0.5, "fall", after=5.0) == \
        pytest.approx(2.0)
    # from 4 on, the second pulses rise through 0.5 at 6.5 (first) and 7.5 (second)
    assert crossing_delay(t, first, 0.5, "rise", second, 0.5, "rise", after=4.0) == \
        pytest.approx(1.0)


def test_crossing_delay_names_the_vector_without_a_crossing():
    t = np.arange(5.0)
    low = np.full(5, 0.2)
    ramp = np.linspace(0.0, 1.0, 5)
    with pytest.raises(GoalError, match=r"^first: no rise crossing"):
        crossing_delay(t, low, 0.5, "rise", ramp, 0.5, "rise")
    with pytest.raises(GoalError, match=r"^second: no fall crossing"):
        crossing_delay(t, ramp, 0.5, "rise", low, 0.1, "fall")
    # a crossing before the window does not count
    with pytest.raises(GoalError, match=r"^second: "):
        crossing_delay(t, ramp, 0.75, "rise", ramp, 0.5, "rise", after=2.5)
    with pytest.raises(GoalError, match="second_edge"):
        crossing_delay(t, ramp, 0.5, "rise", ramp, 0.5, "up")
    with pytest.raises(GoalError, match="second has 4 samples"):
        crossing_delay(t, ramp, 0.5, "rise", ramp[:4], 0.5, "rise")


def test_delay_keeps_input_and_output_in_its_messages(t):
    vin = piecewise(t, [(0, 0), (1 * NS, 0), (3 * NS, VDD), (10 * NS, VDD)])
    flat = np.full(t.size, VDD)
    with pytest.raises(GoalError, match=r"^input: no fall crossing"):
        delay(t, vin, flat, VDD, "fall", "fall", 50, 50)
    with pytest.raises(GoalError, match=r"^output: no fall crossing"):
        delay(t, vin, flat, VDD, "rise", "fall", 50, 50)


# window statistics

@pytest.fixture
def trapezoid():
    # 0 until 1, up to 1 at 2, flat until 4, down to 0 at 5, 0 until 6
    t = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    return t, v


def test_statistics_of_the_whole_waveform(trapezoid):
    t, v = trapezoid
    # area 3 over 6 gives a mean of 0.5, and square area 2 + 2 * 1/3 = 8/3 gives a
    # mean square of 4/9
    assert mean(t, v) == pytest.approx(0.5, rel=1e-12)
    assert rms(t, v) == pytest.approx(2.0 / 3.0, rel=1e-12)
    assert minimum(t, v) == 0.0
    assert maximum(t, v) == 1.0
    assert mean(t, v, 0.0, 6.0) == mean(t, v)


def test_statistics_of_a_window_between_samples(trapezoid):
    t, v = trapezoid
    # over [1.5, 4.5] the area is 0.375 + 2 + 0.375 = 11/4 over 3
    assert mean(t, v, 1.5, 4.5) == pytest.approx(11.0 / 12.0, rel=1e-12)
    # the square area of each ramp 0.5 .. 1 over 0.5 is 0.5 * (0.25 + 0.5 + 1) / 3 = 7/24,
    # so 2 + 7/12 = 31/12 over 3
    assert rms(t, v, 1.5, 4.5) == pytest.approx(math.sqrt(31.0) / 6.0, rel=1e-12)
    assert minimum(t, v, 1.5, 4.5) == pytest.approx(0.5)
    assert maximum(t, v, 1.5, 4.5) == 1.0
    # inside one ramp segment v runs 0.25 .. 0.75, with mean 0.5 and
    # rms sqrt(0.25 + 0.25 ** 2 / 3)
    assert mean(t, v, 1.25, 1.75) == pytest.approx(0.5, rel=1e-12)
    assert rms(t, v, 1.25, 1.75) == pytest.approx(math.sqrt(0.25 + 0.0625 / 3.0), rel=1e-12)
    assert minimum(t, v, 1.25, 1.75) == pytest.approx(0.25)
    assert maximum(t, v, 1.25, 1.75) == pytest.approx(0.75)


def test_rms_of_a_sign_changing_ramp():
    # a ramp from -1 to 1 over 2 has mean 0 and mean square 1/3
    t = np.array([0.0, 2.0])
    v = np.array([-1.0, 1.0])
    assert mean(t, v) == pytest.approx(0.0, abs=1e-15)
    assert rms(t, v) == pytest.approx(1.0 / math.sqrt(3.0), rel=1e-12)


def test_minimum_and_maximum_in_either_order():
    t = np.arange(4.0)
    # highest first, lowest last
    v = np.array([3.0, 1.0, 2.0, -1.0])
    assert maximum(t, v) == 3.0
    assert minimum(t, v) == -1.0
    # over [0.25, 2.5] the maximum 2.5 is at the start and the minimum 0.5 at the end
    assert maximum(t, v, 0.25, 2.5) == pytest.approx(2.5)
    assert minimum(t, v, 0.25, 2.5) == pytest.approx(0.5)
    # lowest first, highest last
    v = np.array([-1.0, 2.0, 1.0, 3.0])
    assert minimum(t, v) == -1.0
    assert maximum(t, v) == 3.0
    # over [0.5, 2.75] the minimum 0.5 is at the start and the maximum 2.5 at the end
    assert minimum(t, v, 0.5, 2.75) == pytest.approx(0.5)
    assert maximum(t, v, 0.5, 2.75) == pytest.approx(2.5)


@pytest.mark.parametrize("goal", [mean, rms, minimum, maximum])
def test_statistics_window_limits(goal, trapezoid):
    t, v = trapezoid
    with pytest.raises(GoalError, match="empty"):
        goal(t, v, 3.0, 3.0)
    with pytest.raises(GoalError, match="empty"):
        goal(t, v, 4.0, 3.0)
    # a default end can still meet an explicit one
    with pytest.raises(GoalError, match="empty"):
        goal(t, v, start=6.0)
    with pytest.raises(GoalError, match="not within"):
        goal(t, v, np.nextafter(0.0, -1.0), 6.0)
    with pytest.raises(GoalError, match="not within"):
        goal(t, v, 1.0, np.nextafter(6.0, 7.0))
    with pytest.raises(GoalError, match="not within"):
        goal(t, v, 7.0, 8.0)
    with pytest.raises(GoalError, match="stop"):
        goal(t, v, 1.0, float("nan"))


@pytest.mark.parametrize("goal", [mean, rms, minimum, maximum])
def test_statistics_reject_a_garbled_vector(goal, trapezoid):
    t, v = trapezoid
    garbled = v.copy()
    garbled[2] = float("nan")
    with pytest.raises(GoalError, match="non-finite"):
        goal(t, garbled)
    with pytest.raises(GoalError, match="v has 5 samples and t has 6"):
        goal(t, v[:5])
    with pytest.raises(GoalError, match="one-dimensional"):
        goal(t, np.vstack([v, v]))


# fundamental harmonic

MHZ = 1e6


def sine(t, amplitude, degrees, frequency=MHZ, dc=0.0):
    return dc + amplitude * np.sin(2 * np.pi * frequency * t + np.radians(degrees))


def test_fundamental_of_a_sine_with_an_offset():
    period = 1 / MHZ
    for degrees in (30.0, -120.0):
        # 200 samples a period, 0.3 .. 3.3 periods
        t = np.linspace(0.3 * period, 3.3 * period, 601)
        plain = fundamental(t, sine(t, 0.7, degrees), MHZ)
        shifted = fundamental(t, sine(t, 0.7, degrees, dc=5.0), MHZ)
        # linear interpolation at N samples a period scales the harmonic by sinc(1/N) ** 2,
        # which is 1 - 8.2e-5 at N = 200.
        x = math.pi / 200
        assert plain[0] == pytest.approx(0.7 * (math.sin(x) / x) ** 2, rel=1e-9)
        assert plain[1] == pytest.approx(degrees, abs=1e-9)
        assert shifted[0] == pytest.approx(plain[0], rel=1e-12)
        assert shifted[1] == pytest.approx(degrees, abs=1e-9)
    # at 2000 samples a period, 0.7 and 30 degrees hold within 1e-6
    t = np.linspace(0.0, 2 * period, 4001)
    magnitude, phase = fundamental(t, sine(t, 0.7, 30.0, dc=5.0), MHZ)
    assert magnitude == pytest.approx(0.7, rel=1e-6)
    assert phase == pytest.approx(30.0, rel=1e-6)


def test_fundamental_uses_the_last_periods():
    # amplitude 0.5 for two periods and 1.0 for two more, with the step on a zero of the sine
    period = 1 / MHZ
    t = np.linspace(0.0, 4 * period, 801)
    v = sine(t, 1.0, 0.0) * np.where(t < 2 * period, 0.5, 1.0)
    steady = fundamental(t, sine(t, 1.0, 0.0), MHZ)[0]
    assert fundamental(t, v, MHZ)[0] == pytest.approx(steady, rel=1e-12)
    assert fundamental(t, v, MHZ, periods=2)[0] == pytest.approx(steady, rel=1e-12)
    assert fundamental(t, v, MHZ, periods=3)[0] == pytest.approx(5 / 6 * steady, rel=1e-12)
    assert fundamental(t, v, MHZ, periods=4)[0] == pytest.approx(0.75 * steady, rel=1e-12)


def test_fundamental_of_a_square_wave():
    # levels -1 and +1 with edges of 1/1000 period centred on 0 and T/2. The edge time tr
    # multiplies 4/pi by sinc(tr/T), which is 1 - 1.6e-6.
    period = 1 / MHZ
    edge = period / 1000
    times, values = [], []
    for start in (0.0, period):
        times += [start + edge / 2, start + period / 2 - edge / 2,
                  start + period / 2 + edge / 2, start + period - edge / 2]
        values += [1.0, 1.0, -1.0, -1.0]
    t = np.array([0.0] + times + [2 * period])
    v = np.array([0.0] + values + [0.0])
    magnitude, phase = fundamental(t, v, MHZ)
    x = math.pi * edge / period
    assert magnitude == pytest.approx(4 / math.pi * math.sin(x) / x, rel=1e-12)
    assert magnitude == pytest.approx(4 / math.pi, rel=2e-6)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert fundamental(t, v, MHZ, periods=2)[0] == pytest.approx(magnitude, rel=1e-12)


def test_fundamental_window_limits():
    # 1e-7 + 1 / 7e6 - 1 / 7e6 rounds below 1e-7, and the window still counts as one period.
    frequency = 7 * MHZ
    period = 1 / frequency
    t = np.linspace(1e-7, 1e-7 + period, 201)
    assert t[-1] - period < t[0]
    assert fundamental(t, sine(t, 0.7, 30.0, frequency), frequency)[0] == \
        pytest.approx(0.7, rel=1e-4)
    with pytest.raises(GoalError, match="longer than the waveform"):
        fundamental(t, sine(t, 0.7, 30.0, frequency), frequency, periods=2)
    t = np.linspace(0.0, 0.999 * period, 201)
    with pytest.raises(GoalError, match="longer than the waveform"):
        fundamental(t, sine(t, 0.7, 30.0, frequency), frequency)


def test_fundamental_bad_arguments():
    t = np.linspace(0.0, 2 / MHZ, 401)
    v = sine(t, 1.0, 0.0)
    for bad in (0.0, -MHZ):
        with pytest.raises(GoalError, match="frequency must be positive"):
            fundamental(t, v, bad)
    with pytest.raises(GoalError, match="frequency"):
        fundamental(t, v, float("inf"))
    for bad in (0, 1.5, -1, True):
        with pytest.raises(GoalError, match="periods"):
            fundamental(t, v, MHZ, periods=bad)
    with pytest.raises(GoalError, match="non-finite"):
        fundamental(t, np.where(t > 1 / MHZ, np.nan, v), MHZ)
