import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

# progress lines per run
PROGRESS_LINES = 20

_state = {}


def _start(run_root):
    os.environ["OMP_NUM_THREADS"] = "1"
    _state["run_root"] = Path(run_root)


def engine():
    """This worker's engine, made on first use in its own run folder."""
    # import on first use, because jobs without a simulator (Liberty reads) need no numpy.
    from .engine import Engine
    if "engine" not in _state:
        root = _state.get("run_root") or Path("build/run")
        _state["engine"] = Engine(root / f"worker-{os.getpid()}")
    return _state["engine"]


def workers():
    count = os.environ.get("INDEX_SIGMA_WORKERS")
    if count:
        if not count.isdigit() or int(count) < 1:
            raise ValueError(f"INDEX_SIGMA_WORKERS must be a whole number above 0, not '{count}'")
        return int(count)
    # count the cores this process may use, because taskset or a container can leave it fewer
    # than the machine has.
    return len(os.sched_getaffinity(0))


def progress_due(done, total):
    """Whether job number done of total gets a progress line (the last, and about every 1/20th)."""
    return done == total or done % max(1, total // PROGRESS_LINES) == 0


def run(jobs, run_root, label, log=sys.stderr):
    """Run (function, args) jobs on the pool and return their results in job order.

    A job that raises stops the run. Jobs not yet started are cancelled, and the first
    error is raised after the running ones end.
    """
    run_root = Path(run_root).resolve()
    run_root.mkdir(parents=True, exist_ok=True)
    results = [None] * len(jobs)
    started = time.monotonic()
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(workers(), max(1, len(jobs))), mp_context=context,
                             initializer=_start, initargs=(str(run_root),)) as pool:
        futures = {pool.submit(function, *args): index for index, (function, args) in enumerate(jobs)}

        # results by job index
        done = 0
        failure = None
        for future in as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                failure = failure or error
                for other in futures:
                    other.cancel()
            done += 1
            if progress_due(done, len(jobs)):
                print(f"{label}: {done}/{len(jobs)} jobs, {time.monotonic() - started:.0f} s",
                      file=log, flush=True)
        if failure is not None:
            raise failure
    return results
