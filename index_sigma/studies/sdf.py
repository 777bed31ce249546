import re
import sys
from pathlib import Path

from . import StudyError, design, per_corner, study

# one-stage path of the arc
PATH = "inverter"

# six written digits
BOUND_NS = 2e-6


def parse_sdf(text, where):
    """Nested lists of an SDF file's parenthesised expressions, with quoted strings kept."""
    tokens = re.findall(r'"[^"]*"|\(|\)|[^\s()"]+', text)
    stack = [[]]
    for token in tokens:
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise StudyError(f"{where}: unbalanced ')'")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise StudyError(f"{where}: not one DELAYFILE")
    return stack[0][0]


def iopath(delayfile, instance, pin, output, where):
    """Rise and fall delay (ns) of the unconditional IOPATH of one instance's arc."""
    found = []
    for cell in delayfile:
        if not isinstance(cell, list) or not cell or cell[0] != "CELL":
            continue
        names = [item[1] for item in cell if isinstance(item, list) and len(item) > 1
                 and item[0] == "INSTANCE"]
        if names != [instance]:
            continue
        for delay in (item for item in cell if isinstance(item, list) and item[:1] == ["DELAY"]):
            for absolute in (item for item in delay if isinstance(item, list)):
                for entry in absolute[1:]:
                    if isinstance(entry, list) and entry[:3] == ["IOPATH", pin, output]:
                        found.append(entry[3:])
    if len(found) != 1:
        raise StudyError(f"{where}: {len(found)} IOPATH {pin} {output} of {instance}, not 1")
    values = []
    for triple in found[0]:
        if not isinstance(triple, list) or len(triple) != 1:
            raise StudyError(f"{where}: IOPATH {pin} {output} of {instance} holds {triple}")
        parts = {part for part in triple[0].split(":") if part}
        if len(parts) != 1:
            raise StudyError(f"{where}: IOPATH {pin} {output} of {instance} gives {triple[0]}")
        values.append(float(parts.pop()))
    if len(values) != 2:
        raise StudyError(f"{where}: IOPATH {pin} {output} of {instance} has {len(values)} "
                         "delays, not rise and fall")
    return values[0], values[1]


def judge(corner, figure, sdf_ns, sta_ns, bound=BOUND_NS):
    error = sdf_ns - sta_ns
    return {"corner": corner, "figure": figure, "sdf_ns": sdf_ns, "sta_ns": sta_ns,
            "error_ns": error, "pass": abs(error) <= bound}


def run(library_path, corner_name, build="build", log=sys.stdout):
    library_path = Path(library_path)
    folder = Path(build) / "sdf" / corner_name
    netlist = design.map_design(library_path, folder)
    functions = design.functions_of(library_path)
    [path] = [timed for timed in design.paths(inputs=netlist.inputs) if timed.name == PATH]
    [(instance, pin, output, _)] = design.stages(netlist, functions, path)

    # write and read back
    sdf = (folder / "design.sdf").resolve()
    variables = {"library": library_path.resolve(), "netlist": netlist.verilog.resolve(),
                 "top": design.TOP, "input_transition": 0.1, "output_load": 0.005,
                 "digits": design.DIGITS, "sdf": sdf, "from": path.start, "to": path.end}
    written = design.run_sta("write_sdf.tcl", variables, folder, "write_sdf", "write_sdf done")
    read = design.run_sta("read_sdf.tcl", variables, folder, "read_sdf", "read_sdf done")
    if not sdf.is_file():
        raise StudyError(f"OpenSTA wrote no SDF at {sdf}")
    delayfile = parse_sdf(sdf.read_text(), str(sdf))
    rise, fall = iopath(delayfile, instance.name, pin, output, str(sdf))

    # reported delays before and after annotation
    results = []
    for text, marker, done, kind in ((written, "timed path ", "write_sdf done", "tables"),
                                     (read, "timed path annotated ", "read_sdf done",
                                      "annotated")):
        sections = design.split_reports(text, marker, done)
        for edge in ("rise", "fall"):
            if edge not in sections:
                raise StudyError(f"{corner_name}: no {kind} report of the {edge} input")
            report = design.parse_report(sections[edge], f"{corner_name} {kind} {edge}")
            point = report.stage(instance.name, output)
            sdf_ns = rise if point.edge == "rise" else fall
            results.append(judge(corner_name, f"{instance.cell} {pin} to {output} "
                                 f"{point.edge}, {kind}", sdf_ns, point.delay))
    for row in results:
        print(f"sdf {corner_name} {row['figure']}: SDF {row['sdf_ns']:.6f} ns, OpenSTA "
              f"{row['sta_ns']:.6f} ns {'pass' if row['pass'] else 'MISS'}", file=log)
    return results


@study("sdf")
def main(library="lib", build="build", corners=None):
    results = per_corner(run, library, build, corners)
    return results
