import math
import numbers

import numpy as np

EDGES = ("rise", "fall")


class GoalError(ValueError):
    """A goal that can't be measured on the waveform it was given."""


# argument checks

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise GoalError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise GoalError(f"{name} must be finite, not {value!r}")
    return value


def _edge(name, edge):
    if edge not in EDGES:
        raise GoalError(f"{name} must be 'rise' or 'fall', not {edge!r}")
    return edge


def _pct(name, pct):
    pct = _finite(name, pct)
    if not 0.0 <= pct <= 100.0:
        raise GoalError(f"{name} must be within 0..100, not {pct!r}")
    return pct


def _vdd(vdd):
    vdd = _finite("vdd", vdd)
    if vdd <= 0.0:
        raise GoalError(f"vdd must be positive, not {vdd!r}")
    return vdd


def _after(after):
    return None if after is None else _finite("after", after)


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise GoalError(f"{name} is not a vector of numbers: {error}") from None
    if array.ndim != 1:
        raise GoalError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        index = int(np.argmin(np.isfinite(array)))
        raise GoalError(f"{name} holds a non-finite sample ({array[index]!r} at index {index})")
    return array


def _waveform(t, *vectors):
    """Checked float arrays (t, v1, v2, ...).

    t must be strictly increasing, and every vector must be as long as t. Every goal
    interpolates linearly between these samples.
    """
    t = _vector("t", t)
    if t.size < 2:
        raise GoalError(f"a waveform needs at least 2 samples, t has {t.size}")
    steps = np.diff(t)
    if not np.all(steps > 0):
        index = int(np.argmin(steps > 0))
        raise GoalError(f"t must be strictly increasing; t[{index}]={t[index]!r} "
                        f"and t[{index + 1}]={t[index + 1]!r}")
    result = [t]
    for name, values in vectors:
        array = _vector(name, values)
        if array.size != t.size:
            raise GoalError(f"{name} has {array.size} samples and t has {t.size}")
        result.append(array)
    return result


def _window(t, after):
    end = t[-1]
    start = t[0] if after is None else after
    return f"[{start:.6g}, {end:.6g}]"


# crossings and edges

def _crossings(t, v, level, edge):
    """Times of every crossing of level in direction edge, in order.

    A rising crossing is a step from strictly below the level to at or above
    it (a falling one the mirror image), so a sample exactly on the level is
    counted once, at its own time, and a waveform that ends exactly on the
    level (a ramp to the rail) has reached it.
    """
    d = v - level
    if edge == "rise":
        index = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        index = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    t0, t1 = t[index], t[index + 1]
    d0, d1 = d[index], d[index + 1]
    times = t0 + (t1 - t0) * (-d0 / (d1 - d0))
    # take the sample time when it lies on the level, because the interpolation can round it off.
    return np.where(d1 == 0, t1, times)


def crossing(t, v, level, edge, after=None, number=1):
    """Time of the number-th crossing of level in direction edge at or after `after`."""
    level = _finite("level", level)
    edge = _edge("edge", edge)
    after = _after(after)
    if isinstance(number, bool) or not isinstance(number, numbers.Integral) or number < 1:
        raise GoalError(f"number must be a whole number from 1, not {number!r}")
    t, v = _waveform(t, ("v", v))
    times = _crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size < number:
        which = "" if number == 1 else f" number {number}"
        raise GoalError(f"no {edge} crossing{which} of level {level:.6g} in window "
                        f"{_window(t, after)}: found {times.size}; "
                        f"v spans {v.min():.6g}..{v.max():.6g}")
    return float(times[number - 1])


def crossing_delay(t, first, first_level, first_edge, second, second_level, second_edge,
                   after=None, names=("first", "second")):
    """First crossing of `second` minus first crossing of `first`, both at or after `after`.

    names label the two vectors in an error.
    """
    first_level = _finite("first_level", first_level)
    first_edge = _edge("first_edge", first_edge)
    second_level = _finite("second_level", second_level)
    second_edge = _edge("second_edge", second_edge)
    after = _after(after)
    t, first, second = _waveform(t, ("first", first), ("second", second))
    try:
        start = crossing(t, first, first_level, first_edge, after)
    except GoalError as error:
        raise GoalError(f"{names[0]}: {error}") from None
    try:
        end = crossing(t, second, second_level, second_edge, after)
    except GoalError as error:
        raise GoalError(f"{names[1]}: {error}") from None
    return end - start


