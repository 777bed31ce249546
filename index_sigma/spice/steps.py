import numbers
from dataclasses import dataclass

from .notation import NotationError, to_float

METHODS = ("lin", "log", "list")
TEMPERATURE = "TEMP"

# keys of each method
_KEYS = {
    "lin": ("param", "method", "start", "stop", "num"),
    "log": ("param", "method", "start", "stop", "num"),
    "list": ("param", "method", "values"),
}


class StepError(ValueError):
    """A step dictionary that does not give a usable list of values."""


@dataclass(frozen=True)
class Step:
    param: str
    values: tuple

    @property
    def temperature(self):
        return self.param.upper() == TEMPERATURE

    def __len__(self):
        return len(self.values)


def _number(step, key, value):
    try:
        return to_float(value)
    except NotationError as error:
        raise StepError(f"step {key} of {step.get('param')!r}: {error}") from None


def _count(step):
    num = step["num"]
    if isinstance(num, bool) or not isinstance(num, numbers.Integral):
        raise StepError(f"step num must be a whole number, not {num!r}")
    if num < 1:
        raise StepError(f"step num must be at least 1, not {num}")
    return int(num)


def parse(step):
    """The Step of a step dictionary as SLiCAP's ngspice interface writes it.

    None stays None (an unstepped run). A lin or log step ends exactly on stop.
    """
    if step is None:
        return None
    if not isinstance(step, dict):
        raise StepError(f"a step is a dictionary, not {type(step).__name__}")

    # method and keys
    method = step.get("method")
    if method not in METHODS:
        raise StepError(f"step method must be one of {', '.join(METHODS)}, not {method!r}")
    wanted = _KEYS[method]
    missing = [key for key in wanted if key not in step]
    unknown = sorted(set(step) - set(wanted))
    if missing or unknown:
        raise StepError(f"a {method} step takes {', '.join(wanted)}; "
                        f"missing: {', '.join(missing) or 'none'}, "
                        f"unknown: {', '.join(unknown) or 'none'}")

    # parameter name
    param = step["param"]
    if not isinstance(param, str) or not param.strip() or " " in param.strip():
        raise StepError(f"step param must be a name, not {param!r}")
    param = param.strip()

    # listed values
    if method == "list":
        values = step["values"]
        if isinstance(values, (str, bytes)) or not isinstance(values, (list, tuple)):
            raise StepError(f"step values must be a list, not {values!r}")
        if not values:
            raise StepError(f"step values of {param} are empty")
        parsed = [_number(step, "values", value) for value in values]
        repeated = sorted({value for value in parsed if parsed.count(value) > 1})
        if repeated:
            raise StepError(f"step values of {param} repeat {', '.join(f'{v:g}' for v in repeated)}")
        return Step(param, tuple(parsed))

    # lin and log ranges
    start = _number(step, "start", step["start"])
    stop = _number(step, "stop", step["stop"])
    num = _count(step)
    if num == 1:
        if start != stop:
            raise StepError(f"a {method} step of {param} with num 1 runs start only; "
                            f"give stop equal to start ({start:g}) or num of 2 or more")
        return Step(param, (start,))
    if start == stop:
        raise StepError(f"a {method} step of {param} from {start:g} to itself takes num 1, not {num}")
    if method == "lin":
        values = [start + (stop - start) * index / (num - 1) for index in range(num - 1)]
    else:
        if start * stop <= 0:
            raise StepError(f"a log step of {param} can't pass through or start at zero "
                            f"({start:g} to {stop:g})")
        ratio = stop / start
        values = [start * ratio ** (index / (num - 1)) for index in range(num - 1)]
    return Step(param, tuple(values) + (stop,))
