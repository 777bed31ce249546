import re

from .tree import Attribute, ComplexAttribute, Group, building


class Unsupported(Exception):
    """A form the scanner does not take, an error included, left for the grammar to read."""


# keep these terms equal to the grammar's STRING, NUMBER and WORD, so that both give one tree.
# the string is unrolled, because a long quoted list then matches as one character class run.
_STRING = r'"[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*"'
_NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?![A-Za-z0-9_.$\[])"
_WORD = r"[A-Za-z0-9_.$][A-Za-z0-9_.$]*(?:\[[0-9]+(?::[0-9]+)?\])?"
_TERM = rf"{_STRING}|{_NUMBER}|{_WORD}"
_ARGUMENT = re.compile(_TERM)

# statement parts
_SPACE = r"(?:[ \t\f\r\n]|\\[ \t\f\r]*\n)*"
_NAME = r"[A-Za-z_][A-Za-z0-9_.]*"
_ARGUMENTS = rf"{_SPACE}(?:(?:{_TERM}){_SPACE}(?:,{_SPACE}(?:{_TERM}){_SPACE})*)?"

# statement: name : term ;  |  name ( terms ) ;  |  name ( terms ) {  |  }
_STATEMENT = re.compile(
    r"(?:[ \t\f\r\n]+|\\[ \t\f\r]*\n|/\*.*?\*/)*"
    r"(?:(?P<close>\})"
    rf"|(?P<name>{_NAME})[ \t]*(?::[ \t]*(?P<value>{_TERM})[ \t]*;"
    rf"|\((?P<arguments>{_ARGUMENTS})\)(?:[ \t]*(?P<semicolon>;)|[ \t\f\r\n]*(?P<brace>\{{)))"
    r"|(?P<finish>\Z))", re.DOTALL)


def scan(text):
    """The library `Group` of a Liberty text.

    Raises `Unsupported` for any statement outside the scanner's forms (values of more than
    one term, statements without ';' or '{', errors), which the grammar then reads.
    """
    with building():
        return _scan(text)


def _scan(text):
    stack = []
    append = None
    root = None
    position = 0
    line, line_start, counted = 1, 0, 0
    arguments_of = _ARGUMENT.findall
    for match in _STATEMENT.finditer(text):
        if match.start() != position:
            raise Unsupported(position)
        position = match.end()
        close, name, value, arguments, _, brace, finish = match.groups()

        # closing brace
        if close is not None:
            if not stack:
                raise Unsupported(position)
            stack.pop()
            append = stack[-1].items.append if stack else None
            continue

        # end of text
        if finish is not None:
            if stack or root is None:
                raise Unsupported(position)
            return root

        # name's line and column
        start = match.start("name")
        newlines = text.count("\n", counted, start)
        if newlines:
            line += newlines
            line_start = text.rfind("\n", counted, start) + 1
        counted = start
        column = start - line_start + 1

        # attribute, group or complex attribute
        if value is not None:
            if append is None:
                raise Unsupported(position)
            append(Attribute(name, value, line, column))
        elif brace is not None:
            group = Group(name, arguments_of(arguments), [], line, column)
            if append is not None:
                append(group)
            elif root is None:
                root = group
            else:
                raise Unsupported(position)
            stack.append(group)
            append = group.items.append
        else:
            if append is None:
                raise Unsupported(position)
            append(ComplexAttribute(name, arguments_of(arguments), line, column))
    raise Unsupported(position)
