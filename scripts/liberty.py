"""Liberty reader"""
from decimal import Decimal, InvalidOperation
from pathlib import Path

PUNCTUATION = "(){}:;,"
TABLE_KINDS = (
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "rise_power", "fall_power", "power",
)
PREFIXES = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
            "m": Decimal("1e-3"), "": Decimal(1), "k": Decimal("1e3")}


class LibertyError(Exception):
    pass


class Token:
    __slots__ = ("kind", "text", "line", "logical")

    def __init__(self, kind, text, line, logical):
        self.kind, self.text, self.line, self.logical = kind, text, line, logical

    def __repr__(self):
        return repr(self.text) if self.kind != "end" else "the end of the file"


def tokens(text, file):
    # Split into words, strings and punctuation, with a physical line and a logical line each
    position, line, logical, size = 0, 1, 1, len(text)
    while position < size:
        char = text[position]
        if char == "\n":
            line += 1
            logical += 1
            position += 1
        elif char == "\\":
            # Join a continued line, allowing blanks after the backslash
            rest = position + 1
            while rest < size and text[rest] in " \t\r":
                rest += 1
            if rest < size and text[rest] != "\n":
                raise LibertyError(f"{file}:{line}: stray backslash")
            line += 1
            position = rest + 1
        elif char.isspace():
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{file}:{line}: comment is not closed")
            line += text.count("\n", position, end)
            logical += text.count("\n", position, end)
            position = end + 2
        elif text.startswith("//", position):
            end = text.find("\n", position)
            position = size if end < 0 else end
        elif char == '"':
            start, value = line, []
            position += 1
            while True:
                if position >= size:
                    raise LibertyError(f"{file}:{start}: string is not closed")
                char = text[position]
                if char == '"':
                    position += 1
                    break
                if char == "\\" and position + 1 < size:
                    following = text[position + 1]
                    if following in "\r\n":
                        # Continuation inside a quoted row of values
                        position = text.index("\n", position) + 1
                        line += 1
                        continue
                    value.append(following)
                    position += 2
                    continue
                if char == "\n":
                    raise LibertyError(f"{file}:{start}: string is not closed on its line")
                value.append(char)
                position += 1
            yield Token("string", "".join(value), start, logical)
        elif char in PUNCTUATION:
            yield Token(char, char, line, logical)
            position += 1
        else:
            # Keep a bus range such as A[9:0] in one word
            start, depth = position, 0
            while position < size and not text[position].isspace() and text[position] not in '"\\':
                char = text[position]
                if char in PUNCTUATION and not (char == ":" and depth > 0) or text.startswith("/*", position):
                    break
                depth += (char == "[") - (char == "]")
                position += 1
            yield Token("word", text[start:position], line, logical)
    yield Token("end", "", line, logical + 1)


class Attribute:
    __slots__ = ("name", "value", "args", "line", "lines")

    def __init__(self, name, line, value=None, args=None, lines=None):
        self.name, self.line, self.value, self.args = name, line, value, args
        self.lines = lines or [line] * len(args or [])


class Group:
    def __init__(self, kind, args, line, file, parent=None):
        self.kind, self.args, self.line, self.file, self.parent = kind, args, line, file, parent
        self.attributes = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self):
        parts = []
        group = self
        while group is not None:
            parts.append(f"{group.kind} ({', '.join(group.args)})")
            group = group.parent
        return " / ".join(reversed(parts))

    def at(self, line=None):
        return f"{self.file}:{self.line if line is None else line}"

    def simple(self, name, default=None):
        found = [attribute for attribute in self.attributes if attribute.name == name]
        if not found:
            return default
        if found[-1].value is None:
            raise LibertyError(f"{self.at(found[-1].line)}: {name} must be a simple attribute")
        return found[-1].value

    def require(self, name):
        value = self.simple(name)
        if value is None:
            raise LibertyError(f"{self.at()}: {self.where()} has no {name}")
        return value

    def attribute(self, name):
        for attribute in reversed(self.attributes):
            if attribute.name == name:
                return attribute
        return None

    def complex(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name and attribute.args is not None]

    def number(self, name, default=None):
        attribute = self.attribute(name)
        if attribute is None:
            if default is None:
                raise LibertyError(f"{self.at()}: {self.where()} has no {name}")
            return default
        if attribute.value is None:
            raise LibertyError(f"{self.at(attribute.line)}: {name} must be a simple attribute")
        return number(attribute.value, self.file, attribute.line, name)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def number(text, file, line, name):
    try:
        value = Decimal(str(text).strip())
    except InvalidOperation:
        raise LibertyError(f"{file}:{line}: {name} is not a number: {text!r}") from None
    if not value.is_finite():
        raise LibertyError(f"{file}:{line}: {name} is not a finite number: {text!r}")
    return value


