import argparse
import inspect
import shlex
import sys

from . import report
from .report import ReportError
from .benchmarks import parse as parse_benchmark
from .benchmarks import lvf_cost
from .benchmarks.parse import BenchmarkError
from .char import flow
from .char.kit import KitError
from .char.logic import LogicError
from .char.nldm import CharacterisationError
from .liberty import edit
from .liberty.tree import LibertyError
from .ring import report as ring_report
from .ring.predict import RingError
from .spice.deck import DeckError
from .spice.notation import NotationError
from .spice.runs import RunError
from .spice.steps import StepError
from .studies import StudyError, studies

# user errors, printed without a traceback
USER_ERRORS = (BenchmarkError, CharacterisationError, DeckError, KitError, LibertyError,
               LogicError, NotationError, ReportError, RingError, RunError, StepError,
               StudyError)


class Parser(argparse.ArgumentParser):
    """A parser whose usage errors print one error line and exit 1, as every other error."""

    def error(self, message):
        print(f"error: {self.prog}: {message}", file=sys.stderr)
        sys.exit(1)


def parser_of(study_names):
    parser = Parser(prog="python -m index_sigma")
    commands = parser.add_subparsers(dest="command", required=True)

    # char and subset commands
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
    char.add_argument("--lvf-index", metavar="FOLDER",
                      help="simulate the LVF index of the libraries in FOLDER as it is")
    cut.add_argument("--lib", default="lib", help="library folder (default: lib)")
    cut.add_argument("--out", required=True, help="folder for the cut libraries")
    for command in (char, cut):
        command.add_argument("--no-lvf", action="store_true", help="write no LVF tables")

    # study command
    study = commands.add_parser("study", help="the project's own checks")
    study.add_argument("name", choices=study_names)
    study.add_argument("--corner", action="append", help="corner name (default: every corner)")
    study.add_argument("--lib", default="build/lib", help="library folder (default: build/lib)")
    study.add_argument("--build", default="build", help="build folder (default: build)")
    study.add_argument("--cell", action="append", help="cell name (the sigma studies only)")
    study.add_argument("--entry", metavar="I,J",
                       help="one table entry by index_1 and index_2 position (sigma_grid only)")
    study.add_argument("--summary", metavar="FILE",
                       help="the summary that make lib commits (sigma_off_grid, sample_step, "
                            "ring and ring_sigma)")

    # ring command
    ring = commands.add_parser("ring", help="predict ring-oscillator periods from libraries")
    ring.add_argument("libraries", nargs="+", metavar="LIBERTY", help="written Liberty files")
    ring.add_argument("--ring", action="append", choices=sorted(ring_report.RINGS),
                      help="ring name (default: every ring)")
    ring.add_argument("--wire", default="0", metavar="FF",
                      help="wire capacitance at each stage output in fF: one value for every "
                           "stage or 13 separated by commas (default: 0)")
    ring.add_argument("--out", metavar="FILE", help="a copy of the printed report")

    # report command
    summary = commands.add_parser("report", help="error histograms and the one list of misses")
    summary.add_argument("--build", default="build", help="build folder (default: build)")
    summary.add_argument("--after", choices=sorted(report.AFTER), default="test",
                         help="the make target whose checks are drawn (default: test)")

    # benchmark command
    benchmark = commands.add_parser("benchmark", help="time the Liberty readers or the LVF samples")
    benchmark.add_argument("name", choices=["parse", "sample_cost", "lvf_cost"])
    benchmark.add_argument("--repeats", default="3", help="runs of each reader (default: 3)")
    benchmark.add_argument("--out", default="build/reports",
                           help="report folder (default: build/reports)")
    benchmark.add_argument("--lib", default="lib",
                           help="library folder whose LVF index sample_cost takes (default: lib)")
    benchmark.add_argument("--build", default="build", help="build folder (default: build)")
    benchmark.add_argument("--samples", default="10",
                           help="samples that sample_cost times (default: 10)")
    benchmark.add_argument("--corner", help="corner that lvf_cost refines (default: tt_027C_1v80)")
    benchmark.add_argument("--transient", choices=["former", "edge"],
                           help="the one sample transient that lvf_cost runs (default: both)")
    return parser


