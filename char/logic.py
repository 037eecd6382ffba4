"""Boolean functions as the cell sources and Liberty write them.

Operators, highest precedence first: ! and ' (not), ^ (xor), & * or juxtaposition (and), | + (or).
A function is an AST of tuples: ("const", 0|1), ("var", name), ("not", a), ("and"|"or"|"xor", a, b).
"""

import itertools
import re

from . import CharError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def _tokens(text):
    found, at = [], 0
    text = text.rstrip()
    while at < len(text):
        match = _TOKEN.match(text, at)
        if not match or match.end() == at:
            break
        name, const, mark = match.groups()
        if mark is not None and mark not in "!'^&*|+()":
            raise CharError(f"function {text!r}: unexpected {mark!r}")
        found.append(("var", name) if name else ("const", int(const)) if const else ("mark", mark))
        at = match.end()
    return found


class _Parser:
    def __init__(self, text):
        self.text, self.tokens, self.at = text, _tokens(text), 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self, mark=None):
        token = self.peek()
        if token[0] is None or mark is not None and token != ("mark", mark):
            raise CharError(f"function {self.text!r}: expected {mark or 'more'} at token {self.at + 1}")
        self.at += 1
        return token

    def whole(self):
        tree = self.either()
        if self.peek()[0] is not None:
            raise CharError(f"function {self.text!r}: unexpected {self.peek()[1]!r} at token {self.at + 1}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in (("mark", "|"), ("mark", "+")):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            token = self.peek()
            if token in (("mark", "&"), ("mark", "*")):
                self.take()
            elif not (token[0] in ("var", "const") or token in (("mark", "!"), ("mark", "("))):
                return tree
            tree = ("and", tree, self.differ())

    def differ(self):
        tree = self.unary()
        while self.peek() == ("mark", "^"):
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == ("mark", "!"):
            self.take()
            return ("not", self.unary())
        token = self.take()
        if token == ("mark", "("):
            tree = self.either()
            self.take(")")
        elif token[0] in ("var", "const"):
            tree = token
        else:
            raise CharError(f"function {self.text!r}: unexpected {token[1]!r} at token {self.at}")
        while self.peek() == ("mark", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return _Parser(text).whole()


def names(tree):
    """The variables of a function, in order of first appearance."""
    if tree[0] == "var":
        return [tree[1]]
    if tree[0] == "const":
        return []
    return list(dict.fromkeys(name for part in tree[1:] for name in names(part)))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "var":
        return levels[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def text(tree, top=True):
    """Liberty's spelling, with every binary operation in parentheses but the outermost."""
    kind = tree[0]
    if kind == "const":
        return str(tree[1])
    if kind == "var":
        return tree[1]
    if kind == "not":
        return "!" + text(tree[1], False)
    inner = f"{text(tree[1], False)} {dict(zip(('and', 'or', 'xor'), '&|^'))[kind]} {text(tree[2], False)}"
    return inner if top else f"({inner})"


def vectors(pins):
    """Every assignment of 0 and 1 to the pins, the first pin as the most significant bit."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(levels):
    """Liberty's when of an assignment: !A & B."""
    return " & ".join(("" if level else "!") + pin for pin, level in levels.items()) or "1"


def arcs(tree, pin, inputs):
    """[(side state, input edge, output edge)] in which pin's edge moves the function; edges are 0 (fall) and 1 (rise)."""
    found = []
    others = [other for other in inputs if other != pin]
    for side in vectors(others):
        low, high = (evaluate(tree, side | {pin: level}) for level in (0, 1))
        if low != high:
            found += [(side, edge, high if edge else low) for edge in (1, 0)]
    return found


def sense(cases):
    """positive_unate, negative_unate or non_unate, from the (side, input edge, output edge) of an arc."""
    kinds = {edge == out for _, edge, out in cases}
    return "positive_unate" if kinds == {True} else "negative_unate" if kinds == {False} else "non_unate"