class Parser:
    def __init__(self, text, file):
        self.file = file
        self.stream = tokens(text, file)
        self.current = next(self.stream)

    def advance(self):
        token = self.current
        self.current = next(self.stream)
        return token

    def fail(self, token, message):
        raise LibertyError(f"{self.file}:{token.line}: {message}")

    def statement(self, parent):
        head = self.advance()
        if head.kind != "word":
            self.fail(head, f"expected an attribute or group name, found {head!r}")

        # Simple attribute, one value, the semicolon may be left out at the end of a line
        if self.current.kind == ":":
            self.advance()
            value = self.advance()
            if value.kind not in ("word", "string") or value.logical != head.logical:
                self.fail(value, f"{head.text} has no value")
            if self.current.kind == ";":
                self.advance()
            elif self.current.logical == head.logical and self.current.kind != "}":
                self.fail(self.current, f"expected ';' after the value of {head.text}, found {self.current!r}")
            parent.attributes.append(Attribute(head.text, head.line, value=value.text))
            return

        if self.current.kind != "(":
            self.fail(self.current, f"expected ':' or '(' after {head.text}, found {self.current!r}")
        self.advance()
        args, lines = [], []
        while self.current.kind != ")":
            token = self.advance()
            if token.kind not in ("word", "string"):
                self.fail(token, f"bad argument of {head.text}: {token!r}")
            args.append(token.text)
            lines.append(token.line)
            if self.current.kind == ",":
                self.advance()
                if self.current.kind == ")":
                    self.fail(self.current, f"{head.text} ends its arguments with a comma")
            elif self.current.kind not in (")", "word", "string"):
                self.fail(self.current, f"bad argument list of {head.text}: {self.current!r}")
        self.advance()

        # Group with its body
        if self.current.kind == "{":
            self.advance()
            group = Group(head.text, args, head.line, self.file, parent)
            while self.current.kind != "}":
                if self.current.kind == "end":
                    self.fail(head, f"{head.text} ({', '.join(args)}) is not closed")
                self.statement(group)
            self.advance()
            if self.current.kind == ";":
                self.advance()
            parent.groups.append(group)
            return

        # Complex attribute
        if self.current.kind == ";":
            self.advance()
        elif self.current.logical == head.logical and self.current.kind not in ("}", "end"):
            self.fail(self.current, f"expected ';' or '{{' after {head.text} (...), found {self.current!r}")
        parent.attributes.append(Attribute(head.text, head.line, args=args, lines=lines))

    def top(self):
        root = Group("file", [], 1, self.file)
        while self.current.kind != "end":
            if self.current.kind == "}":
                self.fail(self.current, "'}' without a group to close")
            self.statement(root)
        return root


class Table:
    """A lookup table: axes in the order written (index_1 first) and values as nested lists"""

    def __init__(self, group, axes, values):
        self.group, self.axes, self.values = group, axes, values

    @property
    def kind(self):
        return self.group.kind

    def entry(self, positions):
        value = self.values
        for position in positions:
            value = value[position]
        return value

    def flat(self):
        def walk(value):
            if isinstance(value, list):
                for item in value:
                    yield from walk(item)
            else:
                yield value
        return list(walk(self.values))

    def pick(self, rule):
        """Return {variable: index value} and the entry at the point that rule chooses on each axis.

        rule takes the index values sorted ascending and returns a position among them, so the
        choice is by value and does not depend on the order the index was written in.
        """
        positions, point = [], {}
        for variable, values in self.axes:
            ordered = sorted(values)
            chosen = ordered[rule(len(ordered))]
            positions.append(values.index(chosen))
            point[variable] = chosen
        return point, self.entry(positions)


def first(count):
    return 0


def middle(count):
    return (count - 1) // 2


def last(count):
    return count - 1


