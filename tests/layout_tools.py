# Layout and rules helpers for the Oxtrel tests

import re
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sg13g2_hv.toml"
CASES = ROOT / "tests" / "cases"

# Keep the kit's layer table apart from the rules file, so that a wrong number there fails here
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1_pin": (8, 2),
    "Metal1_text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}


def cell_source(name):
    return ROOT / "cells" / name / f"{name}.cell"


def read_layout(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def layer_index(layout, layer):
    """Return the layout's index of a named layer, or None where it has none."""
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[layer]))
    return None if index is None or index < 0 else index


def layer_region(layout, layer):
    """Return every shape of a layer in the top cell, flattened and in dbu."""
    index = layer_index(layout, layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


def labels(layout, layer="Metal1_text"):
    """Return (text, point) for every label of a layer in the top cell."""
    index = layer_index(layout, layer)
    if index is None:
        return []
    found = []
    shapes = layout.top_cell().begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, kdb.Point(text.x, text.y)))
        shapes.next()
    return found


def rules_copy(directory, section, key, value=None, remove=False, line=None):
    """Copy the rules file with one key of one section changed, dropped or replaced by a raw line.

    Returns the new path and the 1-based number of the line touched.
    """
    lines = RULES.read_text().splitlines()
    current = None
    pattern = re.compile(r'^\s*"?' + re.escape(key) + r'"?\s*=')
    for number, text in enumerate(lines):
        header = re.match(r"^\s*\[([^\]]+)\]\s*(#.*)?$", text)
        if header:
            current = header.group(1).strip()
            continue
        if current != section or not pattern.match(text):
            continue
        if remove:
            del lines[number]
        elif line is not None:
            lines[number] = line
        elif text.split("=", 1)[1].strip().startswith("{"):
            lines[number] = re.sub(r"value\s*=\s*[-0-9.eE+]+", f"value = {value}", text)
        else:
            comment = text[text.index("#"):] if "#" in text else ""
            lines[number] = f"{text.split('=', 1)[0].rstrip()} = {value}" + (f"  {comment}" if comment else "")
        path = Path(directory) / "rules.toml"
        path.write_text("\n".join(lines) + "\n")
        return path, number + 1
    raise KeyError(f"[{section}] {key} not in {RULES}")
