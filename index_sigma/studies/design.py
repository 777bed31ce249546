import json
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..char import logic
from ..liberty.reader import cell_names, read_library
from ..spice.notation import spice
from . import StudyError

ROOT = Path(__file__).resolve().parents[2]
SYNTH = ROOT / "synth"
STA = ROOT / "sta"
DECK = ROOT / "decks" / "path.sp"
TOP = "index_sigma_paths"

# tool time-out and report digits
TOOL_SECONDS = 600
DIGITS = 6

SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Netlist:
    """A mapped design. A net carries the name of its port bit ("a", "x[0]"), or "n" and
    Yosys's bit number inside the design, or "0" and "1" for the constants."""

    library: Path
    verilog: Path
    inputs: list
    outputs: list
    instances: list

    @property
    def cells(self):
        return sorted({instance.cell for instance in self.instances})


@dataclass(frozen=True)
class TimedPath:
    name: str
    start: str
    end: str
    high: tuple

    def levels(self, inputs):
        """Level of every input but the start, from the path's list of high inputs."""
        return {port: port in self.high for port in inputs if port != self.start}


def paths(path=SYNTH / "paths.toml", inputs=None):
    """The timed paths of the design, checked against its input ports when given."""
    data = tomllib.loads(Path(path).read_text())
    found = []
    for entry in data.get("path", []):
        unknown = sorted(set(entry) - {"name", "from", "to", "high"})
        missing = sorted({"name", "from", "to", "high"} - set(entry))
        if unknown or missing:
            raise StudyError(f"{path}: a [[path]] takes name, from, to and high, not "
                             f"{sorted(entry)}")
        texts = [entry["name"], entry["from"], entry["to"]]
        if not all(isinstance(text, str) and text for text in texts) or \
                not isinstance(entry["high"], list) or \
                not all(isinstance(port, str) for port in entry["high"]):
            raise StudyError(f"{path}: path {entry['name']!r} needs names as text and high as a "
                             "list of input names")
        found.append(TimedPath(entry["name"], entry["from"], entry["to"], tuple(entry["high"])))
    if not found:
        raise StudyError(f"{path} lists no [[path]]")
    names = [timed.name for timed in found]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: two paths share a name")
    if inputs is not None:
        for timed in found:
            strange = sorted(({timed.start} | set(timed.high)) - set(inputs))
            if strange:
                raise StudyError(f"{path}: path {timed.name} names inputs that the design "
                                 f"lacks: {', '.join(strange)}")
    return found


# tool runs

def tool(name):
    found = shutil.which(name)
    if not found:
        raise StudyError(f"{name} is not installed")
    return found


def run_tool(command, folder, log_name, done=None, tool_log=None):
    """Run a tool in folder and return its output, which is also written to log_name.

    A non-zero exit, a time-out, a line of the output or of the tool's own log file that
    starts with Warning or Error, and output without the line done all raise StudyError.
    """
    # TMPDIR is set short, because Yosys's abc hangs on a long one where TERM is unset.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    try:
        process = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                 timeout=TOOL_SECONDS, env=environment,
                                 stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{Path(command[0]).name} took longer than {TOOL_SECONDS} s in "
                         f"{folder}") from None
    text = process.stdout + process.stderr
    log = Path(folder) / log_name
    log.write_text(text)
    name = Path(command[0]).name
    scanned = text
    if tool_log is not None and (Path(folder) / tool_log).is_file():
        scanned += "\n" + (Path(folder) / tool_log).read_text()
    troubles = [line for line in scanned.splitlines()
                if re.match(r"\s*(ABC: )?(warning|error)\b", line, re.IGNORECASE)]
    if troubles:
        raise StudyError(f"{name} in {folder}: {troubles[0].strip()} (log {log})")
    if process.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        raise StudyError(f"{name} in {folder} exited with {process.returncode}: "
                         f"{last[0].strip()} (log {log})")
    if done is not None and done not in text.splitlines():
        raise StudyError(f"{name} in {folder} stopped before '{done}' (log {log})")
    return text