def delay(t, vin, vout, vdd, in_edge, out_edge, in_pct, out_pct, after=None):
    """Output crossing time minus input crossing time.

    Both are the first crossing in their direction at or after `after`, which
    should be the start of the input edge. The output may cross before the input
    does (a slow input and a light load), and the delay is then negative.
    """
    vdd = _vdd(vdd)
    in_edge = _edge("in_edge", in_edge)
    out_edge = _edge("out_edge", out_edge)
    in_pct = _pct("in_pct", in_pct)
    out_pct = _pct("out_pct", out_pct)
    after = _after(after)
    t, vin, vout = _waveform(t, ("vin", vin), ("vout", vout))
    return crossing_delay(t, vin, vdd * in_pct / 100.0, in_edge, vout, vdd * out_pct / 100.0,
                          out_edge, after, names=("input", "output"))


def transition(t, v, vdd, edge, lower_pct, upper_pct, derate=1.0, after=None):
    """Liberty transition time of the first edge at or after `after`.

    The measured time between the slew thresholds (lower then upper on a rising edge,
    upper then lower on a falling one), divided by the slew derate.
    """
    # divide by the derate, because the library's transition times are derated to the
    # trip points so that table * derate = measured (Liberty Reference Manual, Chapter 1
    # "Library Group Description and Syntax", "slew_derate_from_library Simple Attribute",
    # section 1.6.29 in Version 2007.03). 30-70 % trip points with derate 0.5 give the
    # 10-90 % equivalent of a linear edge.
    vdd = _vdd(vdd)
    edge = _edge("edge", edge)
    lower_pct = _pct("lower_pct", lower_pct)
    upper_pct = _pct("upper_pct", upper_pct)
    if not lower_pct < upper_pct:
        raise GoalError(f"lower_pct ({lower_pct:g}) must be below upper_pct ({upper_pct:g})")
    derate = _finite("derate", derate)
    if not 0.0 < derate <= 1.0:
        raise GoalError(f"derate must be within (0, 1], not {derate!r}")
    after = _after(after)
    t, v = _waveform(t, ("v", v))

    # trip points in edge order
    lower = vdd * lower_pct / 100.0
    upper = vdd * upper_pct / 100.0
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    start = crossing(t, v, first, edge, after)
    end = crossing(t, v, second, edge, start)
    return (end - start) / derate


# window statistics

