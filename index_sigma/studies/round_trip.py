import sys
import time
from pathlib import Path

from ..char import kit
from ..liberty import grammar, scanner, tree
from ..spice import pool
from . import StudyError, study

# 16 NLDM and 2 ccsnoise corners
SHIPPED = 18


def shipped_files():
    folder = kit.pdk_root() / f"libs.ref/{kit.LIBRARY}/lib"
    files = sorted(folder.glob(f"{kit.LIBRARY}__*.lib"))
    if len(files) != SHIPPED:
        raise StudyError(f"{folder} holds {len(files)} Liberty files of {kit.LIBRARY}, "
                         f"not the {SHIPPED} that the kit ships")
    return files


def _label(item):
    if isinstance(item, tree.Group):
        return f"{item.type} ({', '.join(item.args)})"
    if isinstance(item, (tree.Attribute, tree.ComplexAttribute)):
        return item.name
    return type(item).__name__


def first_difference(first, second, where=""):
    """Where two trees first differ, as text, or None when they are equal."""
    if type(first) is not type(second):
        return (f"{where}: {type(first).__name__} {_label(first)} against "
                f"{type(second).__name__} {_label(second)}")
    if isinstance(first, tree.Attribute):
        if (first.name, first.value_text) != (second.name, second.value_text):
            return f"{where}/{first.name}: {first.value_text!r} against {second.value_text!r}"
        return None
    if isinstance(first, tree.ComplexAttribute):
        if (first.name, first.args) != (second.name, second.args):
            return f"{where}/{first.name}: {first.args!r} against {second.args!r}"
        return None
    here = f"{where}/{_label(first)}"
    if (first.type, first.args) != (second.type, second.args):
        return f"{here}: against {_label(second)}"
    for index, (mine, theirs) in enumerate(zip(first.items, second.items)):
        found = first_difference(mine, theirs, here)
        if found:
            return found
    if len(first.items) != len(second.items):
        return f"{here}: {len(first.items)} items against {len(second.items)}"
    return None


def count_groups(group):
    return 1 + sum(count_groups(item) for item in group.items if isinstance(item, tree.Group))


def round_trip(path):
    """Figures of one file's parse, write and second parse; a parse error raises.

    The file is read by the scanner and by the grammar alone, and both trees must agree.
    """
    path = Path(path)
    text = grammar.read_text(path)
    started = time.process_time()
    try:
        first = scanner.scan(text)
        reader = "scanner"
    except scanner.Unsupported:
        first = grammar.parse_with_grammar(text, path)
        reader = "grammar"
    parsed = time.process_time()
    by_grammar = grammar.parse_with_grammar(text, path)
    checked = time.process_time()
    written = tree.format_liberty(first)
    formatted = time.process_time()
    second = grammar.parse_text(written, f"{path} as written")
    again = time.process_time()
    difference = first_difference(first, by_grammar)
    if difference:
        difference = f"scanner against grammar {difference}"
    else:
        difference = first_difference(first, second)
    return {
        "path": str(path), "megabytes": len(text.encode()) / 1e6, "reader": reader,
        "cells": len(first.groups("cell")), "groups": count_groups(first),
        "parse_s": parsed - started, "grammar_s": checked - parsed,
        "write_s": formatted - checked, "reparse_s": again - formatted,
        "difference": difference,
    }


@study("round_trip")
def main(library="build/lib", build="build", corners=None):
    if corners:
        raise StudyError("the round_trip study reads every corner and takes no corner")
    written = sorted(Path("lib").glob("*/*.lib")) + sorted(Path(library).rglob("*.lib"))
    return run(written, build)


def run(written, build="build", log=sys.stdout):
    written = [Path(path) for path in written]
    missing = [str(path) for path in written if not path.is_file()]
    if missing:
        raise StudyError(f"no library at {', '.join(missing)}")
    if not written:
        raise StudyError("no written library to read")
    files = shipped_files() + written

    # largest files first
    files.sort(key=lambda path: path.stat().st_size, reverse=True)
    results = pool.run([(round_trip, (str(path),)) for path in files], Path(build) / "run",
                       "round_trip study", sys.stderr)
    results.sort(key=lambda row: row["path"])
    for row in results:
        row["pass"] = row["difference"] is None
        verdict = "pass" if row["pass"] else f"MISS at {row['difference']}"
        print(f"round_trip {row['path']}: {row['megabytes']:.1f} MB, {row['cells']} cells, "
              f"{row['groups']} groups, {row['reader']} {row['parse_s']:.1f} s, grammar "
              f"{row['grammar_s']:.1f} s, write {row['write_s']:.1f} s, second parse "
              f"{row['reparse_s']:.1f} s {verdict}", file=log)
    return results
