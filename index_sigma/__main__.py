import argparse
import sys
from pathlib import Path

from .benchmarks import parse as parse_benchmark
from .char import flow
from .liberty import edit
from .studies import max_capacitance, power, round_trip, stepped_resistor


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m index_sigma")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="characterise cells and write the library")
    cut = commands.add_parser("subset", help="cut written libraries down to some cells")
    for command in (char, cut):
        command.add_argument("--corner", action="append",
                             help="corner name (default: every corner)")
        command.add_argument("--cell", action="append",
                             help="cell name (char's default: every listed cell)")
        command.add_argument("--sample", action="store_true",
                             help="the cells and corners of index_sigma/char/sample.toml")
    char.add_argument("--out", default="lib", help="library folder (default: lib)")
    char.add_argument("--build", default="build", help="build folder (default: build)")
    cut.add_argument("--lib", default="lib", help="library folder (default: lib)")
    cut.add_argument("--out", required=True, help="folder for the cut libraries")
    study = commands.add_parser("study", help="the project's own checks")
    study.add_argument("name", choices=["max_capacitance", "power", "round_trip", "stepped_resistor"])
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

    if arguments.command in ("char", "subset"):
        if arguments.sample:
            if arguments.corner or arguments.cell:
                parser.error("--sample takes the corners and cells of the sample list")
            plan = flow.sample_plan()
        else:
            plan = {corner: arguments.cell for corner in arguments.corner or list(flow.CORNERS)}
        if arguments.command == "char":
            flow.characterise(plan, arguments.out, arguments.build)
        else:
            for corner, cells in plan.items():
                if not cells:
                    parser.error("subset needs --cell or --sample")
                name = f"index_sigma__{corner}.lib"
                edit.subset_file(Path(arguments.lib) / corner / name, cells,
                                 Path(arguments.out) / corner / name)
    if arguments.command == "study":
        if arguments.name == "stepped_resistor":
            results = stepped_resistor.run(arguments.build)
        elif arguments.name == "power":
            results = power.run(arguments.lib, arguments.build)
        elif arguments.name == "round_trip":
            own = sorted(Path("lib").glob("*/*.lib")) + sorted(Path(arguments.lib).rglob("*.lib"))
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
