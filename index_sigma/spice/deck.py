import hashlib
import re
from dataclasses import dataclass
from pathlib import Path


class DeckError(ValueError):
    """A deck that can't be read, or a name that it does not hold."""


# .param assignments
_ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")

# ngspice inline comments
_INLINE_COMMENT = re.compile(r"\s[$;].*$")


def _logical_lines(text):
    """(line number, text) of each line after the title, without comments.

    A '+' continuation line is joined to the line above.
    """
    lines = []
    for number, raw in enumerate(text.splitlines()[1:], start=2):
        line = _INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"line {number} continues a line that does not exist")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def _parameters(number, line):
    parts = line.split(None, 1)
    body = parts[1] if len(parts) > 1 else ""
    found = _ASSIGNMENT.findall(body)
    rest = _ASSIGNMENT.sub("", body).strip()
    if not found or rest:
        raise DeckError(f"line {number}: can't read '{line}' as name = value assignments")
    return [(name.lower(), value) for name, value in found]


@dataclass(frozen=True)
class Deck:
    """Deck text with the names that runs may override.

    params maps each top-level .param name (lower case, as ngspice keeps it) to its
    value as written. sources holds the top-level independent voltage and current
    sources, because those inside a subcircuit can't be reached by name.
    """

    name: str
    text: str
    params: dict
    sources: frozenset

    @classmethod
    def from_text(cls, text, name):
        if not isinstance(text, str) or not text.strip():
            raise DeckError(f"deck {name} is empty")
        params, sources = {}, set()
        depth = 0
        control = False

        # top-level names
        for number, line in _logical_lines(text):
            word = line.split()[0].lower()
            if control:
                control = word != ".endc"
                continue
            if word == ".control":
                control = True
            elif word == ".subckt":
                depth += 1
            elif word == ".ends":
                if depth == 0:
                    raise DeckError(f"{name} line {number}: .ends without .subckt")
                depth -= 1
            elif depth:
                continue
            elif word == ".param":
                for parameter, value in _parameters(number, line):
                    params[parameter] = value
            elif word[0] in "vi" and not word.startswith("."):
                sources.add(word)

        # unclosed blocks
        if depth:
            raise DeckError(f"{name}: a .subckt has no .ends")
        if control:
            raise DeckError(f"{name}: a .control block has no .endc")
        return cls(name, text, params, frozenset(sources))

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise DeckError(f"deck {path} can't be read: {error}") from None
        return cls.from_text(text, str(path))

    @property
    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()

    def parameter(self, name):
        """The lower-case name of a .param of this deck. Other names raise DeckError."""
        return self._known(name, self.params, ".param")

    def source(self, name):
        """The lower-case name of a top-level independent source. Other names raise DeckError."""
        return self._known(name, self.sources, "independent source")

    def _known(self, name, names, what):
        key = str(name).lower()
        if key not in names:
            known = ", ".join(sorted(names)) or "none"
            raise DeckError(f"deck {self.name} has no {what} {name} (it has: {known})")
        return key