def unit(text, base, file, line, name):
    """Return a unit string such as 1ns or 10ps as a Decimal of the base unit"""
    text = text.strip().replace(" ", "")
    lowered = text.lower()
    if not lowered.endswith(base.lower()):
        raise LibertyError(f"{file}:{line}: {name} is not in {base}: {text!r}")
    head = lowered[: -len(base)]
    digits = head.rstrip("fpnumk")
    prefix = head[len(digits):]
    if prefix not in PREFIXES or not digits:
        raise LibertyError(f"{file}:{line}: {name} is not a unit: {text!r}")
    return number(digits, file, line, name) * PREFIXES[prefix]


class Library:
    def __init__(self, group):
        self.group = group
        self.file = group.file
        self.name = group.name
        self.templates = {template.name: template for template in group.groups
                          if template.kind.endswith("_template")}

        # Read every table once, so that a garbled one fails even where no one asks for it
        pending = list(group.groups)
        while pending:
            child = pending.pop()
            if child.complex("values") and not child.kind.endswith("_template"):
                self.table(child)
            pending.extend(child.groups)

    def cell(self, name):
        found = [cell for cell in self.group.children("cell") if name in cell.args]
        if not found:
            raise LibertyError(f"{self.file}: no cell {name} in library {self.name}")
        if len(found) > 1:
            raise LibertyError(f"{found[1].at()}: cell {name} is written twice")
        return Cell(self, found[0], name)

    def cells(self):
        return [name for cell in self.group.children("cell") for name in cell.args]

    def time_unit(self):
        attribute = self.group.attribute("time_unit")
        if attribute is None:
            raise LibertyError(f"{self.file}: library {self.name} has no time_unit")
        return unit(attribute.value, "s", self.file, attribute.line, "time_unit")

    def capacitance_unit(self):
        found = self.group.complex("capacitive_load_unit")
        if not found or len(found[-1].args) != 2:
            raise LibertyError(f"{self.file}: library {self.name} has no capacitive_load_unit (N, unit)")
        attribute = found[-1]
        scale = number(attribute.args[0], self.file, attribute.line, "capacitive_load_unit")
        return scale * unit("1" + attribute.args[1], "f", self.file, attribute.line, "capacitive_load_unit")

    def voltage_unit(self):
        attribute = self.group.attribute("voltage_unit")
        if attribute is None:
            raise LibertyError(f"{self.file}: library {self.name} has no voltage_unit")
        return unit(attribute.value, "v", self.file, attribute.line, "voltage_unit")

    def leakage_unit(self):
        attribute = self.group.attribute("leakage_power_unit")
        if attribute is None:
            raise LibertyError(f"{self.file}: library {self.name} has no leakage_power_unit")
        return unit(attribute.value, "w", self.file, attribute.line, "leakage_power_unit")

    def energy_unit(self):
        # Internal power tables hold energy in capacitance times voltage squared
        return self.capacitance_unit() * self.voltage_unit() ** 2

    def table(self, group):
        file = group.file
        template_name = group.name
        if template_name in ("", "scalar"):
            template = None
        elif template_name in self.templates:
            template = self.templates[template_name]
        else:
            raise LibertyError(f"{group.at()}: {group.kind} uses template {template_name}, which the library lacks")

        # Axes from the template, index values from the table where it gives them
        axes = []
        for axis in (1, 2, 3):
            variable = template.simple(f"variable_{axis}") if template else None
            given = group.complex(f"index_{axis}") or (template.complex(f"index_{axis}") if template else [])
            source = given[-1] if given else None
            if variable is None and source is None:
                break
            if variable is None:
                raise LibertyError(f"{group.at(source.line)}: index_{axis} of {group.kind} has no variable_{axis} "
                                   f"in template {template_name}")
            if source is None:
                raise LibertyError(f"{group.at()}: {group.kind} has no index_{axis}")
            values = numbers(source, file, f"index_{axis} of {group.kind}")
            if len(values) > 1:
                steps = [later - earlier for earlier, later in zip(values, values[1:])]
                if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
                    raise LibertyError(f"{file}:{source.line}: index_{axis} of {group.kind} is not in order")
            axes.append((variable, values))

        found = group.complex("values")
        if not found:
            raise LibertyError(f"{group.at()}: {group.kind} has no values")
        attribute = found[-1]
        rows = [numbers(Attribute("values", line, args=[text]), file, f"values of {group.kind}")
                for text, line in zip(attribute.args, attribute.lines)]
        shape = [len(values) for _, values in axes]
        if not shape:
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{file}:{attribute.line}: scalar {group.kind} must hold exactly one value")
            values = rows[0][0]
        elif len(shape) == 1:
            flat = [value for row in rows for value in row]
            if len(flat) != shape[0]:
                raise LibertyError(f"{file}:{attribute.line}: {group.kind} holds {len(flat)} values "
                                   f"for an index of {shape[0]}")
            values = flat
        else:
            # One quoted row for each point of the leading axes, the last axis along the row
            size = " x ".join(str(count) for count in shape)
            leading = 1
            for count in shape[:-1]:
                leading *= count
            if len(rows) != leading:
                raise LibertyError(f"{file}:{attribute.line}: {group.kind} holds {len(rows)} rows "
                                   f"for a {size} index")
            for row, line in zip(rows, attribute.lines):
                if len(row) != shape[-1]:
                    raise LibertyError(f"{file}:{line}: a row of {group.kind} holds {len(row)} values "
                                       f"for a {size} index")
            values = rows
            for count in reversed(shape[:-2]):
                values = [values[start:start + len(values) // count]
                          for start in range(0, len(values), len(values) // count)]
        return Table(group, axes, values)


def numbers(attribute, file, name):
    values = []
    for text, line in zip(attribute.args, attribute.lines):
        parts = [part.strip() for part in text.split(",")]
        if any(not part for part in parts):
            raise LibertyError(f"{file}:{line}: {name} has an empty entry: {text!r}")
        values += [number(part, file, line, name) for part in parts]
    if not values:
        raise LibertyError(f"{file}:{attribute.line}: {name} is empty")
    return values


class Cell:
    def __init__(self, library, group, name):
        self.library, self.group, self.name = library, group, name
        self.file = group.file

    def pins(self):
        """Signal pins in the order written, as (name, group); a group may name several pins"""
        found = []
        for group in self.group.children("pin"):
            for name in group.args:
                found.append((name, group))
        return found

    def pin(self, name):
        for pin, group in self.pins():
            if pin == name:
                return Pin(self, group, name)
        raise LibertyError(f"{self.file}: cell {self.name} has no pin {name}")

    def pg_pins(self):
        return [(group.name, group) for group in self.group.children("pg_pin")]

    def is_sequential(self):
        return any(self.group.children(kind) for kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank"))


class Pin:
    def __init__(self, cell, group, name):
        self.cell, self.group, self.name = cell, group, name
        self.library = cell.library

    def timings(self, related=None):
        found = []
        for group in self.group.children("timing"):
            pins = group.require("related_pin").split()
            if related is None or related in pins:
                found.append(Arc(self, group, pins))
        if related is not None and not found:
            raise LibertyError(f"{self.group.at()}: pin {self.name} of cell {self.cell.name} "
                               f"has no timing group related to {related}")
        return found

    def internal_powers(self):
        return [Arc(self, group, (group.simple("related_pin") or "").split())
                for group in self.group.children("internal_power")]


class Arc:
    def __init__(self, pin, group, related):
        self.pin, self.group, self.related = pin, group, related
        self.type = group.simple("timing_type", "combinational")
        self.sense = group.simple("timing_sense")
        self.when = group.simple("when")

    def has(self, kind):
        return bool(self.group.children(kind))

    def table(self, kind):
        found = self.group.children(kind)
        if not found:
            raise LibertyError(f"{self.group.at()}: {self.group.kind} of pin {self.pin.name} of cell "
                               f"{self.pin.cell.name} related to {' '.join(self.related)} has no {kind} table")
        if len(found) > 1:
            raise LibertyError(f"{found[1].at()}: {kind} is written twice in one {self.group.kind} group")
        return self.pin.library.table(found[0])


def parse(text, file):
    root = Parser(text, file).top()
    libraries = root.children("library")
    if len(libraries) != 1 or root.groups != libraries or root.attributes:
        raise LibertyError(f"{file}: expected exactly one library group and nothing else at the top")
    return Library(libraries[0])


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error.reason})") from None
    return parse(text, str(path))
