import math
from bisect import bisect_right


def _axis(index, name):
    try:
        index = [float(value) for value in index]
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a list of numbers, not {index!r}") from None
    if len(index) < 2:
        raise ValueError(f"{name} has {len(index)} point(s): a lookup needs at least 2")
    if not all(math.isfinite(value) for value in index):
        raise ValueError(f"{name} holds a value that is not finite: {index}")
    for before, after in zip(index, index[1:]):
        if not after > before:
            raise ValueError(f"{name} is not increasing: {before} then {after}")
    return index


def _point(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _finite(values, name):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} holds a value that is not finite: {values}")
    return values


def _interval(index, value):
    """The i of the interval [index[i], index[i+1]] used for value, the outermost one
    when value is off the grid."""
    return min(max(bisect_right(index, value) - 1, 0), len(index) - 2)


def lookup1(index, values, x):
    """values(x) for a 1-D table, as OpenSTA looks it up.

    The value is interpolated inside the index and extrapolated linearly from the two
    outermost points outside it. The index needs at least 2 strictly increasing points.
    """
    index = _axis(index, "index")
    values = _finite(values, "values")
    if len(values) != len(index):
        raise ValueError(f"{len(values)} values for an index of {len(index)} points")
    x = _point(x, "x")
    i = _interval(index, x)
    t = (x - index[i]) / (index[i + 1] - index[i])
    return (1.0 - t) * values[i] + t * values[i + 1]


def lookup(index_1, index_2, values, x1, x2):
    """values(x1, x2) for a 2-D table with values[i][j] at (index_1[i], index_2[j]).

    As OpenSTA does for NLDM tables, the value is interpolated bilinearly inside the grid
    and extrapolated linearly from the outermost interval outside it. Each index needs at
    least 2 strictly increasing points.
    """
    # grid checks
    index_1 = _axis(index_1, "index_1")
    index_2 = _axis(index_2, "index_2")
    rows = [_finite(row, "values") for row in values]
    if len(rows) != len(index_1):
        raise ValueError(f"{len(rows)} rows of values for an index_1 of {len(index_1)} points")
    for number, row in enumerate(rows):
        if len(row) != len(index_2):
            raise ValueError(f"row {number} has {len(row)} values for an index_2 of "
                             f"{len(index_2)} points")

    # interval and fraction
    x1 = _point(x1, "x1")
    x2 = _point(x2, "x2")
    i = _interval(index_1, x1)
    j = _interval(index_2, x2)
    t = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])

    # bilinear blend
    return ((1.0 - t) * (1.0 - u) * rows[i][j]
            + t * (1.0 - u) * rows[i + 1][j]
            + (1.0 - t) * u * rows[i][j + 1]
            + t * u * rows[i + 1][j + 1])


def table_lookup(table, transition, load):
    """A `writer.Table`'s value at an input transition (ns) and a load (pF)."""
    return lookup(table.index_1, table.index_2, table.values, transition, load)