def entry_of(parser, arguments):
    if arguments.entry is None:
        return None
    parts = arguments.entry.split(",")
    if len(parts) != 2 or not all(part.strip().isdigit() for part in parts):
        parser.error(f"--entry takes two whole numbers as I,J, not '{arguments.entry}'")
    return tuple(int(part) for part in parts)


def wire_of(parser, text):
    """The --wire value in pF: one number, or a list of one number per stage."""
    try:
        values = [float(part) * 1e-3 for part in text.split(",")]
    except ValueError:
        parser.error(f"--wire takes capacitances in fF separated by commas, not '{text}'")
    return values[0] if len(values) == 1 else values


def run(parser, arguments):
    if arguments.command == "report":
        return 1 if report.run(arguments.build, arguments.after) else 0

    if arguments.command == "ring":
        ring_report.run(arguments.libraries, arguments.ring, wire_of(parser, arguments.wire),
                        out=arguments.out,
                        command="python -m index_sigma " + shlex.join(arguments.words))
        return 0

    if arguments.command == "benchmark":
        if arguments.name == "sample_cost":
            if not arguments.samples.isdigit() or int(arguments.samples) < 1:
                parser.error(f"--samples takes a whole number above 0, not '{arguments.samples}'")
            lvf_cost.sample_parts(arguments.lib, arguments.build, int(arguments.samples))
            return 0
        if arguments.name == "lvf_cost":
            transients = [arguments.transient] if arguments.transient else ["former", "edge"]
            lvf_cost.side_by_side(arguments.build, corner=arguments.corner or lvf_cost.CORNER,
                                  transients=transients)
            return 0
        return parse_benchmark.main(["--repeats", arguments.repeats, "--out", arguments.out])

    if arguments.command == "study":
        function = studies()[arguments.name]
        options = {"library": arguments.lib, "build": arguments.build,
                   "corners": arguments.corner}
        taken = inspect.signature(function).parameters
        for name, value in (("cells", arguments.cell), ("entry", entry_of(parser, arguments)),
                            ("summary", arguments.summary)):
            if value is not None:
                if name not in taken:
                    parser.error(f"study {arguments.name} takes no --{name.rstrip('s')}")
                options[name] = value
        results = function(**options)
        report.write_study(arguments.build, arguments.name, results,
                           "python -m index_sigma " + shlex.join(arguments.words))
        misses = sum(not row["pass"] for row in results)
        if misses:
            print(f"{arguments.name} study: {misses} misses", file=sys.stderr)
            return 1
        return 0

    lvf_plan = None
    if arguments.sample:
        if arguments.corner or arguments.cell:
            parser.error("--sample takes the corners and cells of the sample list")
        plan = flow.sample_plan()
        lvf_plan = flow.sample_plan(lvf_only=True)
    else:
        plan = {corner: arguments.cell for corner in arguments.corner or list(flow.CORNERS)}
    if arguments.no_lvf:
        lvf_plan = {}
    if arguments.command == "char":
        flow.characterise(plan, arguments.out, arguments.build, lvf_plan=lvf_plan,
                          lvf_index=arguments.lvf_index)
        return 0
    for corner, cells in plan.items():
        if not cells:
            parser.error("subset needs --cell or --sample")
        lvf = True if lvf_plan is None else lvf_plan.get(corner) or False
        edit.subset_file(flow.library_file(arguments.lib, corner), cells,
                         flow.library_file(arguments.out, corner), lvf)
    return 0


def main(argv=None):
    parser = parser_of(sorted(studies()))
    arguments = parser.parse_args(argv)
    arguments.words = sys.argv[1:] if argv is None else list(argv)
    try:
        return run(parser, arguments)
    except USER_ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
