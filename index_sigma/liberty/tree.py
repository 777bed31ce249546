import gc
import math
import re
from contextlib import contextmanager
from dataclasses import dataclass, field


class LibertyError(ValueError):
    """A Liberty file that can't be read, or a value in it that doesn't fit.

    `path`, `line` and `column` say where. Line and column count from 1, and both are 0
    when the error concerns the file as a whole (a file that isn't there, for example).
    """

    def __init__(self, message, path=None, line=None, column=None):
        self.message = message
        self.path = str(path) if path is not None else None
        self.line = line
        self.column = column
        where = self.path or "<text>"
        if line is not None:
            where += f":{line}:{column if column is not None else 0}"
        super().__init__(f"{where}: {message}")


# value conversion

_CONTINUATION = re.compile(r"\\[ \t\f\r]*\n")
_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


def is_quoted(text):
    return len(text) >= 2 and text[0] == '"' and text[-1] == '"'


def as_string(text):
    """The text of a value without its quotes and backslash-newline continuations."""
    text = text.strip()
    if is_quoted(text):
        text = text[1:-1]
    return _CONTINUATION.sub("", text)


def as_float(text):
    """A value, quoted or not, as a float. Raises ValueError unless it is one finite number."""
    body = as_string(text).strip()
    if not _NUMBER.fullmatch(body):
        raise ValueError(f"{text!r} is not a number")
    value = float(body)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is out of the range of a float")
    return value


def as_floats(text):
    """A list of numbers such as ``"0.01, 0.02, 0.03"`` as floats."""
    body = as_string(text).strip()
    if not body:
        return []
    return [as_float(part) for part in re.split(r"\s*,\s*|\s+", body)]


def convert(text):
    """A bare number as float; anything else as a string without its quotes."""
    text = text.strip()
    if not is_quoted(text) and _NUMBER.fullmatch(text):
        return as_float(text)
    return as_string(text)


# the tree

@contextmanager
def building():
    """Hold the cyclic garbage collector off while a large tree is built.

    A tree holds no cycles, and the collector would walk it again and again as it
    grows, which takes about as long as the parse itself.
    """
    enabled = gc.isenabled()
    gc.disable()
    try:
        yield
    finally:
        if enabled:
            gc.enable()


@dataclass(slots=True)
class Attribute:
    """``name : value ;``, the value kept as source text with any quotes."""

    name: str
    value_text: str
    line: int = field(default=0, compare=False)
    column: int = field(default=0, compare=False)

    def value(self):
        return convert(self.value_text)

    def string(self):
        return as_string(self.value_text)

    def float(self, path=None):
        try:
            return as_float(self.value_text)
        except ValueError as error:
            raise LibertyError(f"{self.name}: {error}", path, self.line, self.column) from None


@dataclass(slots=True)
class ComplexAttribute:
    """``name (arg, ...) ;``, each argument kept as source text with any quotes."""

    name: str
    args: list
    line: int = field(default=0, compare=False)
    column: int = field(default=0, compare=False)

    def values(self):
        return [convert(arg) for arg in self.args]

    def strings(self):
        return [as_string(arg) for arg in self.args]

    def rows(self, path=None):
        """Each argument as a list of floats (``values ("1, 2", "3, 4")`` gives two rows)."""
        try:
            return [as_floats(arg) for arg in self.args]
        except ValueError as error:
            raise LibertyError(f"{self.name}: {error}", path, self.line, self.column) from None

    def floats(self, path=None):
        """All arguments' numbers in one list."""
        return [value for row in self.rows(path) for value in row]


@dataclass(slots=True)
class Group:
    """``type (args) { items }``, with items in file order."""

    type: str
    args: list = field(default_factory=list)
    items: list = field(default_factory=list)
    line: int = field(default=0, compare=False)
    column: int = field(default=0, compare=False)

    @property
    def name(self):
        """The first argument without its quotes, or None for a group like ``timing ()``."""
        return as_string(self.args[0]) if self.args else None

    def attributes(self, name=None):
        return [item for item in self.items
                if isinstance(item, Attribute) and (name is None or item.name == name)]

    def attribute(self, name):
        """The last ``name : value`` of this group (a later one overrides), or None."""
        found = self.attributes(name)
        return found[-1] if found else None

    def value(self, name, default=None):
        found = self.attribute(name)
        return found.value() if found else default

    def complex(self, name):
        return [item for item in self.items
                if isinstance(item, ComplexAttribute) and item.name == name]

    def complex_one(self, name):
        found = self.complex(name)
        return found[-1] if found else None

    def groups(self, type=None, name=None):
        return [item for item in self.items
                if isinstance(item, Group) and (type is None or item.type == type)
                and (name is None or item.name == name)]

    def group(self, type, name=None):
        found = self.groups(type, name)
        return found[0] if found else None


# Liberty text

INDENT = "    "


def format_item(item, depth=0):
    """Liberty text of one item, as lines without their line ends."""
    pad = INDENT * depth
    if isinstance(item, Attribute):
        return [f"{pad}{item.name} : {item.value_text};"]
    if isinstance(item, ComplexAttribute):
        one_line = f"{pad}{item.name}({', '.join(item.args)});"
        if len(item.args) > 1 and (item.name == "values" or len(one_line) > 100):
            lead = f"{pad}{item.name}("
            lines = [f"{lead}{item.args[0]}, \\"]
            lines += [f"{pad}{INDENT}{arg}, \\" for arg in item.args[1:-1]]
            lines.append(f"{pad}{INDENT}{item.args[-1]});")
            return lines
        return [one_line]
    if isinstance(item, Group):
        lines = [f"{pad}{item.type} ({', '.join(item.args)}) {{"]
        for child in item.items:
            lines += format_item(child, depth + 1)
        lines.append(f"{pad}}}")
        return lines
    raise TypeError(f"not a Liberty item: {item!r}")


def format_liberty(group):
    """Liberty text of a group and all it holds, ending with a line end."""
    return "\n".join(format_item(group)) + "\n"
