"""Cell logic from the behavioural Verilog model"""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from soundrows.char import CharError, read_text

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

POWER_BLOCK = re.compile(r"`ifdef\s+USE_POWER_PINS.*?`endif", re.S)
LINE_COMMENT = re.compile(r"//[^\n]*")
BLOCK_COMMENT = re.compile(r"/\*.*?\*/", re.S)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
PORT = re.compile(r"\b(input|output|inout)\s+(?:wire\s+)?(\w+)")
WIRE = re.compile(r"\bwire\s+(\w+)\s*;")
ASSIGN = re.compile(r"\bassign\s+(\w+)\s*=\s*([^;]*);")
TOKEN = re.compile(r"\s*(1'b[01]|[A-Za-z_]\w*|[~!&|^()])")


# Expressions as nested tuples: ("const", 0|1), ("pin", NAME), ("not", X), (OP, X, Y)

def parse_expression(text):
    tokens = tokenize(text)
    position, tree = parse_or(tokens, 0)
    if position != len(tokens):
        raise CharError(f"unexpected {tokens[position]!r} in {text!r}")
    return tree


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharError(f"can't read {text[position:]!r} in {text!r}")
        tokens.append(match.group(1))
        position = match.end()
    if not tokens:
        raise CharError("empty expression")
    return tokens


def parse_binary(operator, next_level):
    def parse(tokens, position):
        position, left = next_level(tokens, position)
        while position < len(tokens) and tokens[position] == operator:
            position, right = next_level(tokens, position + 1)
            left = (operator, left, right)
        return position, left
    return parse


def parse_unary(tokens, position):
    if position >= len(tokens):
        raise CharError("expression ends early")
    token = tokens[position]
    if token in ("~", "!"):
        position, operand = parse_unary(tokens, position + 1)
        return position, ("not", operand)
    if token == "(":
        position, inner = parse_or(tokens, position + 1)
        if position >= len(tokens) or tokens[position] != ")":
            raise CharError("unbalanced parenthesis")
        return position + 1, inner
    if token.startswith("1'b"):
        return position + 1, ("const", int(token[-1]))
    if re.fullmatch(r"[A-Za-z_]\w*", token):
        return position + 1, ("pin", token)
    raise CharError(f"unexpected {token!r}")


# Verilog precedence: & binds tighter than ^, which binds tighter than |
parse_and = parse_binary("&", parse_unary)
parse_xor = parse_binary("^", parse_and)
parse_or = parse_binary("|", parse_xor)


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise CharError(f"{tree[1]} has no value")
        return values[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left = evaluate(tree[1], values)
    right = evaluate(tree[2], values)
    if kind == "&":
        return left & right
    if kind == "|":
        return left | right
    return left ^ right


def substitute(tree, wires, seen=()):
    """Replace each wire in TREE by its own expression"""
    kind = tree[0]
    if kind == "const":
        return tree
    if kind == "pin":
        name = tree[1]
        if name not in wires:
            return tree
        if name in seen:
            raise CharError(f"wire {name} depends on itself")
        return substitute(wires[name], wires, seen + (name,))
    return (kind,) + tuple(substitute(part, wires, seen) for part in tree[1:])


def liberty_function(tree):
    kind = tree[0]
    if kind == "const":
        return str(tree[1])
    if kind == "pin":
        return tree[1]
    if kind == "not":
        # Binary terms come back in parentheses already
        return f"!{liberty_function(tree[1])}"
    return f"({liberty_function(tree[1])}{kind}{liberty_function(tree[2])})"


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def condition(state):
    """Liberty condition that holds in exactly one side state"""
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def free_pins(states):
    """Pins whose value never matters: flipping one maps the set of states onto itself"""
    present = set(states)
    pins = [pin for pin, _ in states[0]] if states else []
    free = []
    for pin in pins:
        if all(tuple((name, 1 - value if name == pin else value) for name, value in state) in present
               for state in states):
            free.append(pin)
    return free


def conditions(states):
    """Liberty condition that holds in exactly these side states"""
    free = free_pins(states)
    reduced = []
    for state in states:
        kept = tuple((pin, value) for pin, value in state if pin not in free)
        if kept not in reduced:
            reduced.append(kept)
    if reduced == [()]:
        return None
    if len(reduced) == 1:
        return condition(reduced[0])
    return " | ".join(f"({condition(state)})" for state in reduced)


@dataclass(frozen=True)
class Group:
    """One timing group: the side states of an arc that share a sense"""

    input: str
    output: str
    sense: str
    states: tuple
    when: str | None

    @property
    def name(self):
        label = "pos" if self.sense == "positive_unate" else "neg"
        return f"{self.input}-{self.output}-{label}"


@dataclass
class Logic:
    name: str
    inputs: list
    outputs: dict

    def value(self, output, values):
        return evaluate(self.outputs[output], values)

    def side_states(self, pin):
        """Every assignment of the inputs other than PIN, in a fixed order"""
        others = [name for name in self.inputs if name != pin]
        return [tuple(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]

    def states(self):
        return [tuple(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def switched(self, pin, state):
        """Outputs that an edge of PIN switches with the other inputs held at STATE"""
        values = dict(state)
        return [output for output in self.outputs
                if self.value(output, {**values, pin: 0}) != self.value(output, {**values, pin: 1})]

    def groups(self):
        """Timing groups of every arc, split by sense where an arc is not unate"""
        groups = []
        for output in self.outputs:
            for pin in self.inputs:
                by_sense = {"positive_unate": [], "negative_unate": []}
                for state in self.side_states(pin):
                    values = dict(state)
                    low = self.value(output, {**values, pin: 0})
                    high = self.value(output, {**values, pin: 1})
                    if low != high:
                        by_sense["positive_unate" if high else "negative_unate"].append(state)
                senses = [sense for sense, states in by_sense.items() if states]
                for sense in senses:
                    states = tuple(by_sense[sense])
                    when = conditions(states) if len(senses) > 1 else None
                    groups.append(Group(pin, output, sense, states, when))
        return groups


def read_logic(path):
    """Inputs and output functions of the one module in a behavioural model"""
    path = Path(path)
    text = read_text(path, "model")

    text = BLOCK_COMMENT.sub("", LINE_COMMENT.sub("", text))
    modules = MODULE.findall(POWER_BLOCK.sub("", text))
    if len(modules) != 1:
        raise CharError(f"{path}: holds {len(modules)} modules, not one")
    name, header, body = modules[0]

    ports = PORT.findall(header) + PORT.findall(body)
    inputs = [port for direction, port in ports if direction == "input"]
    outputs = [port for direction, port in ports if direction == "output"]
    other = [port for direction, port in ports if direction == "inout"]
    if other:
        raise CharError(f"{path}: signal port {other[0]} is inout outside USE_POWER_PINS")

    assigns = {}
    for target, expression in ASSIGN.findall(body):
        if target in assigns:
            raise CharError(f"{path}: {target} is assigned twice")
        try:
            assigns[target] = parse_expression(expression)
        except CharError as error:
            raise CharError(f"{path}: assign {target}: {error}") from None

    wires = {wire: assigns[wire] for wire in WIRE.findall(body) if wire in assigns}
    functions = {}
    for output in outputs:
        if output not in assigns:
            raise CharError(f"{path}: output {output} has no assign")
        tree = substitute(assigns[output], wires)
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise CharError(f"{path}: {output} depends on {', '.join(sorted(unknown))}, which is no input")
        functions[output] = tree
    return Logic(name, inputs, functions)
