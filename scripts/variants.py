#!/usr/bin/env python3
"""CPAL_BUF width variants"""
import argparse
import re
import sys
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "cells" / "CPAL_BUF" / "CPAL_BUF.cell"
SCHEMATIC = ROOT / "cells" / "CPAL_BUF" / "CPAL_BUF.spice"
PARAMETER = "n5_w"
DEVICES = ("N5", "N6")
# Both limits, and each side of the fall-back to one row (1.10) and of the two-finger split (2.33)
WIDTHS = ("0.30", "0.50", "1.10", "1.105", "2.33", "2.335", "4.0")


def fail(message):
    raise SystemExit(f"variants: {message}")


def width_text(value):
    """Give a width at least two decimals, so that 4.0 reads 4.00 and 1.105 stays 1.105."""
    return f"{value:.2f}" if value == value.quantize(Decimal("0.01")) else str(value.normalize())


def variant_name(cell, value):
    return f"{cell}_W{width_text(value).replace('.', 'P')}"


def read_source(path):
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read cell source {path} ({getattr(error, 'strerror', None) or error})")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    try:
        cell = data["cell"]["name"]
        limits = data["parameters"][PARAMETER]
        low, high = Decimal(str(limits["min"])), Decimal(str(limits["max"]))
    except (KeyError, TypeError, InvalidOperation):
        fail(f"{path}: no [cell] name or no {PARAMETER} with min and max in [parameters]")
    return text, cell, low, high


def read_schematic(path, cell):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read schematic {path} ({getattr(error, 'strerror', None) or error})")

    # Find the subckt and the lines of the devices to widen
    found = {"subckt": [], "ends": []}
    found.update({device: [] for device in DEVICES})
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends") and words[1:2] == [cell]:
            found[keyword[1:]].append(number)
        for device in DEVICES:
            if re.fullmatch(rf"x?{device}", words[0], re.IGNORECASE):
                found[device].append(number)
    for item, numbers in found.items():
        if len(numbers) != 1:
            what = f".{item} {cell}" if item in ("subckt", "ends") else f"device {item}"
            fail(f"{path}: {len(numbers)} lines for {what}, where exactly one is needed")
    return lines, found


def rename_cell(text, cell, name, path):
    """Change the name line of the [cell] table, which comes before any pin or device."""
    pattern = re.compile(r'(^\[cell\]\s*\n(?:(?!\[).*\n)*?name\s*=\s*)"' + re.escape(cell) + '"', re.MULTILINE)
    renamed, count = pattern.subn(rf'\g<1>"{name}"', text, count=1)
    if count != 1:
        fail(f"{path}: no name line under [cell]")
    return renamed


def variant_schematic(lines, found, cell, name, value):
    lines = list(lines)
    if lines and lines[0].startswith("*"):
        lines[0] = re.sub(rf"(?<!\w){re.escape(cell)}(?!\w)", name, lines[0])
    lines[found["subckt"][0]] = re.sub(rf"(?<=\s){re.escape(cell)}(?=\s|$)", name, lines[found["subckt"][0]], count=1)
    lines[found["ends"][0]] = f".ends {name}"
    for device in DEVICES:
        number = found[device][0]
        widened, count = re.subn(r"(?<=\s)w=\S+", f"w={width_text(value)}u", lines[number], flags=re.IGNORECASE)
        if count != 1:
            fail(f"device {device} has {count} w= values, not one")
        lines[number] = widened
    return "\n".join(lines) + "\n"


def parse_width(text):
    try:
        value = Decimal(text)
    except InvalidOperation:
        fail(f"{PARAMETER} = {text!r} is not a number")
    if not value.is_finite():
        fail(f"{PARAMETER} = {text!r} is not a number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write CPAL_BUF sources and schematics at several n5_w.")
    parser.add_argument("--source", type=Path, default=SOURCE)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "variants")
    parser.add_argument("widths", nargs="*", default=WIDTHS)
    args = parser.parse_args(argv)

    # Check every input before writing anything
    text, cell, low, high = read_source(args.source)
    lines, found = read_schematic(args.schematic, cell)
    values = [parse_width(width) for width in args.widths]
    for value in values:
        if not low <= value <= high:
            fail(f"{PARAMETER} = {value} is outside {low} .. {high} of {args.source}")
    names = [variant_name(cell, value) for value in values]
    if len(set(names)) != len(names):
        fail(f"two widths give the same name: {' '.join(names)}")

    sources = [rename_cell(text, cell, name, args.source) for name in names]
    schematics = [variant_schematic(lines, found, cell, name, value) for name, value in zip(names, values)]

    # Write each variant and name it with its value for the generator
    args.out.mkdir(parents=True, exist_ok=True)
    for name, value, source, schematic in zip(names, values, sources, schematics):
        (args.out / f"{name}.cell").write_text(source)
        (args.out / f"{name}.spice").write_text(schematic)
        print(f"{name} {value}")


if __name__ == "__main__":
    sys.exit(main())
