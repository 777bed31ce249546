"""python -m index_sigma.peer.run FOLDER [--arc JSON], in the CharLib environment: CharLib on the
charlib.yml of FOLDER with the project's adapter, writing its Liberty and run.json there, or on
one arc at one point of it, writing arc.json."""
import argparse
import json
import re
import sys
import time
from importlib import metadata
from pathlib import Path

from . import adapter

PACKAGES = ("CharLib", "PySpice")


class RunError(RuntimeError):
    """An arc that CharLib's configuration or test vectors do not hold, or an ngspice that
    gives no version."""


def versions():
    """The installed version of each package of the CharLib environment, from its metadata."""
    return {name: metadata.version(name) for name in PACKAGES}


def ngspice_version():
    """The version that the ngspice of PySpice's shared instance gives."""
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared

    said = NgSpiceShared.new_instance().exec_command("version -s")
    match = re.search(r"ngspice-(\S+)", said)
    if not match:
        raise RunError(f"ngspice gave no version: {said!r}")
    return match.group(1)


def observe(loads, chosen):
    """Keep the seconds of each circuit load and the cell, side state and measured values (s)
    of each table that CharLib writes. The wrappers call CharLib's and PySpice's own functions
    and change nothing that they return."""
    from charlib.characterizer import TestManager
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared

    load_circuit = NgSpiceShared.load_circuit
    find = TestManager.find_harness_by_arc
    characterize = TestManager.CombinationalTestManager.characterize
    current = []

    def timed_load(self, circuit):
        started = time.monotonic()
        result = load_circuit(self, circuit)
        loads.append(time.monotonic() - started)
        return result

    def named(self, settings):
        current[:] = [self.cell.name.lower()]
        return characterize(self, settings)

    def recorded(harnesses, in_port, out_port, direction):
        harness = find(harnesses, in_port, out_port, direction)
        chosen.append({"cell": current[0], "input": in_port.name, "output": out_port.name,
                       "edge": direction,
                       "side": {port.pin.name: port.state for port in harness.stable_in_ports},
                       "delay_s": [[float(point["prop_in_out"]) for point in row.values()]
                                   for row in harness.results.values()],
                       "transition_s": [[float(point["trans_out"]) for point in row.values()]
                                        for row in harness.results.values()]})
        return harness

    NgSpiceShared.load_circuit = timed_load
    TestManager.CombinationalTestManager.characterize = named
    TestManager.find_harness_by_arc = recorded


def harness_of(manager, arc):
    """CharLib's harness of the arc's input, output edge and side state."""
    from charlib.characterizer.Harness import CombinationalHarness

    ports = [port for port in manager.out_ports if port.name == arc["output"]]
    if not ports:
        raise RunError(f"{arc['cell']} has no output {arc['output']}")
    function = ports[0].function
    found = []
    for vector in function.test_vectors:
        harness = CombinationalHarness(manager, dict(zip([*function.operands, arc["output"]],
                                                         vector)))
        side = {port.pin.name: port.state for port in harness.stable_in_ports}
        if (harness.target_in_port.pin.name, harness.out_direction, side) == \
                (arc["input"], arc["edge"], arc["side"]):
            found.append(harness)
    if len(found) != 1:
        raise RunError(f"{len(found)} test vectors of {arc['cell']} give {arc['input']} to "
                       f"{arc['output']} {arc['edge']} with {arc['side']}")
    return found[0]


def run_arc(folder, arc):
    """CharLib's delay and transition (s) of one arc at the slew and load of the given index
    numbers, from CharLib's own harness and delay trial on the folder's configuration."""
    from charlib.characterizer.Characterizer import Characterizer
    from PySpice.Logging import Logging

    data = json.loads((Path(folder) / "charlib.yml").read_text())
    settings = {**data["settings"], "debug": False, "multithreaded": False}
    if arc["cell"] not in data["cells"]:
        raise RunError(f"the configuration has no cell {arc['cell']}")
    properties = dict(data["cells"][arc["cell"]])
    characterizer = Characterizer(**settings)
    Logging.setup_logging(logging_level="ERROR")
    characterizer.add_cell(arc["cell"], properties.pop("inputs"), properties.pop("outputs"),
                           properties.pop("functions"), **properties)
    manager = characterizer.tests[0]
    harness = harness_of(manager, arc)
    slew = manager.in_slews[arc["slew_index"]]
    load = manager.out_loads[arc["load_index"]]
    analysis = manager._run_delay_trial(characterizer.settings, harness, slew, load)
    return {"slew_ns": slew, "load_pf": load, "delay_s": float(analysis["prop_in_out"]),
            "transition_s": float(analysis["trans_out"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m index_sigma.peer.run")
    parser.add_argument("folder")
    parser.add_argument("--arc", help="JSON of cell, input, output, edge, side, slew_index and "
                                      "load_index")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    adapter.install()
    started = time.monotonic()
    cpu = time.process_time()

    # one arc at one point
    if arguments.arc:
        found = run_arc(folder, json.loads(arguments.arc))
        (folder / "arc.json").write_text(json.dumps(
            {**found, "versions": versions(), "ngspice": ngspice_version(),
             "seconds": time.monotonic() - started, "cpu_seconds": time.process_time() - cpu},
            indent=1))
        return 0

    # every cell of the configuration
    from charlib.characterizer.run import run_charlib

    loads, chosen = [], []
    observe(loads, chosen)
    run_charlib(argparse.Namespace(library=str(folder), debug=False, multithreaded=False,
                                   comparewith=""))
    (folder / "run.json").write_text(json.dumps(
        {"seconds": time.monotonic() - started, "cpu_seconds": time.process_time() - cpu,
         "load_seconds": loads, "chosen": chosen, "versions": versions(),
         "ngspice": ngspice_version()}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
