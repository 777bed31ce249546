import re
from pathlib import Path

from . import kit


def _section(library_text, section):
    """Body between .lib and .endl of one section of the combined library."""
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\b",
                      library_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise kit.KitError(f"section {section} is not in the combined model library")
    return match.group(1)


def _device_blocks(path, wanted):
    text = Path(path).read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", text,
                             re.MULTILINE | re.DOTALL):
        if match.group(1) in wanted:
            blocks[match.group(1)] = match.group(0)
    return blocks


def cut_down(section, devices, library=None):
    """Text of a model section that holds the section's parameters and the named devices only.

    The parameter and global files are kept whole. Of the device files only the subcircuits of
    the named devices are kept, and KitError is raised if one is not found.
    """
    library = Path(library or kit.combined_library())
    base = library.parent
    body = _section(library.read_text(), section)
    lines = [f"* cut-down section {section} of {library}", f"* devices: {' '.join(devices)}"]

    # section body
    found = {}
    for line in body.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        include = re.match(r"\.include\s+\"?([^\"\s]+)\"?", stripped, re.IGNORECASE)
        if not include:
            lines.append(stripped)
            continue
        path = (base / include.group(1)).resolve()
        name = path.name
        if name.startswith("parameters_") or name == "models_global.spice":
            lines.append(f".include \"{path}\"")
        elif name.startswith("models_"):
            blocks = _device_blocks(path, set(devices))
            for device, block in blocks.items():
                found[device] = block
                lines.append(f"* {device} from {path}")
                lines.append(block.rstrip())

    missing = sorted(set(devices) - set(found))
    if missing:
        raise kit.KitError(f"section {section} has no subcircuit for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def write_cut_down(section, devices, folder, library=None):
    """Path of folder/SECTION.spice, which is written only when its text has changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{section}.spice"
    text = cut_down(section, devices, library)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path
