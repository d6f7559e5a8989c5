"""Liberty Boolean functions (function, next_state, when) evaluated on pin levels."""

from __future__ import annotations

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(Exception):
    pass


class Parser:
    """Precedence from high to low: ! and postfix ', then AND (* & or a space), then ^, then + and |."""

    def __init__(self, text: str):
        self.text = text
        self.tokens: list[tuple[str, str]] = []
        for match in TOKEN.finditer(text.strip().strip('"')):
            name, constant, other = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("constant", constant))
            elif other and not other.isspace():
                self.tokens.append(("punct", other))
        self.position = 0

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.sum()
        if self.peek() is not None:
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def sum(self):
        terms = [self.exclusive()]
        while self.peek() in (("punct", "+"), ("punct", "|")):
            self.take()
            terms.append(self.exclusive())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def exclusive(self):
        terms = [self.product()]
        while self.peek() == ("punct", "^"):
            self.take()
            terms.append(self.product())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def product(self):
        factors = [self.factor()]
        while True:
            token = self.peek()
            if token in (("punct", "*"), ("punct", "&")):
                self.take()
                factors.append(self.factor())
            elif token is not None and (token[0] != "punct" or token[1] in "!("):
                factors.append(self.factor())
            else:
                break
        return ("and", factors) if len(factors) > 1 else factors[0]

    def factor(self):
        kind, value = self.take()
        if (kind, value) == ("punct", "!"):
            tree = ("not", self.factor())
        elif (kind, value) == ("punct", "("):
            tree = self.sum()
            if self.take() != ("punct", ")"):
                raise FunctionError(f"function {self.text!r}: unbalanced parentheses")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "constant":
            tree = ("constant", int(value))
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {value!r}")
        while self.peek() == ("punct", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def pins(text: str) -> list[str]:
    """Pin names of a function, in the order they first appear."""
    found: list[str] = []
    for kind, value in Parser(text).tokens:
        if kind == "name" and value not in found:
            found.append(value)
    return found


def evaluate(text: str, levels: dict[str, int]) -> int:
    def walk(tree) -> int:
        kind, body = tree
        if kind == "pin":
            if body not in levels:
                raise FunctionError(f"function {text!r} needs the level of {body}")
            return int(bool(levels[body]))
        if kind == "constant":
            return body
        if kind == "not":
            return 1 - walk(body)
        values = [walk(part) for part in body]
        if kind == "and":
            return int(all(values))
        if kind == "or":
            return int(any(values))
        return sum(values) % 2

    return walk(Parser(text).parse())
