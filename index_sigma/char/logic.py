import itertools
import re
from dataclasses import dataclass


class LogicError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|(\S))")


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text):
        name, operator, junk = match.groups()
        if junk:
            raise LogicError(f"unexpected '{junk}' in function '{text}'")
        tokens.append(name or operator)
    return tokens


class _Parser:
    """Precedence from low to high: | (or +), ^, & (or * or juxtaposition), ! and postfix '"""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.disjunction()
        if self.peek() is not None:
            raise LogicError(f"unexpected '{self.peek()}' in function '{self.text}'")
        return tree

    def disjunction(self):
        left = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            left = ("or", left, self.exclusive())
        return left

    def exclusive(self):
        left = self.conjunction()
        while self.peek() == "^":
            self.take()
            left = ("xor", left, self.conjunction())
        return left

    def conjunction(self):
        left = self.unary()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "&", "*")):
            if self.peek() in ("&", "*"):
                self.take()
            left = ("and", left, self.unary())
        return left

    def unary(self):
        token = self.take()
        if token == "!":
            node = ("not", self.unary())
        elif token == "(":
            node = self.disjunction()
            if self.take() != ")":
                raise LogicError(f"unclosed parenthesis in function '{self.text}'")
        elif token is not None and re.match(r"[A-Za-z_]", token):
            node = ("pin", token)
        else:
            raise LogicError(f"unexpected '{token}' in function '{self.text}'")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def parse(text):
    """Tree of tuples ("pin", name), ("not", node) and ("and" | "or" | "xor", left, right)."""
    return _Parser(text).parse()


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(child) for child in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


@dataclass(frozen=True)
class Arc:
    """One input to one output, with the side inputs held at one sensitising state.

    side holds (name, level) pairs sorted by name.
    """

    input: str
    output: str
    sense: str
    side: tuple

    @property
    def when(self):
        terms = [name if level else f"!{name}" for name, level in self.side]
        return "&".join(terms) if terms else None

    @property
    def sdf_cond(self):
        terms = [f"{name} == 1'b{int(level)}" for name, level in self.side]
        return " && ".join(terms) if terms else None

    @property
    def label(self):
        side = "".join(f"_{name}{int(level)}" for name, level in self.side)
        return f"{self.input}_{self.output}{side}"


def arcs(inputs, outputs):
    """Arcs from the Boolean difference of each output with respect to each input."""
    result = []
    for output, function in outputs.items():
        tree = parse(function)
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise LogicError(f"function of {output} names pins that are not inputs: {sorted(unknown)}")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for levels in itertools.product((False, True), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(tree, {**side, pin: False})
                high = evaluate(tree, {**side, pin: True})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                result.append(Arc(pin, output, sense, tuple(sorted(side.items()))))
    return result


@dataclass(frozen=True)
class TimingGroup:
    """One timing group of an output, covering side states of one input.

    A conditional group holds one state and is written with its ``when``. The group
    without ``when`` holds every state of its input, and its entries are those of the
    state that is slowest at each point.
    """

    input: str
    output: str
    sense: str
    arcs: tuple
    conditional: bool

    @property
    def when(self):
        return self.arcs[0].when if self.conditional else None

    @property
    def sdf_cond(self):
        return self.arcs[0].sdf_cond if self.conditional else None

    @property
    def label(self):
        if self.conditional or len(self.arcs) == 1:
            return self.arcs[0].label
        return f"{self.input}_{self.output}"


def timing_groups(arcs):
    """Timing groups of each input and output.

    An input with a single side state gets one group. Otherwise each state gets a conditional
    group, and one more group without ``when`` covers them all, non_unate where the states
    differ in sense.
    """
    pairs = {}
    for arc in arcs:
        pairs.setdefault((arc.output, arc.input), []).append(arc)
    groups = []
    for (output, pin), states in pairs.items():
        if len(states) == 1:
            groups.append(TimingGroup(pin, output, states[0].sense, tuple(states), False))
            continue
        groups += [TimingGroup(pin, output, arc.sense, (arc,), True) for arc in states]
        senses = {arc.sense for arc in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        groups.append(TimingGroup(pin, output, sense, tuple(states), False))
    return groups


def truth_table(inputs, outputs):
    """Rows of (input vector, output levels) in counting order, the first input the slowest."""
    rows = []
    trees = {name: parse(function) for name, function in outputs.items()}
    for levels in itertools.product((False, True), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))
        rows.append((vector, {name: evaluate(tree, vector) for name, tree in trees.items()}))
    return rows
