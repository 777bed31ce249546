import multiprocessing
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(autouse=True)
def own_sample_store(monkeypatch):
    """Every test keeps its samples under its own build folder, whatever the shell sets."""
    monkeypatch.delenv("INDEX_SIGMA_SAMPLES", raising=False)


def _in_child(queue, function, args):
    try:
        queue.put(("ok", function(*args)))
    except BaseException as error:
        queue.put(("error", f"{type(error).__name__}: {error}"))


@pytest.fixture
def isolated():
    """Run a function in a fresh process, since a process holds one ngspice instance."""

    def run(function, *args):
        context = multiprocessing.get_context("fork")
        queue = context.Queue()
        process = context.Process(target=_in_child, args=(queue, function, args))
        process.start()
        status, value = queue.get(timeout=600)
        process.join()
        return status, value

    return run


def run_cli(capsys, *words):
    """Exit status and standard error of one command line."""
    from index_sigma import __main__ as cli
    try:
        status = cli.main(list(words))
    except SystemExit as error:
        status = error.code
    return status, capsys.readouterr().err
