import argparse
import json
import os
import platform
import re
import statistics
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

from ..char import kit

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_1v80"
LARGE_CORNER = "ff_n40C_1v95_ccsnoise"
TARGET_RATIO = 2.0
REPORT = "parse_benchmark.json"

PYTHON_READERS = ("index_sigma", "liberty-parser")
OPENSTA = "OpenSTA"
STARTUP = "OpenSTA start-up"
ROWS = PYTHON_READERS + (OPENSTA, STARTUP)

COMPLAINT = re.compile(r"\s*(warning|error)\b", re.IGNORECASE)
COUNT = re.compile(r"cells (\d+)")


class BenchmarkError(RuntimeError):
    pass


@dataclass
class Child:
    wall_s: float
    cpu_s: float
    peak_mib: float
    exit_code: int
    stdout: str
    stderr: str


# report figures

def median(times):
    if not times:
        raise BenchmarkError("no times to take the median of")
    return statistics.median(times)


def ratio(seconds, opensta_seconds):
    if opensta_seconds <= 0:
        raise BenchmarkError(f"OpenSTA's time is {opensta_seconds} s, so no ratio can be taken")
    return seconds / opensta_seconds


def target_met(own_ratio, target=TARGET_RATIO):
    return own_ratio <= target


def cpu_model(cpuinfo):
    for line in cpuinfo.splitlines():
        name, _, value = line.partition(":")
        if name.strip() == "model name" and value.strip():
            return value.strip()
    raise BenchmarkError("/proc/cpuinfo has no model name")


# checks on a child

def failure(exit_code, stdout, stderr):
    """What went wrong in a reader's child, or None when it read cleanly."""
    lines = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if line.strip()]
    complaints = [line for line in lines if COMPLAINT.match(line)]
    if exit_code:
        how = f"signal {-exit_code}" if exit_code < 0 else f"exit code {exit_code}"
        # take the last stderr line, because a Python traceback ends with the error itself.
        errors = [line.strip() for line in stderr.splitlines() if line.strip()]
        detail = (complaints or errors[-1:] or lines[-1:] or ["no output"])[0]
        return f"{how}: {detail}"
    if complaints:
        return complaints[0]
    return None


def cell_count(stdout, counted=True):
    """The count a child printed as ``cells N``; None from a child that should print nothing."""
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    if not counted:
        if lines:
            raise BenchmarkError(f"unexpected output {lines[0]!r}")
        return None
    match = len(lines) == 1 and COUNT.fullmatch(lines[0])
    if not match:
        raise BenchmarkError(f"printed {stdout.strip()[:200]!r} in place of a cell count")
    cells = int(match.group(1))
    if cells == 0:
        raise BenchmarkError("read no cells")
    return cells


# child processes

def child_environment():
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    # limit OpenMP to one thread, because numpy's idle thread pool adds CPU time to
    # liberty-parser's child.
    environment.setdefault("OMP_NUM_THREADS", "1")
    return environment


def spawn(command, scratch):
    """Run one child to its end, with its own wall time, CPU time and peak memory."""
    # output to scratch files
    stdout = Path(scratch) / "stdout"
    stderr = Path(scratch) / "stderr"
    writing = os.O_WRONLY | os.O_CREAT | os.O_TRUNC
    actions = [(os.POSIX_SPAWN_OPEN, 0, os.devnull, os.O_RDONLY, 0),
               (os.POSIX_SPAWN_OPEN, 1, str(stdout), writing, 0o644),
               (os.POSIX_SPAWN_OPEN, 2, str(stderr), writing, 0o644)]

    # run and wait
    start = time.perf_counter()
    try:
        pid = os.posix_spawnp(command[0], command, child_environment(), file_actions=actions)
    except OSError as error:
        raise BenchmarkError(f"{command[0]} can't be started: {error.strerror or error}") from None
    _, status, usage = os.wait4(pid, 0)
    wall = time.perf_counter() - start

    # ru_maxrss in KiB on Linux
    return Child(wall, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024,
                 os.waitstatus_to_exitcode(status),
                 stdout.read_text(errors="replace"), stderr.read_text(errors="replace"))


def opensta_script(text, scratch, name):
    script = Path(scratch) / f"{name}.tcl"
    script.write_text(text)
    return ["sta", "-no_init", "-no_splash", "-exit", str(script)]


def command_of(reader, path, scratch):
    if reader in PYTHON_READERS:
        return [sys.executable, "-m", "index_sigma.benchmarks.read", reader, str(path)]
    if reader == OPENSTA:
        return opensta_script(f"read_liberty {{{path}}}\n", scratch, "read")
    if reader == STARTUP:
        return opensta_script("", scratch, "empty")
    raise BenchmarkError(f"no reader named {reader}")


def run_reader(reader, path, scratch):
    """One child of a reader on one file, with the cells it read (None for OpenSTA)."""
    child = spawn(command_of(reader, path, scratch), scratch)
    message = failure(child.exit_code, child.stdout, child.stderr)
    if message:
        raise BenchmarkError(f"{reader} failed on {path}: {message}")
    try:
        cells = cell_count(child.stdout, counted=reader in PYTHON_READERS)
    except BenchmarkError as error:
        raise BenchmarkError(f"{reader} on {path}: {error}") from None
    return child, cells


def opensta_cells(path, scratch):
    # count the cells in a run of its own, because the timed runs must measure read_liberty
    # alone.
    script = f'read_liberty {{{path}}}\nputs "cells [llength [get_lib_cells */*]]"\n'
    child = spawn(opensta_script(script, scratch, "count"), scratch)
    message = failure(child.exit_code, child.stdout, child.stderr)
    if message:
        raise BenchmarkError(f"{OPENSTA} failed on {path}: {message}")
    try:
        return cell_count(child.stdout)
    except BenchmarkError as error:
        raise BenchmarkError(f"{OPENSTA} on {path}: {error}") from None


