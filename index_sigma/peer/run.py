"""python -m index_sigma.peer.run FOLDER, in the CharLib environment: CharLib on the charlib.yml
of FOLDER, with the project's adapter, writing its Liberty and run.json there."""
import argparse
import json
import sys
import time
from pathlib import Path

from . import adapter


def observe(loads, chosen):
    """Keep the seconds of each circuit load and the cell and side state of each table that
    CharLib writes. The wrappers call CharLib's and PySpice's own functions and change nothing
    that they return."""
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
                       "side": {port.pin.name: port.state for port in harness.stable_in_ports}})
        return harness

    NgSpiceShared.load_circuit = timed_load
    TestManager.CombinationalTestManager.characterize = named
    TestManager.find_harness_by_arc = recorded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m index_sigma.peer.run")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    from charlib.characterizer.run import run_charlib

    loads, chosen = [], []
    adapter.install()
    observe(loads, chosen)
    started = time.monotonic()
    cpu = time.process_time()
    run_charlib(argparse.Namespace(library=str(folder), debug=False, multithreaded=False,
                                   comparewith=""))
    (folder / "run.json").write_text(json.dumps(
        {"seconds": time.monotonic() - started, "cpu_seconds": time.process_time() - cpu,
         "load_seconds": loads, "chosen": chosen}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