def _span(t, start, stop):
    """The window [start, stop] checked against t, defaulting to the whole waveform."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not start < stop:
        raise GoalError(f"window [{start:.6g}, {stop:.6g}] is empty: "
                        f"start must be before stop")
    if start < t[0] or stop > t[-1]:
        raise GoalError(f"window [{start:.6g}, {stop:.6g}] is not within the waveform "
                        f"[{t[0]:.6g}, {t[-1]:.6g}]")
    return start, stop


def _clip(t, v, start, stop):
    """Corners (x, y) of the piecewise linear waveform over [start, stop]."""
    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    y = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return x, y


def _bound(name, value):
    return None if value is None else _finite(name, value)


def _windowed(t, v, start, stop):
    """Checked (t, v, start, stop), the window defaulting to the whole waveform."""
    start = _bound("start", start)
    stop = _bound("stop", stop)
    t, v = _waveform(t, ("v", v))
    start, stop = _span(t, start, stop)
    return t, v, start, stop


def integral(t, v, start, stop):
    """Trapezoidal integral of v over [start, stop], the ends interpolated.

    Exact for a piecewise linear waveform, and the charge when v is a current.
    """
    start = _finite("start", start)
    stop = _finite("stop", stop)
    t, v = _waveform(t, ("v", v))
    if not start <= stop:
        raise GoalError(f"start ({start:.6g}) must not be after stop ({stop:.6g})")
    if start < t[0] or stop > t[-1]:
        raise GoalError(f"window [{start:.6g}, {stop:.6g}] is not within the waveform "
                        f"[{t[0]:.6g}, {t[-1]:.6g}]")
    x, y = _clip(t, v, start, stop)
    return float(np.sum(np.diff(x) * (y[:-1] + y[1:]) / 2.0))


def mean(t, v, start=None, stop=None):
    """Time-weighted mean of v over [start, stop], by default the whole waveform."""
    t, v, start, stop = _windowed(t, v, start, stop)
    return integral(t, v, start, stop) / (stop - start)


def rms(t, v, start=None, stop=None):
    """Root mean square of v over [start, stop], exact for a piecewise linear waveform."""
    t, v, start, stop = _windowed(t, v, start, stop)
    x, y = _clip(t, v, start, stop)
    y0, y1 = y[:-1], y[1:]
    square = np.sum(np.diff(x) * (y0 * y0 + y0 * y1 + y1 * y1) / 3.0)
    return math.sqrt(square / (stop - start))


def minimum(t, v, start=None, stop=None):
    """Least value of v over [start, stop], the ends interpolated."""
    t, v, start, stop = _windowed(t, v, start, stop)
    return float(np.min(_clip(t, v, start, stop)[1]))


def maximum(t, v, start=None, stop=None):
    """Greatest value of v over [start, stop], the ends interpolated."""
    t, v, start, stop = _windowed(t, v, start, stop)
    return float(np.max(_clip(t, v, start, stop)[1]))


# first harmonic

def _shape(x):
    """(sin x - x cos x) / x**2 for x > 0, by its series where it cancels."""
    result = np.empty_like(x)
    small = x < 1e-3
    xs = x[small]
    result[small] = xs / 3.0 - xs ** 3 / 30.0
    xl = x[~small]
    result[~small] = (np.sin(xl) - xl * np.cos(xl)) / (xl * xl)
    return result


def fundamental(t, v, frequency, periods=1):
    """First harmonic of v over the last `periods` periods, as (magnitude, phase in degrees).

    The convention is that of the ngspice fourier command: dc + A*sin(2*pi*f*t + phi)
    gives (A, phi), the phase referred to t = 0 and the DC removed.
    """
    frequency = _finite("frequency", frequency)
    if frequency <= 0.0:
        raise GoalError(f"frequency must be positive, not {frequency!r}")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise GoalError(f"periods must be a whole number from 1, not {periods!r}")
    t, v = _waveform(t, ("v", v))

    # last whole periods
    span = periods / frequency
    start = t[-1] - span
    # take t[0] when start falls short of it by rounding only, because a run exactly one
    # window long can lose a few ulps in the subtraction.
    if t[0] - 8.0 * np.spacing(max(abs(t[-1]), span)) <= start < t[0]:
        start = t[0]
    if start < t[0]:
        raise GoalError(f"{periods} period(s) of {1.0 / frequency:.6g} need "
                        f"[{start:.6g}, {t[-1]:.6g}], longer than the waveform "
                        f"[{t[0]:.6g}, {t[-1]:.6g}]")

    # clip and remove the dc
    x, y = _clip(t, v, start, t[-1])
    y = y - np.sum(np.diff(x) * (y[:-1] + y[1:]) / 2.0) / (x[-1] - x[0])

    # exact segment integrals of y*exp(-jwt)
    omega = 2.0 * math.pi * frequency
    half = np.diff(x) / 2.0
    middle = (x[:-1] + x[1:]) / 2.0
    level = (y[:-1] + y[1:]) / 2.0
    slope = np.diff(y) / np.diff(x)
    phase = omega * half
    pieces = np.exp(-1j * omega * middle) * (
        level * 2.0 * np.sin(phase) / omega - 2j * slope * half ** 2 * _shape(phase))
    coefficient = 2.0 / (x[-1] - x[0]) * np.sum(pieces)

    return float(abs(coefficient)), math.degrees(np.angle(1j * coefficient))