# design mapping

def map_design(library, folder):
    """Map synth/design.v onto a written library with Yosys and ABC, and read the result.

    Every instance must be a cell of the library that is not dont_use, and every other cell
    of the library must be used at least once.
    """
    library = Path(library).resolve()
    if not library.is_file():
        raise StudyError(f"no library at {library}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("mapped.v", "mapped.json"):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(library, folder / "library.lib")
    for name in ("design.v", "abc.script"):
        shutil.copyfile(SYNTH / name, folder / name)
    try:
        run_tool([tool("yosys"), "-q", "-l", "yosys.log", "-s", str(SYNTH / "map.ys")], folder,
                 "yosys.out", tool_log="yosys.log")
    except StudyError as error:
        hint = ("; ABC stops this way on a library without a buffer or a two-input AND or NAND"
                if "ABC failed" in str(error) else "")
        raise StudyError(f"yosys could not map synth/design.v onto {library}: {error}"
                         f"{hint}") from None

    netlist = read_netlist(folder / "mapped.json", library, folder / "mapped.v")
    check_cells(netlist.cells, read_library(library), library)
    return netlist


def check_cells(used, tree, library):
    """Every used cell must be in the library and not dont_use, and every other cell of the
    library must be used."""
    listed = set(cell_names(tree))
    unknown = sorted(set(used) - listed)
    if unknown:
        raise StudyError(f"the design mapped onto {library} holds cells that the library lacks: "
                         f"{', '.join(unknown)}")
    avoided = {group.name for group in tree.groups("cell")
               if str(group.value("dont_use", "false")).lower() == "true"}
    misused = sorted(set(used) & avoided)
    if misused:
        raise StudyError(f"the design mapped onto {library} uses dont_use cells: "
                         f"{', '.join(misused)}")
    unused = sorted(listed - avoided - set(used))
    if unused:
        raise StudyError(f"the design mapped onto {library} leaves cells unused: "
                         f"{', '.join(unused)}")


def read_netlist(path, library, verilog):
    """The top module of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist at {path}")
    try:
        module = json.loads(path.read_text())["modules"][TOP]
        names = {}
        inputs, outputs = [], []
        for port, data in module["ports"].items():
            bits = data["bits"]
            for index, bit in enumerate(bits):
                name = port if len(bits) == 1 else f"{port}[{index}]"
                names[bit] = name
                (inputs if data["direction"] == "input" else outputs).append(name)
        instances = []
        for name, data in sorted(module["cells"].items()):
            pins = {}
            for pin, bits in data["connections"].items():
                if len(bits) != 1:
                    raise StudyError(f"{path}: pin {pin} of {name} has {len(bits)} bits")
                bit = bits[0]
                pins[pin] = bit if isinstance(bit, str) else names.get(bit, f"n{bit}")
            instances.append(Instance(name, data["type"], pins))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} is not a Yosys netlist of {TOP}: {error}") from None
    for instance in instances:
        for pin, net in instance.pins.items():
            if net not in ("0", "1") and not re.fullmatch(r"[A-Za-z_][\w\[\]]*", net):
                raise StudyError(f"{path}: pin {pin} of {instance.name} is on net {net!r}")
    return Netlist(Path(library), Path(verilog), inputs, outputs, instances)


# logic levels

def functions_of(library):
    """Input pins and output functions of every cell of a written library."""
    functions = {}
    for cell in read_library(library).groups("cell"):
        inputs, outputs = [], {}
        for pin in cell.groups("pin"):
            direction = pin.value("direction")
            if direction == "input":
                inputs.append(pin.name)
            elif direction == "output" and pin.attribute("function") is not None:
                outputs[pin.name] = logic.parse(pin.attribute("function").string())
        functions[cell.name] = (inputs, outputs)
    return functions


def levels(netlist, functions, values):
    """Logic level of every net with the inputs at values."""
    known = {"0": False, "1": True}
    for port in netlist.inputs:
        if port not in values:
            raise StudyError(f"no level for input {port}")
        known[port] = bool(values[port])
    pending = list(netlist.instances)
    while pending:
        waiting = []
        for instance in pending:
            inputs, outputs = functions[instance.cell]
            nets = [instance.pins[pin] for pin in inputs]
            if not all(net in known for net in nets):
                waiting.append(instance)
                continue
            state = {pin: known[net] for pin, net in zip(inputs, nets)}
            for pin, function in outputs.items():
                known[instance.pins[pin]] = logic.evaluate(function, state)
        if len(waiting) == len(pending):
            raise StudyError(f"{netlist.verilog}: nets of {waiting[0].name} are never driven")
        pending = waiting
    return known


def stages(netlist, functions, path):
    """The instances along a sensitised path, as (instance, input pin, output pin, side
    levels), where the side levels hold the other input pins of the instance."""
    held = path.levels(netlist.inputs)
    low = levels(netlist, functions, {**held, path.start: False})
    high = levels(netlist, functions, {**held, path.start: True})
    if path.end not in netlist.outputs:
        raise StudyError(f"path {path.name}: {path.end} is not an output of {netlist.verilog}")
    if low[path.end] == high[path.end]:
        raise StudyError(f"path {path.name} is not sensitised in {netlist.verilog}")

    # switching routes to the end
    def routes(net, seen):
        if net == path.end:
            return [[]]
        found = []
        for instance in netlist.instances:
            inputs, outputs = functions[instance.cell]
            for pin in inputs:
                if instance.pins[pin] != net:
                    continue
                for output in outputs:
                    target = instance.pins[output]
                    if low[target] == high[target] or target in seen:
                        continue
                    others = [name for name in inputs if name != pin]
                    moving = [name for name in others
                              if low[instance.pins[name]] != high[instance.pins[name]]]
                    if moving:
                        raise StudyError(f"path {path.name}: side input {moving[0]} of "
                                         f"{instance.name} switches with {path.start}")
                    side = {name: low[instance.pins[name]] for name in others}
                    found += [[(instance, pin, output, side)] + rest
                              for rest in routes(target, seen | {target})]
        return found

    found = routes(path.start, {path.start})
    if len(found) != 1:
        raise StudyError(f"path {path.name} has {len(found)} switching routes from "
                         f"{path.start} to {path.end}, not 1")
    return found[0]


# OpenSTA runs and reports

def tcl_word(value):
    """A Tcl word in braces, or a list of them."""
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(tcl_word(item) for item in value) + "}"
    text = str(value)
    if "{" in text or "}" in text or "\\" in text:
        raise StudyError(f"{text!r} cannot go into a Tcl word")
    return "{" + text + "}"


def run_sta(script, variables, folder, name, done):
    """Run one of sta/*.tcl with the given Tcl variables set first, and return its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    preamble = "".join(f"set {key} {tcl_word(value)}\n" for key, value in variables.items())
    script_path = folder / f"{name}.tcl"
    script_path.write_text(preamble + f"source {tcl_word(str(STA / script))}\n")
    return run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(script_path)], folder,
                    f"{name}.log", done)


@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float


@dataclass(frozen=True)
class Report:
    start: str
    end: str
    arrival: float
    points: list

    def stage(self, instance, pin):
        """The point of an instance's pin."""
        name = f"{instance}/{pin}"
        for point in self.points:
            if point.pin == name:
                return point
        raise StudyError(f"the report from {self.start} to {self.end} has no pin {name}")


_NUMBER = r"-?\d+\.\d+"
_ROW = re.compile(rf"^\s*(?:(?P<cap>{_NUMBER})\s+)?(?P<slew>{_NUMBER})\s+(?P<delay>{_NUMBER})\s+"
                  rf"(?P<time>{_NUMBER})\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<kind>[^)]+)\)$")
_EXTERNAL = re.compile(rf"^\s*{_NUMBER}\s+{_NUMBER}\s+[\^v]\s+input external delay$")
_ARRIVAL = re.compile(rf"^\s*(?P<time>{_NUMBER})\s+data arrival time$")
_HEADINGS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")


def parse_report(text, where):
    """One report_checks path with the fields slew, cap and input_pins, in ns and pF.

    Any line that is not part of that form raises StudyError.
    """
    start = end = arrival = None
    points = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped in (
                "Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)"):
            continue
        if stripped.startswith("Startpoint: "):
            start = stripped.split()[1]
            continue
        if stripped.startswith("Endpoint: "):
            end = stripped.split()[1]
            continue
        if _HEADINGS.match(line) or _EXTERNAL.match(line):
            continue
        match = _ARRIVAL.match(line)
        if match:
            arrival = float(match["time"])
            continue
        match = _ROW.match(line)
        if match:
            cap = float(match["cap"]) if match["cap"] else None
            points.append(Point(match["pin"], match["kind"], "rise" if match["edge"] == "^"
                                else "fall", float(match["slew"]), float(match["delay"]),
                                float(match["time"]), cap))
            continue
        raise StudyError(f"{where}: unparsed report line {line!r}")
    if start is None or end is None or arrival is None or not points:
        raise StudyError(f"{where}: no whole path in the report")
    if points[-1].time != arrival or points[-1].pin != end:
        raise StudyError(f"{where}: the report ends at {points[-1].pin} at {points[-1].time}, "
                         f"not at {end} at its arrival {arrival}")
    return Report(start, end, arrival, points)


def split_reports(text, marker, done):
    """Sections of a tool's output after each line that starts with marker, by the rest of
    that line, up to the line done."""
    sections, current = {}, None
    for line in text.splitlines():
        if line.startswith(marker):
            current = line[len(marker):].strip()
            if current in sections:
                raise StudyError(f"two reports for {current}")
            sections[current] = []
        elif line == done:
            current = None
        elif current is not None:
            sections[current].append(line)
    return {key: "\n".join(lines) for key, lines in sections.items()}


# transistor-level deck

def node(net):
    return {"0": "vgnd", "1": "vpwr"}.get(net, net.replace("[", "_").replace("]", "").lower())


def deck_text(netlist, models, vdd, levels_of_inputs, switching, load, subcircuit):
    """Deck of the mapped design with the kit's subcircuits, a source on every input and a load
    on every output. The switching input's source is at 0 V until a run's stimulus replaces
    it."""
    names = ({net for instance in netlist.instances for net in instance.pins.values()}
             | set(netlist.inputs) | set(netlist.outputs)) - {"0", "1"}
    if len({node(name) for name in names} | {"vgnd", "vpwr"}) != len(names) + 2:
        raise StudyError(f"{netlist.verilog}: two nets share a node name")
    sources = []
    for port in netlist.inputs:
        level = vdd if port != switching and levels_of_inputs[port] else 0.0
        sources.append(f"v{node(port)} {node(port)} 0 dc {spice(level)}")
    instances = []
    for number, instance in enumerate(netlist.instances, 1):
        _, ports = subcircuit(instance.cell)
        pins = [SUPPLY_PINS.get(port) or node(instance.pins[port]) for port in ports]
        instances.append(f"x{number} {' '.join(pins)} {instance.cell}")
    template = Template(DECK.read_text())
    return template.substitute(
        top=TOP, library=netlist.library.name, models=models,
        subcircuits="\n".join(subcircuit(cell)[0].rstrip() for cell in netlist.cells),
        vdd=spice(vdd), sources="\n".join(sources), instances="\n".join(instances),
        loads="\n".join(f"c{node(port)} {node(port)} 0 {spice(load)}"
                         for port in netlist.outputs))
