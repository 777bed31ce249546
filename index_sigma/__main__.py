import argparse
import sys
from pathlib import Path

from .benchmarks import parse as parse_benchmark
from .char import flow
from .studies import max_capacitance, round_trip, stepped_resistor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m index_sigma")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="characterise cells and write the library")
    char.add_argument("--corner", action="append", help="corner name (default: every corner)")
    char.add_argument("--cell", action="append", help="cell name (default: every listed cell)")
    char.add_argument("--out", default="lib", help="library folder (default: lib)")
    char.add_argument("--build", default="build", help="build folder (default: build)")
    study = commands.add_parser("study", help="the project's own checks")
    study.add_argument("name", choices=["max_capacitance", "round_trip", "stepped_resistor"])
    study.add_argument("--corner", action="append", help="corner name (default: every corner)")
    study.add_argument("--lib", default="build/lib", help="library folder (default: build/lib)")
    study.add_argument("--build", default="build", help="build folder (default: build)")
    benchmark = commands.add_parser("benchmark", help="time the Liberty readers")
    benchmark.add_argument("name", choices=["parse"])
    benchmark.add_argument("--repeats", default="3", help="runs of each reader (default: 3)")
    benchmark.add_argument("--out", default="build/reports",
                           help="report folder (default: build/reports)")
    arguments = parser.parse_args(argv)

    if arguments.command == "benchmark":
        return parse_benchmark.main(["--repeats", arguments.repeats, "--out", arguments.out])

    if arguments.command == "char":
        for corner in arguments.corner or list(flow.CORNERS):
            flow.characterise(corner, f"{arguments.out}/{corner}", arguments.build,
                              arguments.cell)
    if arguments.command == "study":
        if arguments.name == "stepped_resistor":
            results = stepped_resistor.run(arguments.build)
        elif arguments.name == "round_trip":
            own = sorted(Path("lib").glob("*/*.lib")) + sorted(Path(arguments.lib).glob("*/*.lib"))
            results = round_trip.run(own, arguments.build)
        else:
            results = []
            for corner in arguments.corner or list(flow.CORNERS):
                path = f"{arguments.lib}/{corner}/index_sigma__{corner}.lib"
                results += max_capacitance.run(path, corner, arguments.build)
        misses = sum(not row["pass"] for row in results)
        if misses:
            print(f"{arguments.name} study: {misses} misses", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
