"""Cell functions in Liberty syntax, their evaluation and the side states that sensitise each input."""

import itertools
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FUNCTIONS = {
    "arh_inv_2": "!A",
    "arh_nand4_1": "!(A&B&C&D)",
    "arh_nor4_1": "!(A|B|C|D)",
    "arh_aoi21_1": "!((A1&A2)|B1)",
    "arh_aoi22_1": "!((A1&A2)|(B1&B2))",
    "arh_oai211_1": "!((A1|A2)&B1&C1)",
    "arh_buf_2": "A",
    "arh_nand2_2": "!(A&B)",
    "arh_nand4_2": "!(A&B&C&D)",
    "arh_nor3_2": "!(A|B|C)",
    "arh_aoi221_1": "!((A1&A2)|(B1&B2)|C1)",
    "arh_oai22_1": "!((A1|A2)&(B1|B2))",
}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()]))")


class LogicError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {text[position:]!r} in function {text!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


class Expression:
    """A Liberty function parsed into nested tuples: ("var", name), ("not", x), ("and"|"or"|"xor", x, y)."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.items):
            raise LogicError(f"unexpected {self.items[self.position]!r} in function {text!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise LogicError(f"function {self.text!r} ends early")
        self.position += 1
        return item

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_unary()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.parse_unary())
        return tree

    def parse_unary(self):
        item = self.take()
        if item == "!":
            tree = ("not", self.parse_unary())
        elif item == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise LogicError(f"unbalanced parenthesis in function {self.text!r}")
        elif re.match(r"[A-Za-z_]", item):
            tree = ("var", item)
        else:
            raise LogicError(f"unexpected {item!r} in function {self.text!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def variables(self):
        names = []

        def walk(node):
            if node[0] == "var":
                if node[1] not in names:
                    names.append(node[1])
            else:
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return names

    def __call__(self, values):
        def value(node):
            kind = node[0]
            if kind == "var":
                if node[1] not in values:
                    raise LogicError(f"no value for {node[1]} in function {self.text!r}")
                return bool(values[node[1]])
            if kind == "not":
                return not value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]

        return int(value(self.tree))


def ports(cdl_path):
    """Port order and directions (I, O, B) from the .SUBCKT and *.PININFO lines of a CDL netlist."""
    cdl_path = Path(cdl_path)
    if not cdl_path.is_file():
        raise LogicError(f"schematic {cdl_path} not found")
    text = cdl_path.read_text()
    subckt = re.search(r"^\.SUBCKT\s+(\S+)\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    pininfo = re.search(r"^\*\.PININFO\s+(.+)$", text, re.MULTILINE)
    if not subckt or not pininfo:
        raise LogicError(f"schematic {cdl_path} lacks a .SUBCKT or *.PININFO line")
    order = subckt.group(2).split()
    kinds = dict(item.split(":", 1) for item in pininfo.group(1).split())
    if sorted(kinds) != sorted(order):
        raise LogicError(f"schematic {cdl_path}: *.PININFO names {sorted(kinds)}, .SUBCKT names {sorted(order)}")
    return [(name, kinds[name]) for name in order]


class CellLogic:
    def __init__(self, name, cdl_path=None, function=None):
        self.name = name
        self.function = function or FUNCTIONS.get(name)
        if self.function is None:
            raise LogicError(f"no function known for {name}")
        self.expression = Expression(self.function)
        cdl_path = cdl_path or ROOT / "cells" / f"{name}.cdl"
        pins = ports(cdl_path)
        self.inputs = [pin for pin, kind in pins if kind == "I"]
        outputs = [pin for pin, kind in pins if kind == "O"]
        if len(outputs) != 1:
            raise LogicError(f"{name}: expected one output, found {outputs}")
        self.output = outputs[0]
        self.ports = [pin for pin, _ in pins]
        if sorted(self.expression.variables()) != sorted(self.inputs):
            raise LogicError(f"{name}: function {self.function!r} does not use exactly the inputs {self.inputs}")

    def states(self):
        """Every input vector as a dict, first input the most significant."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def value(self, state):
        return self.expression(state)

    def side_states(self, pin):
        """Side states (dicts of the other inputs) in which a change on pin changes the output."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if self.value({**side, pin: 0}) != self.value({**side, pin: 1}):
                found.append(side)
        if not found:
            raise LogicError(f"{self.name}: input {pin} never changes the output")
        return found

    def sense(self, pin):
        senses = {self.value({**side, pin: 1}) - self.value({**side, pin: 0}) for side in self.side_states(pin)}
        if senses == {-1}:
            return "negative_unate"
        if senses == {1}:
            return "positive_unate"
        return "non_unate"


def when(state):
    """A state as a Liberty `when` string: !A1&A2&B1."""
    return "&".join(name if bit else f"!{name}" for name, bit in state.items())
