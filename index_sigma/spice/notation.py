import math
import numbers
import re

# numbers reach ngspice without a suffix, because SPICE reads M as milli and SLiCAP as mega.
SUFFIXES = {
    "f": -15, "p": -12, "n": -9, "u": -6, "m": -3,
    "k": 3, "M": 6, "G": 9, "T": 12,
}

_NUMBER = re.compile(r"(?P<mantissa>[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+))"
                     r"(?:[eE](?P<exponent>[+-]?[0-9]+))?"
                     r"(?P<rest>.*)", re.ASCII | re.DOTALL)


class NotationError(ValueError):
    """A value that is not a number in SLiCAP notation."""


def to_float(value) -> float:
    """The float of a SLiCAP number ('10M' is 1e7, '10m' is 0.01).

    value is a string (a plain number with an optional exponent and at most one
    suffix of f p n u m k M G T) or a Python int or float other than a bool.
    Anything else raises NotationError.
    """
    # python numbers
    if isinstance(value, bool):
        raise NotationError(f"{value!r} is a bool, not a number")
    if isinstance(value, numbers.Real):
        try:
            result = float(value)
        except (OverflowError, TypeError, ValueError) as error:
            raise NotationError(f"{value!r} can't be a float: {error}") from None
        if not math.isfinite(result):
            raise NotationError(f"{value!r} is not finite")
        return result

    # text in SLiCAP notation
    if not isinstance(value, str):
        raise NotationError(f"{value!r} ({type(value).__name__}) is not a number "
                            "in SLiCAP notation")
    text = value.strip()
    if not text:
        raise NotationError(f"{value!r} is empty, not a number")
    match = _NUMBER.fullmatch(text)
    if not match:
        raise NotationError(f"{value!r} is not a number in SLiCAP notation")

    # scale suffix
    rest = match.group("rest")
    shift = 0
    if rest:
        if rest in SUFFIXES:
            shift = SUFFIXES[rest]
        elif rest.isalpha():
            hint = ""
            if rest.upper() == "MEG":
                hint = " (SLiCAP writes mega as M and milli as m)"
            raise NotationError(f"{value!r} has an unknown suffix {rest!r}; "
                                f"known: {' '.join(SUFFIXES)}{hint}")
        else:
            raise NotationError(f"{value!r} is not a number in SLiCAP notation: "
                                f"{rest!r} follows {text[:len(text) - len(rest)]!r}")

    # convert the text once, so that '1.5k' rounds exactly as float('1.5e3') does.
    exponent = int(match.group("exponent") or 0) + shift
    result = float(f"{match.group('mantissa')}e{exponent}")
    if not math.isfinite(result):
        raise NotationError(f"{value!r} is out of the range of a float")
    return result


def spice(value) -> str:
    """The value as plain text for ngspice, never with a suffix, that reads back exactly.

    The shortest of the texts '{:.{n}g}' for n from 1 to 17 that parse back to the
    same float is taken, the smallest n among equally short ones. '10M' gives '1e+07',
    '10m' gives '0.01', '2p' gives '2e-12' and '1.5k' gives '1500' (shorter than the
    '1.5e+03' of n=2).
    """
    number = to_float(value)
    best = None
    for digits in range(1, 18):
        text = f"{number:.{digits}g}"
        if float(text) == number and (best is None or len(text) < len(best)):
            best = text
    assert best is not None
    return best
