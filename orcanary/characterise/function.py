import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")
BINARY = {"&": 2, "*": 2, "^": 1, "|": 0, "+": 0}


class Expression:
    """A Liberty function such as "!A" or "(A^B)", parsed once."""

    def __init__(self, text):
        self.text = text
        self.tokens = [name or symbol for name, symbol in TOKEN.findall(text) if name or symbol.strip()]
        self.position = 0
        self.tree = self.parse(0)
        if self.position != len(self.tokens):
            raise ValueError(f"function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted(set(self.names(self.tree)))

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ValueError(f"function {self.text!r}: ends too early")
        self.position += 1
        return token

    def parse(self, level):
        left = self.operand()
        while self.peek() in BINARY and BINARY[self.peek()] >= level:
            operator = self.take()
            right = self.parse(BINARY[operator] + 1)
            left = (operator, left, right)
        return left

    def operand(self):
        token = self.take()
        if token == "!":
            return ("!", self.operand())
        if token == "(":
            inner = self.parse(0)
            if self.take() != ")":
                raise ValueError(f"function {self.text!r}: unbalanced parenthesis")
            return inner
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return token
        raise ValueError(f"function {self.text!r}: unexpected {token!r}")

    def names(self, node):
        if isinstance(node, str):
            yield node
        else:
            for child in node[1:]:
                yield from self.names(child)

    def value(self, state, node=None):
        node = self.tree if node is None else node
        if isinstance(node, str):
            if node not in state:
                raise KeyError(f"function {self.text!r}: no value for {node}")
            return bool(state[node])
        if node[0] == "!":
            return not self.value(state, node[1])
        left, right = self.value(state, node[1]), self.value(state, node[2])
        if node[0] in "&*":
            return left and right
        if node[0] == "^":
            return left != right
        return left or right


def states(pins):
    """Every assignment of 0 and 1 to the pins, in binary order."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    """Liberty `when` text of a state, such as "!A&B"."""
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))


def arcs(output, function, inputs):
    """Timing arcs of one output: one entry per related pin and sense, listing the side states that show it."""
    expression = Expression(function)
    unknown = sorted(set(expression.inputs) - set(inputs))
    if unknown:
        raise ValueError(f"{output} = {function}: {', '.join(unknown)} is not an input")
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense = {}
        for side in states(others):
            low = expression.value({**side, pin: 0})
            high = expression.value({**side, pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                by_sense.setdefault(sense, []).append(side)
        for sense, sides in by_sense.items():
            found.append({"output": output, "pin": pin, "sense": sense, "sides": sides,
                          "unate": len(by_sense) == 1})
    return found


def slowest(tables):
    """Point by point, the greatest of several equal-sized tables (the slowest side state)."""
    if not tables:
        raise ValueError("no table to pick from")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise ValueError("tables of different sizes")
    return [[max(table[i][j] for table in tables) for j in range(len(row))] for i, row in enumerate(tables[0])]
