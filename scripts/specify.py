#!/usr/bin/env python3
"""Specify blocks from Liberty"""
import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

MARK = "// Written by scripts/specify.py from "
RULE = [
    "// Each delay is the cell_rise or cell_fall entry at the middle index point of each axis (the lower",
    "// of two middle points), the greatest where an arc has several timing groups, in the timescale unit",
]
UNITS = {"s": Decimal(1), "ms": Decimal("1e-3"), "us": Decimal("1e-6"), "ns": Decimal("1e-9"),
         "ps": Decimal("1e-12"), "fs": Decimal("1e-15")}
KEYWORDS = {"input", "output", "inout", "wire", "reg", "logic", "signed"}
AXIS_WORDS = {"input_net_transition": "input transition", "total_output_net_capacitance": "load"}


class ModelError(Exception):
    pass


def timescale(text, name):
    match = re.search(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)\b", text)
    if not match:
        raise ModelError(f"{name}: no `timescale, so the delays would have no unit")
    unit = Decimal(match.group(1)) * UNITS[match.group(2)]
    precision = Decimal(match.group(3)) * UNITS[match.group(4)]
    return unit, precision, f"{match.group(1)}{match.group(2)}"


def ports(text):
    # Take declarations in the body and in an ANSI header alike
    found = set()
    for names in re.findall(r"\b(?:input|output|inout)\b([^;)]*)", text):
        names = re.sub(r"\[[^\]]*\]", " ", names)
        found.update(word for word in re.split(r"[\s,]+", names) if word and word not in KEYWORDS)
    return found


def decimal_text(value):
    return format(value.normalize(), "f")


def point_text(library, point):
    # Name transitions in ns and loads in fF, transition first whatever the template's order
    parts = []
    for variable, value in sorted(point.items(), key=lambda item: "transition" not in item[0]):
        word = AXIS_WORDS.get(variable, variable)
        if "capacitance" in variable:
            parts.append(f"{word} {decimal_text(value * library.capacitance_unit() / Decimal('1e-15'))} fF")
        elif "transition" in variable:
            parts.append(f"{word} {decimal_text(value * library.time_unit() / Decimal('1e-9'))} ns")
        else:
            parts.append(f"{word} {decimal_text(value)}")
    return ", ".join(parts)


def paths(cell):
    """Return (input, output, {edge: (entry, point)}) for every combinational arc, in Liberty order"""
    if cell.is_sequential():
        raise liberty.LibertyError(f"{cell.file}: cell {cell.name} is sequential, and specify.py writes "
                                   "combinational paths only")
    found = {}
    for output, _ in cell.pins():
        pin = cell.pin(output)
        for arc in pin.timings():
            if arc.type != "combinational":
                raise liberty.LibertyError(f"{arc.group.at()}: pin {output} of cell {cell.name} has a timing "
                                           f"group of type {arc.type}, which specify.py does not write")
            for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
                table = arc.table(kind)
                point, entry = table.pick(liberty.middle)
                for related in arc.related:
                    chosen = found.setdefault((related, output), {})
                    if edge not in chosen or entry > chosen[edge][0]:
                        chosen[edge] = (entry, point)
    return [(related, output, edges) for (related, output), edges in found.items()]


def block(cell, library_name, unit, precision, unit_text, model_ports, name):
    scale = cell.library.time_unit() / unit
    body = []
    for related, output, edges in paths(cell):
        for pin in (related, output):
            if pin not in model_ports:
                raise ModelError(f"{name}: no port {pin}, which the Liberty arc {related} to {output} needs")
        delays = {}
        for edge, (entry, _) in edges.items():
            delay = entry * scale
            if delay < precision / unit:
                raise ModelError(f"{name}: the {edge} delay of {related} to {output} is "
                                 f"{decimal_text(delay)} {unit_text}, under the timescale's precision")
            delays[edge] = decimal_text(delay)
        rise, fall = edges["rise"][1], edges["fall"][1]
        where = point_text(cell.library, rise)
        if fall != rise:
            where = f"rise at {where}, fall at {point_text(cell.library, fall)}"
        else:
            where = f"at {where}"
        body.append(f"    // {related} to {output} {where}")
        body.append(f"    ({related} => {output}) = ({delays['rise']}, {delays['fall']});")
    if not body:
        return []
    return ["", f"  {MARK}{library_name}; edit the Liberty, not these lines",
            *[f"  {line}" for line in RULE], "  specify", *body, "  endspecify"]


def rewrite(text, name, lines):
    """Return the model text with the written block replaced by lines, the rest untouched"""
    source = text.splitlines()
    marks = [number for number, line in enumerate(source) if line.strip().startswith(MARK)]
    if len(marks) > 1:
        raise ModelError(f"{name}:{marks[1] + 1}: a second block written by specify.py")
    if marks:
        start = marks[0]
        ends = [number for number in range(start, len(source)) if source[number].strip() == "endspecify"]
        if not ends:
            raise ModelError(f"{name}:{start + 1}: the written block has no endspecify")
        end = ends[0]
        if start > 0 and not source[start - 1].strip():
            start -= 1
        del source[start:end + 1]
    for number, line in enumerate(source):
        if re.match(r"\s*specify\b", line):
            raise ModelError(f"{name}:{number + 1}: a specify block outside the lines that specify.py writes")
    modules = [number for number, line in enumerate(source) if re.match(r"\s*endmodule\b", line)]
    if len(modules) != 1:
        raise ModelError(f"{name}: expected exactly one module, found {len(modules)} endmodule lines")
    source[modules[0]:modules[0]] = lines
    return "\n".join(source) + "\n"


def model(path, library, library_name):
    path = Path(path)
    name = path.name
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ModelError(f"{path}: no such model") from None
    match = re.search(r"^\s*module\s+(\w+)", text, re.MULTILINE)
    if not match:
        raise ModelError(f"{name}: no module")
    if match.group(1) != path.stem:
        raise ModelError(f"{name}: module {match.group(1)} in a file named for {path.stem}")
    cell = library.cell(match.group(1))
    unit, precision, unit_text = timescale(text, name)
    lines = block(cell, library_name, unit, precision, unit_text, ports(text), name)
    return cell.name, rewrite(text, name, lines), sum(1 for line in lines if "=>" in line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write specify delays from Liberty into Verilog models")
    parser.add_argument("--liberty", required=True, help="Liberty of the typical corner")
    parser.add_argument("--out", required=True, help="folder for the models with their specify blocks")
    parser.add_argument("models", nargs="+", help="hand-written models, one module each")
    args = parser.parse_args(argv)

    # Read everything before writing anything
    try:
        library = liberty.read(args.liberty)
        library_name = Path(args.liberty).name
        results = [model(path, library, library_name) for path in args.models]
    except (liberty.LibertyError, ModelError) as error:
        print(f"specify: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for (cell, text, count), path in zip(results, args.models):
        (out / Path(path).name).write_text(text)
        print(f"specify: {cell}, {count} path{'s' if count != 1 else ''} from {library_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
