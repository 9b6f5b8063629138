"""Boolean functions in Liberty's syntax: ! for not, & for and, | for or, ^ for xor, 0 and 1, parentheses."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, digit, other = match.groups()
        if name:
            tokens.append(("name", name))
        elif digit:
            tokens.append(("const", digit == "1"))
        elif other is not None and other.strip():
            if other not in "!&|^()":
                raise FunctionError(f"function {text!r}: unexpected {other!r}")
            tokens.append(("op", other))
    return tokens


class Function:
    """A parsed function; evaluate() with a mapping of pin name to bool."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        if not self._tokens:
            raise FunctionError(f"function {text!r} is empty")
        self._pos = 0
        self._tree = self._or()
        if self._pos != len(self._tokens):
            raise FunctionError(f"function {text!r}: unexpected {self._tokens[self._pos][1]!r}")

    def _peek(self):
        return self._tokens[self._pos] if self._pos < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._pos += 1
        return token

    # Liberty evaluates inversion first, then XOR, then AND, then OR
    def _or(self):
        node = self._and()
        while self._peek() == ("op", "|"):
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() == ("op", "&"):
            self._take()
            node = ("&", node, self._xor())
        return node

    def _xor(self):
        node = self._not()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("^", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("!", self._not())
        return self._atom()

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: unclosed parenthesis")
            return node
        raise FunctionError(f"function {self.text!r}: expected a pin, 0, 1 or '(' and found {value!r}")

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self._tree)
        return found

    def evaluate(self, values):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in values:
                    raise FunctionError(f"function {self.text!r}: no value for pin {node[1]}")
                return bool(values[node[1]])
            if kind == "!":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left and right, "|": left or right, "^": left != right}[kind]

        return walk(self._tree)


def states(pins):
    """Every assignment of the pins, in counting order with the first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((False, True), repeat=len(pins))]


def when(state):
    """Liberty 'when' text of a state, in pin order: A&!B."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())
