from __future__ import annotations

import itertools
import re
from collections.abc import Mapping, Sequence

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class LogicError(ValueError):
    """A function of cells.toml could not be read; the message names the expression."""


def tokens(expression: str) -> list[str]:
    found, at = [], 0
    text = expression.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LogicError(f"{expression!r}: can't read from {text[at:]!r}")
        found.append(match.group(1) or match.group(2))
        at = match.end()
    if not found:
        raise LogicError(f"{expression!r}: empty")
    return found


class _Parser:
    # Liberty's order of binding: ! before & before ^ before |
    def __init__(self, expression: str):
        self.expression = expression
        self.tokens = tokens(expression)
        self.at = 0

    def peek(self) -> str | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise LogicError(f"{self.expression!r}: ends early")
        self.at += 1
        return token

    def either(self):
        terms = [self.exclusive()]
        while self.peek() == "|":
            self.take()
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def exclusive(self):
        terms = [self.both()]
        while self.peek() == "^":
            self.take()
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def both(self):
        terms = [self.unary()]
        while self.peek() == "&":
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def unary(self):
        token = self.take()
        if token == "!":
            return ("not", [self.unary()])
        if token == "(":
            inner = self.either()
            if self.take() != ")":
                raise LogicError(f"{self.expression!r}: a bracket is not closed")
            return inner
        if token in "&|^)":
            raise LogicError(f"{self.expression!r}: {token!r} where a name belongs")
        return ("name", token)


def parse(expression: str):
    parser = _Parser(expression)
    tree = parser.either()
    if parser.peek() is not None:
        raise LogicError(f"{expression!r}: {parser.peek()!r} left over")
    return tree


def names(expression: str) -> list[str]:
    return sorted({token for token in tokens(expression) if token not in "!&|^()"})


def _value(tree, levels: Mapping[str, int]) -> int:
    kind, body = tree
    if kind == "name":
        if body not in levels:
            raise LogicError(f"no level for {body}")
        return 1 if levels[body] else 0
    values = [_value(part, levels) for part in body]
    if kind == "not":
        return 1 - values[0]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def evaluate(expression: str, levels: Mapping[str, int]) -> int:
    return _value(parse(expression), levels)


def states(inputs: Sequence[str]) -> list[dict[str, int]]:
    """Every input state, the first input the most significant."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(levels: Mapping[str, int]) -> str:
    """A Liberty condition for one whole state: !A&B."""
    return "&".join(("" if level else "!") + name for name, level in levels.items())
