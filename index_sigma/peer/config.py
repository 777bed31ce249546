import json
from pathlib import Path

from ..char import kit, lvf
from ..liberty.reader import cell_tables

CELLS = ("sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__xnor2_1")
CORNER = "tt_025C_1v80"

# supply pins of the wrapper, as CharLib's named nodes
SUPPLIES = {"vdd": "VPWR", "vss": "VGND"}
WELLS = {"VNB": "VGND", "VPB": "VPWR"}


class PeerError(ValueError):
    """A cell, corner or threshold that the CharLib configuration can't express."""


def charlib_slews(slews, thresholds):
    """CharLib slews (ns) of the same ramps as index slews (s).

    CharLib's input ramp runs from 0 to 100% in its slew, where the index gives the time between
    the slew thresholds (20 and 80%), so the index value is divided by their distance.
    """
    share = (thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100.0
    return [value * 1e9 / share for value in slews]


def check_thresholds(thresholds):
    """CharLib takes one delay threshold an edge for input and output, and one pair of slew
    thresholds for both edges."""
    if (thresholds.input_rise, thresholds.input_fall) != \
            (thresholds.output_rise, thresholds.output_fall):
        raise PeerError("CharLib takes the same delay threshold at input and output")
    if (thresholds.slew_lower_rise, thresholds.slew_upper_rise) != \
            (thresholds.slew_lower_fall, thresholds.slew_upper_fall):
        raise PeerError("CharLib takes one pair of slew thresholds for both edges")


def charlib_function(output, function):
    """A Liberty function as CharLib reads it, in Verilog operators."""
    for liberty, verilog in (("!", "~"), ("*", "&"), ("+", "|")):
        function = function.replace(liberty, verilog)
    return f"{output}={function.replace(' ', '')}"


def wrapper_text(name, subcircuit=kit.subcircuit):
    """A netlist whose subcircuit of the cell's name has no well pins and ties VNB to VGND and
    VPB to VPWR around the kit's own netlist, renamed.

    CharLib leaves every pin that it does not know on one floating node, so the wells must be
    tied here, and the wrapper comes first because CharLib takes the first .subckt line that
    names the cell.
    """
    text, ports = subcircuit(name)
    for well, rail in WELLS.items():
        if well not in ports or rail not in ports:
            raise PeerError(f"{name} has no {well} or {rail} pin")
    inner = f"{name}_kit"
    pins = [port for port in ports if port not in WELLS]
    connections = [WELLS.get(port, port) for port in ports]
    renamed = text.replace(f".subckt {name} ", f".subckt {inner} ", 1)
    if renamed == text:
        raise PeerError(f"the kit netlist of {name} has no .subckt line of that name")
    return (f"* {name} for CharLib, wells tied to the rails; written by python -m index_sigma\n"
            f".subckt {name} {' '.join(pins)}\n"
            f"Xcell {' '.join(connections)} {inner}\n"
            ".ends\n\n" + renamed)


def configuration(entries, settings, max_loads, folder, models):
    """CharLib's settings and cells, on the base grid of each output at the corner of settings.
    max_loads maps cell name and output to max_capacitance (F)."""
    vdd = settings.corner.vdd
    thresholds = settings.thresholds
    check_thresholds(thresholds)
    cells = {}
    for entry in entries:
        name = entry["name"]
        outputs = list(entry["outputs"])
        if len(outputs) != 1:
            raise PeerError(f"{name} has {len(outputs)} outputs; the peer run takes cells of one")
        slews, loads = lvf.base_index(settings, max_loads[name][outputs[0]])
        cells[name] = {
            "netlist": str(Path(folder) / f"{name}.sp"),
            "models": [str(models)],
            "inputs": list(entry["inputs"]),
            "outputs": outputs,
            "functions": [charlib_function(output, function)
                          for output, function in entry["outputs"].items()],
            "slews": charlib_slews(slews, thresholds),
            "loads": [value * 1e12 for value in loads],
        }
    return {
        "settings": {
            "lib_name": f"charlib__{settings.corner.name}",
            "results_dir": str(folder),
            "simulator": "ngspice-shared",
            "multithreaded": False,
            "temperature": settings.corner.temp,
            "units": {"time": "ns", "voltage": "V", "capacitive_load": "pF"},
            "named_nodes": {"vdd": {"name": SUPPLIES["vdd"], "voltage": vdd},
                            "vss": {"name": SUPPLIES["vss"], "voltage": 0.0}},
            "logic_thresholds": {"low": thresholds.slew_lower_rise / 100.0,
                                 "high": thresholds.slew_upper_rise / 100.0,
                                 "low_to_high": thresholds.input_rise / 100.0,
                                 "high_to_low": thresholds.input_fall / 100.0},
        },
        "cells": cells,
    }


def portable(configuration_data):
    """The configuration with every path cut to its file name, so that a run folder elsewhere
    reads the same."""
    data = json.loads(json.dumps(configuration_data))
    data["settings"]["results_dir"] = Path(data["settings"]["results_dir"]).name
    for cell in data["cells"].values():
        cell["netlist"] = Path(cell["netlist"]).name
        cell["models"] = [Path(path).name for path in cell["models"]]
    return data


def write(folder, configuration_data, wrappers):
    """charlib.yml and the wrapper netlists in folder. JSON is written, which is YAML too, so
    that the project needs no YAML writer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in wrappers.items():
        (folder / f"{name}.sp").write_text(text)
    path = folder / "charlib.yml"
    path.write_text(json.dumps(configuration_data, indent=1) + "\n")
    return path


def prepare(settings, entries, tree, library, build):
    """The CharLib run folder of the cell entries at the corner of settings, on the
    max_capacitance of the parsed library tree, and the path of its charlib.yml."""
    max_loads = {}
    for entry in entries:
        cell = cell_tables(tree, entry["name"], library)
        max_loads[entry["name"]] = {output: cell.pin(output).max_capacitance * 1e-12
                                    for output in entry["outputs"]}
    folder = Path(build).resolve() / "peer" / settings.corner.name
    data = configuration(entries, settings, max_loads, folder, settings.models)
    return write(folder, data, {entry["name"]: wrapper_text(entry["name"]) for entry in entries})
