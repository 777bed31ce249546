import os
import re
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


def pdk_root():
    """Kit folder $PDK_ROOT/$PDK, by default /opt/pdk/sky130A."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not root.is_dir():
        raise KitError(f"no process kit at {root}; set PDK_ROOT and PDK")
    return root


def _kit_file(relative, what):
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"{what} is missing: {path}")
    return path


def combined_library():
    return _kit_file("libs.tech/combined/sky130.lib.spice", "the combined model library")


def cell_netlist_file():
    return _kit_file(f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice", "the cell netlist file")


def shipped_liberty(corner):
    return _kit_file(f"libs.ref/{LIBRARY}/lib/{LIBRARY}__{corner}.lib",
                     f"the shipped Liberty of corner {corner}")


def lef_file():
    return _kit_file(f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef", "the cell LEF")


def subcircuit(name, path=None):
    """Text of one .subckt (from the kit's cell netlists unless path is given) and its ports."""
    path = path or cell_netlist_file()
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b.*?$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"cell {name} is not in {path}")
    ports = match.group(1).split()
    return match.group(0) + "\n", ports


def devices_of(subcircuit_text):
    """Sorted names of the sky130_fd_pr__ subcircuits that a cell instantiates."""
    names = set()
    for line in subcircuit_text.splitlines():
        if line[:1].lower() == "x":
            for word in line.split()[1:]:
                if word.startswith("sky130_fd_pr__"):
                    names.add(word)
    return sorted(names)


def cell_area(name):
    """Width times height of the cell's LEF macro, in square microns."""
    text = lef_file().read_text()
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"cell {name} is not in the kit's LEF")

    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"the LEF macro of {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
