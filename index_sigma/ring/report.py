import os
import sys
from pathlib import Path

from .predict import RingError, longest, predict, read, slowest_stage
from .rings import RINGS, SINGLE_INPUT


def wire_text(wires):
    femto = [round(value * 1e3, 6) for value in wires]
    if len(set(femto)) == 1:
        return f"wire {femto[0]:g} fF at every stage"
    return "wire " + " ".join(f"{value:g}" for value in femto) + " fF by stage"


def line(prediction):
    period = prediction.period * 1e3
    stage = slowest_stage(prediction)
    if prediction.sigma is None:
        spread = "no sigma read"
    else:
        sigma = prediction.sigma * 1e3
        spread = f"sigma early {sigma:.3f} ps, late {sigma:.3f} ps"
    return (f"ring {prediction.ring} on {prediction.library} ({prediction.temperature:g} C, "
            f"{wire_text(prediction.wires)}): period {period:.2f} ps, "
            f"{1e3 / prediction.period:.1f} MHz, {spread}, slowest stage {stage} "
            f"({prediction.stage_delays()[stage] * 1e3:.2f} ps), "
            f"{prediction.iterations} iterations")


def write(path, lines, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(f"# written by {command}\n" + "".join(f"{line}\n" for line in lines))
    os.replace(temporary, path)


def run(paths, names=None, wire=None, log=sys.stdout, out=None, command=None):
    """Predictions of the rings named (every ring for None) from each library, printed, by
    ring name in the order of paths. out also gets the printed lines, under a line that names
    the command."""
    names = list(names or RINGS)
    unknown = [name for name in names if name not in RINGS]
    if unknown:
        raise RingError(f"unknown ring {', '.join(unknown)}; known: {', '.join(RINGS)}")
    if not paths:
        raise RingError("no library given")
    trees = [(path, read(path)) for path in paths]
    lines = []

    def say(text):
        lines.append(text)
        print(text, file=log)

    # each ring on each library
    predictions = {name: [] for name in names}
    for path, tree in trees:
        for name in names:
            prediction = predict(path, RINGS[name], wire, True, tree)
            predictions[name].append(prediction)
            say(line(prediction))
            if name in SINGLE_INPUT:
                single = predict(path, SINGLE_INPUT[name], wire, False, tree)
                say(f"ring {name} on {single.library} timed with the single-input "
                    f"{SINGLE_INPUT[name].pin} arc of {single.cell}: period "
                    f"{single.period * 1e3:.2f} ps "
                    f"({(single.period / prediction.period - 1) * 100:+.1f}% against the tied "
                    "stage)")

    # longest period over the libraries
    for name in names:
        slowest = longest(predictions[name])
        say(f"ring {name}: longest period {slowest.period * 1e3:.2f} ps on {slowest.library} "
            f"of {len(predictions[name])} "
            f"{'library' if len(predictions[name]) == 1 else 'libraries'}")
    if out:
        write(out, lines, command or "python -m index_sigma ring")
    return predictions
