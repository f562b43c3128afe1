# ----------------------------------------------------------------------------
# library.py    Logic, drive and description of every library cell
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ("VDD", "VSS")


class LibraryError(Exception):
    """A cell or a function that the library can't describe."""


# Names of the stored value in ff and statetable groups
STATE = "IQ"
STATE_INVERTED = "IQN"


@dataclass(frozen=True)
class Statetable:
    """A state held while no row drives it: rows of (input levels, next state)."""
    inputs: tuple                    # pin names, in the order of each row's levels
    rows: tuple                      # ("L H", "N"): L, H per input; next H, L or N (no change)

    def next(self, values, state):
        """Next stored value for {pin: 0 or 1} and the present value; None for no row."""
        for levels, after in self.rows:
            words = levels.split()
            if len(words) != len(self.inputs) or any(w not in ("L", "H") for w in words) or after not in ("H", "L", "N"):
                raise LibraryError(f"can't read the statetable row {levels!r} : {after!r}")
            if all(values[pin] == (word == "H") for pin, word in zip(self.inputs, words)):
                return {"H": 1, "L": 0, "N": state}[after]
        return None


@dataclass(frozen=True)
class FlipFlop:
    """Edge-triggered storage: the state takes next_state on the rising clock."""
    clock: str
    data: str

    @property
    def inputs(self):
        return (self.clock, self.data)


@dataclass(frozen=True)
class Cell:
    name: str
    about: str                       # banner text of the generated views
    functions: dict = field(default_factory=dict)   # output pin: Liberty function
    drive: float = 1.0               # strength against sg13g2_inv_1, scales the load index
    physical: bool = False           # ties, taps and fill: no logic, no timing
    filler: bool = False             # the block's fill cell
    storage: object = None           # Statetable or FlipFlop of a cell that holds state
    latch: tuple = ()                # storage nets and outputs that must sit at a rail after a write

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def inputs(self):
        names = set()
        for text in self.functions.values():
            names |= set(variables(text)) - {STATE, STATE_INVERTED}
        if self.storage is not None:
            names |= set(self.storage.inputs)
        return sorted(names)


# Two stacked devices at about the kit's inverter widths give roughly half
# its current, so the stacked inverter's loads are scaled by 0.5. The
# C-element's stacks are narrower still (0.40 um nMOS, 0.60 um pMOS). The
# flip-flop's output inverter (0.54 um nMOS, 0.80 um pMOS) has about 0.7 of
# the kit inverter's widths.
CELLS = {
    "aplv_inv_s1": Cell("aplv_inv_s1", "Stacked inverter", {"Y": "!A"}, drive=0.5),
    "aplv_tap":    Cell("aplv_tap", "Well and substrate tap", physical=True),
    "aplv_fill_1": Cell("aplv_fill_1", "One-site filler", physical=True, filler=True),
    "aplv_celem":  Cell("aplv_celem", "Guard-gate C-element with keeper", {"Y": STATE}, drive=0.3,
                        storage=Statetable(("A", "B"), (("L L", "H"), ("H H", "L"), ("L H", "N"), ("H L", "N")))),
    "aplv_dffpg":  Cell("aplv_dffpg", "Pass-transistor guard-gate D flip-flop", {"Q": STATE}, drive=0.7,
                        storage=FlipFlop("CLK", "D"), latch=("m1", "c1", "s1", "Q")),
}


def cell(name):
    if name not in CELLS:
        raise LibraryError(f"{name} is not a cell of the library")
    return CELLS[name]


# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|([01]))")


def tokens(text):
    out, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise LibraryError(f"can't read the function {text!r} at {text[at:]!r}")
        out.append(match.group(match.lastindex))
        at = match.end()
        while at < len(text) and text[at].isspace():
            at += 1
    return out


class _Parser:
    """Liberty boolean expressions: ! ' & * | + ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None or (expected and item != expected):
            raise LibraryError(f"can't read the function {self.text!r}: expected {expected or 'more'}")
        self.at += 1
        return item

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise LibraryError(f"can't read the function {self.text!r}: {self.peek()!r} left over")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("&", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.unary())
        tree = self.atom()
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree

    def atom(self):
        item = self.take()
        if item == "(":
            tree = self.either()
            self.take(")")
            return tree
        if item in ("0", "1"):
            return ("const", int(item))
        if item[0].isalpha() or item[0] == "_":
            return ("pin", item)
        raise LibraryError(f"can't read the function {self.text!r} at {item!r}")


def parse(text):
    return _Parser(text).parse()


def variables(text):
    found = []

    def walk(tree):
        if tree[0] == "pin":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "const":
            for branch in tree[1:]:
                walk(branch)
    walk(parse(text))
    return found


def evaluate(text, values):
    """Value of a function for {pin: 0 or 1}."""

    def walk(tree):
        kind = tree[0]
        if kind == "const":
            return tree[1]
        if kind == "pin":
            if tree[1] not in values:
                raise LibraryError(f"no value for {tree[1]} in {text!r}")
            return int(bool(values[tree[1]]))
        if kind == "!":
            return 1 - walk(tree[1])
        left, right = walk(tree[1]), walk(tree[2])
        return {"&": left & right, "|": left | right, "^": left ^ right}[kind]
    return walk(parse(text))


def verilog(text):
    """The same function as a Verilog expression."""

    def walk(tree):
        kind = tree[0]
        if kind == "const":
            return f"1'b{tree[1]}"
        if kind == "pin":
            return tree[1]
        if kind == "!":
            return f"~{walk(tree[1])}"
        return f"({walk(tree[1])} {kind} {walk(tree[2])})"
    out = walk(parse(text))
    return out[1:-1] if out.startswith("(") and _balanced(out[1:-1]) else out


def _balanced(text):
    depth = 0
    for char in text:
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            return False
    return depth == 0


def states(pins):
    """Every input state, as {pin: 0 or 1}, in counting order."""
    return [dict(zip(pins, bits)) for bits in product((0, 1), repeat=len(pins))]


def sense(text, pin, others):
    """'positive_unate', 'negative_unate' or 'non_unate' of pin over the side states."""
    rising = falling = False
    for side in states(others):
        low = evaluate(text, {**side, pin: 0})
        high = evaluate(text, {**side, pin: 1})
        rising |= high > low
        falling |= high < low
    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    raise LibraryError(f"{text!r} does not depend on {pin}")


def sensitising(text, pin, others):
    """Side states under which the output follows pin."""
    return [side for side in states(others)
            if evaluate(text, {**side, pin: 0}) != evaluate(text, {**side, pin: 1})]