# the machine and the tools

def versions():
    try:
        found = {"python": platform.python_version(), "lark": metadata.version("lark"),
                 "liberty-parser": metadata.version("liberty-parser")}
    except metadata.PackageNotFoundError as error:
        raise BenchmarkError(f"{error.name} is not installed in {sys.prefix}") from None
    try:
        result = subprocess.run(["sta", "-version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchmarkError(f"sta -version: {error}") from None
    if result.returncode or not result.stdout.strip():
        raise BenchmarkError(f"sta -version failed: {(result.stderr or result.stdout).strip()}")
    found[OPENSTA] = result.stdout.strip()
    return found


def machine():
    try:
        cpuinfo = Path("/proc/cpuinfo").read_text()
    except OSError as error:
        raise BenchmarkError(f"/proc/cpuinfo can't be read: {error.strerror}") from None
    return {"cpu_model": cpu_model(cpuinfo), "cpus": os.cpu_count(),
            "system": platform.platform()}


# the benchmark

def summary(children, opensta):
    walls = [child.wall_s for child in children]
    cpus = [child.cpu_s for child in children]
    row = {"wall_s": walls, "cpu_s": cpus, "peak_mib": [child.peak_mib for child in children],
           "median_wall_s": median(walls), "median_cpu_s": median(cpus),
           "max_peak_mib": max(child.peak_mib for child in children)}
    if opensta:
        row["wall_ratio_to_opensta"] = ratio(row["median_wall_s"], opensta["median_wall_s"])
        row["cpu_ratio_to_opensta"] = ratio(row["median_cpu_s"], opensta["median_cpu_s"])
    return row


def run(repeats=3, out="build/reports", log=sys.stdout):
    if repeats < 1:
        raise BenchmarkError(f"repeats must be 1 or more, not {repeats}")
    library = kit.shipped_liberty(CORNER)
    large = kit.shipped_liberty(LARGE_CORNER)
    report = {"machine": machine(), "versions": versions(), "repeats": repeats,
              "target": {"ratio": TARGET_RATIO, "measure": "median CPU time"}}

    with tempfile.TemporaryDirectory(prefix="parse_benchmark_") as scratch:
        children = {row: [] for row in ROWS}
        cells = {}

        # interleave the readers, so that a busy spell on the machine falls on all of them alike.
        for _ in range(repeats):
            for row in ROWS:
                child, count = run_reader(row, library, scratch)
                children[row].append(child)
                if count is not None:
                    cells.setdefault(row, set()).add(count)
        cells[OPENSTA] = {opensta_cells(library, scratch)}

        # large library, once
        large_child, large_cells = run_reader("index_sigma", large, scratch)

    # cell counts agree
    if len(set().union(*cells.values())) != 1:
        found = ", ".join(f"{row} {sorted(counts)}" for row, counts in cells.items())
        raise BenchmarkError(f"the readers disagree on the cell count of {library}: {found}")

    # figures against OpenSTA
    opensta = summary(children[OPENSTA], None)
    rows = {row: summary(children[row], opensta) for row in ROWS}
    own_ratio = rows["index_sigma"]["cpu_ratio_to_opensta"]
    report["target"].update({"index_sigma_ratio": own_ratio, "met": target_met(own_ratio)})
    report["library"] = {"path": str(library), "bytes": library.stat().st_size,
                         "cells": cells[OPENSTA].pop()}
    report["readers"] = rows
    report["large_library"] = {"path": str(large), "bytes": large.stat().st_size,
                               "reader": "index_sigma", "cells": large_cells,
                               "wall_s": large_child.wall_s, "cpu_s": large_child.cpu_s,
                               "peak_mib": large_child.peak_mib}

    # report file and table
    path = Path(out) / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2) + "\n")
    print_table(report, path, log)
    return report


def print_table(report, path, log):
    library = report["library"]
    print(f"{Path(library['path']).name} ({library['bytes'] / 1e6:.1f} MB, "
          f"{library['cells']} cells), median of {report['repeats']} runs", file=log)
    print(f"{'reader':<18} {'wall s':>8} {'CPU s':>8} {'peak MiB':>9} {'CPU / OpenSTA':>14}",
          file=log)
    for name, row in report["readers"].items():
        print(f"{name:<18} {row['median_wall_s']:>8.3f} {row['median_cpu_s']:>8.3f} "
              f"{row['max_peak_mib']:>9.1f} {row['cpu_ratio_to_opensta']:>14.2f}", file=log)
    target = report["target"]
    verdict = "met" if target["met"] else "not met"
    print(f"target: index_sigma within {target['ratio']:g}x of OpenSTA's read_liberty CPU time, "
          f"{verdict} at {target['index_sigma_ratio']:.2f}x", file=log)
    large = report["large_library"]
    print(f"{Path(large['path']).name} ({large['bytes'] / 1e6:.1f} MB, {large['cells']} cells), "
          f"index_sigma once: {large['wall_s']:.2f} s wall, {large['cpu_s']:.2f} s CPU, "
          f"{large['peak_mib']:.1f} MiB peak", file=log)
    print(f"report: {path}", file=log)


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not 1 or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m index_sigma.benchmarks.parse")
    parser.add_argument("--repeats", type=positive, default=3,
                        help="runs of each reader (default: 3)")
    parser.add_argument("--out", default="build/reports",
                        help=f"folder of {REPORT} (default: build/reports)")
    arguments = parser.parse_args(argv)

    try:
        run(arguments.repeats, arguments.out)
    except (BenchmarkError, kit.KitError) as error:
        print(f"parse benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
