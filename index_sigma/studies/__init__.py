import importlib
import pkgutil

from ..char.flow import CORNERS, library_file


class StudyError(RuntimeError):
    """A study that cannot judge: a missing library, deck or table, or a figure that is not a
    number. A study's misses are rows with pass False, never this error."""


_STUDIES = {}


def study(name):
    """Register a function as the study called name.

    The function takes the library folder, the build folder and the corner names (None for
    every corner) as keywords, and returns one row per figure with a boolean "pass".
    """
    def register(function):
        if name in _STUDIES and _STUDIES[name] is not function:
            raise StudyError(f"two studies are called {name}")
        _STUDIES[name] = function
        return function
    return register


def studies():
    """Every registered study by name, with every module of this package imported."""
    for module in pkgutil.iter_modules(__path__):
        importlib.import_module(f"{__name__}.{module.name}")
    return dict(sorted(_STUDIES.items()))


def ramp_pulse(vdd, start, ramps, rest):
    """PWL stimulus of one input pulse (V, s), with the time its fall starts and the stop time.

    The input rises at start over ramps[0], rests for rest, falls over ramps[1] and rests for
    rest again.
    """
    rise, fall = ramps
    fall_at = start + rise + rest
    return (["PWL", 0, 0, start, 0, start + rise, vdd, fall_at, vdd, fall_at + fall, 0],
            fall_at, fall_at + fall + rest)


def per_corner(run, library, build, corners):
    """Rows of run(library file, corner name, build) over the corners named, or over every
    corner for None, with the library file of each corner under the folder library."""
    unknown = sorted(set(corners or []) - set(CORNERS))
    if unknown:
        raise StudyError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    results = []
    for corner in corners or list(CORNERS):
        results += run(library_file(library, corner), corner, build)
    return results
