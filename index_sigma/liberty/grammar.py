import threading
from pathlib import Path

from . import scanner
from .tree import Attribute, ComplexAttribute, Group, LibertyError, building

# group: name ( args ) { statements }
GRAMMAR = r'''// Liberty, for lark's LALR parser with the contextual lexer.
//
// A statement ends at ';', at the end of its line, or (the last one of a group) at '}'.
// The contextual lexer only makes a newline token (_NL) where a statement may end: right
// after a simple attribute's value or after the ')' of a complex attribute or group header.
// Everywhere else line ends are white space, so values and argument lists may run over
// several lines, with or without backslash continuations.

start: group

group: NAME "(" [args] ")" _NL? "{" _body "}"

_body: (group | simple_attr | complex_attr)* (open_simple_attr | open_complex_attr)?

simple_attr: NAME ":" value _end
complex_attr: NAME "(" [args] ")" _end

// the last statement of a group may end at the '}' on its line
open_simple_attr: NAME ":" value
open_complex_attr: NAME "(" [args] ")"

_end: ";" | _NL

args: value ("," value)*

// a value keeps its source text; the rules below only find where it ends
value: _term (BINOP _term)*
_term: STRING | NUMBER | WORD
     | BANG _term
     | LPAR value RPAR

// names of groups and attributes
NAME: /[A-Za-z_][A-Za-z0-9_.]*/

// bare words in values: identifiers, bus bits, and words such as 1ns
WORD.1: /[A-Za-z0-9_.$][A-Za-z0-9_.$]*(?:\[[0-9]+(?::[0-9]+)?\])?/
NUMBER.3: /[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?![A-Za-z0-9_.$\[])/

// one line at most; a backslash-newline inside the quotes continues it
STRING: /"(?:[^"\\\n]|\\(?:\r?\n|.))*"/

BINOP: /[-+*\/&|^]/
BANG: "!"
LPAR.2: "("
RPAR.2: ")"

_NL.2: /[ \t\f\r]*\n/
WS: /[ \t\f\r\n]+/
CONTINUATION: /\\[ \t\f\r]*\n/
COMMENT: /\/\*(?:.|\n)*?\*\//

%ignore WS
%ignore CONTINUATION
%ignore COMMENT
'''

# terminals in error messages
_TERMINAL_WORDS = {
    "SEMICOLON": "';'",
    "_NL": "the end of the line",
    "RBRACE": "'}'",
    "LBRACE": "'{'",
    "LPAR": "'('",
    "RPAR": "')'",
    "COLON": "':'",
    "COMMA": "','",
    "NAME": "a name",
    "WORD": "a word",
    "NUMBER": "a number",
    "STRING": "a quoted string",
    "BANG": "'!'",
    "BINOP": "an operator",
    "$END": "the end of the file",
}


class _Span:
    """A value's start and end offsets in the source text."""

    __slots__ = ("start", "end")

    def __init__(self, start, end):
        self.start = start
        self.end = end


def _start(node):
    return node.start if isinstance(node, _Span) else node.start_pos


def _end(node):
    return node.end if isinstance(node, _Span) else node.end_pos


class _Builder:
    """Callbacks that build the tree as the parser reduces, keeping each value's source
    text (set `text` before a parse)."""

    def __init__(self):
        super().__init__()
        self.text = ""

    def start(self, children):
        return children[0]

    def value(self, children):
        return _Span(_start(children[0]), _end(children[-1]))

    def args(self, children):
        return [self.text[span.start:span.end] for span in children]

    def group(self, children):
        name, args, *items = children
        return Group(str(name), args or [], items, name.line, name.column)

    def simple_attr(self, children):
        name, span = children
        return Attribute(str(name), self.text[span.start:span.end], name.line, name.column)

    open_simple_attr = simple_attr

    def complex_attr(self, children):
        name, args = children
        return ComplexAttribute(str(name), args or [], name.line, name.column)

    open_complex_attr = complex_attr


# shared parser and its lock
_lock = threading.Lock()
_parser = None
_builder = None


def _get_parser():
    global _parser, _builder
    if _parser is None:
        # import lark on first use, because the scanner reads most files without it.
        from lark import Lark, Transformer

        _builder = type("Builder", (_Builder, Transformer), {})()
        _parser = Lark(GRAMMAR, parser="lalr", lexer="contextual",
                       maybe_placeholders=True, transformer=_builder)
    return _parser, _builder


def _end_of(text):
    """Line and column just past the last character of the text."""
    line = text.count("\n") + 1
    return line, len(text) - (text.rfind("\n") + 1) + 1


def _open_groups(error):
    """The groups still open when the parser stopped, outermost first, as (type, args, line)."""
    from lark import Token

    stack = getattr(getattr(error, "state", None), "value_stack", None) or []
    found = []
    for index, value in enumerate(stack):
        if isinstance(value, Token) and value.type == "LBRACE":
            for back in range(index - 1, -1, -1):
                candidate = stack[back]
                if isinstance(candidate, Token) and candidate.type == "NAME":
                    args = next((v for v in stack[back + 1:index] if isinstance(v, list)), [])
                    found.append((str(candidate), args, candidate.line))
                    break
    return found


def _last_name(error):
    """The name of the statement the parser was in when it stopped, or None."""
    from lark import Token

    stack = getattr(getattr(error, "state", None), "value_stack", None) or []
    for value in reversed(stack):
        if isinstance(value, Token) and value.type == "NAME":
            return str(value)
    return None


# terminals that start a value
_VALUE_START = {"STRING", "NUMBER", "WORD", "BANG", "LPAR"}


def _expected(names):
    names = set(names)
    if names and names <= _VALUE_START:
        return "a value"
    words = sorted({_TERMINAL_WORDS.get(name, name) for name in names})
    if len(words) <= 1:
        return "".join(words)
    return ", ".join(words[:-1]) + " or " + words[-1]


def _error(error, text, path):
    """A LibertyError, with line and column, for lark's exception."""
    from lark.exceptions import UnexpectedCharacters, UnexpectedToken

    # file ends early
    if isinstance(error, UnexpectedToken) and error.token.type == "$END":
        line, column = _end_of(text)
        if not error.state or not error.state.value_stack:
            return LibertyError("the file is empty: no library group in it", path, line, column)
        groups = _open_groups(error)
        if groups:
            kind, args, opened = groups[-1]
            return LibertyError(
                f"the file ends inside group {kind} ({', '.join(args)}) opened at line "
                f"{opened}: a '}}' is missing", path, line, column)
        return LibertyError(f"the file ends early: expected {_expected(error.expected)}",
                            path, line, column)

    # unexpected token
    if isinstance(error, UnexpectedToken):
        token = error.token
        expected = set(error.expected)
        if text.startswith("/*", token.start_pos or 0):
            return LibertyError("unterminated comment: no '*/' after this '/*'",
                                path, error.line, error.column)
        if {"SEMICOLON", "_NL"} <= expected:
            name = _last_name(error)
            after = f" after {name}" if name else ""
            return LibertyError(f"missing ';'{after}: another statement, {str(token)!r}, "
                                f"follows on the same line", path, error.line, error.column)
        if error.state is not None and not error.state.value_stack:
            return LibertyError(f"the file must start with a library group, not {str(token)!r}",
                                path, error.line, error.column)
        return LibertyError(f"unexpected {str(token)!r}: expected {_expected(expected)}",
                            path, error.line, error.column)

    # unexpected character
    if isinstance(error, UnexpectedCharacters):
        char = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        if char == '"':
            return LibertyError("unterminated string: a quoted string must close on its line "
                                "(or go on after a backslash-newline)",
                                path, error.line, error.column)
        if text.startswith("/*", error.pos_in_stream):
            return LibertyError("unterminated comment: no '*/' after this '/*'",
                                path, error.line, error.column)
        expected = set(getattr(error, "allowed", None) or ())
        wanted = f": expected {_expected(expected)}" if expected else ""
        return LibertyError(f"unexpected character {char!r}{wanted}",
                            path, error.line, error.column)

    return LibertyError(str(error), path, getattr(error, "line", 0), getattr(error, "column", 0))


def parse_text(text, path=None):
    """The library `Group` of a Liberty text.

    The statement scanner reads the plain forms of the shipped libraries several times
    faster than the grammar and gives the same tree, and the grammar reads anything else.
    Raises `LibertyError` with the line and column. `path` only names the text in errors.
    """
    try:
        return scanner.scan(text)
    except scanner.Unsupported:
        return parse_with_grammar(text, path)


def parse_with_grammar(text, path=None):
    """The library `Group` of a Liberty text, by the grammar alone."""
    with _lock, building():
        parser, builder = _get_parser()
        from lark.exceptions import UnexpectedInput
        builder.text = text
        try:
            return parser.parse(text)
        except UnexpectedInput as error:
            raise _error(error, text, path) from None
        finally:
            builder.text = ""


def read_text(path):
    """A Liberty file's text. Raises `LibertyError` at line 0, column 0 if it can't be read."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LibertyError("no such file", path, 0, 0) from None
    except OSError as error:
        raise LibertyError(f"can't be read: {error.strerror or error}", path, 0, 0) from None


def parse_file(path):
    """The library `Group` of a Liberty file."""
    return parse_text(read_text(path), path)
