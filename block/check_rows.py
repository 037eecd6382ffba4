#!/usr/bin/env python3
"""Rows of a placed block"""
import re
import sys
import tomllib
from pathlib import Path

UNITS = re.compile(r"\bUNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;")
ROW = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;$")
COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)\b.*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")
MACRO_SIZE = re.compile(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", re.DOTALL | re.MULTILINE)
SIZE = re.compile(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;")


class CheckError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return path.read_text(errors="replace")


def macro_widths(lef_paths):
    """Width in um of every macro in the LEF files."""
    widths = {}
    for lef in lef_paths:
        for name, body in MACRO_SIZE.findall(read_text(lef)):
            size = SIZE.search(body)
            if not size:
                raise CheckError(f"{lef}: macro {name} has no SIZE")
            widths[name] = float(size.group(1))
    if not widths:
        raise CheckError("no macro in the LEF files")
    return widths


def read_def(def_path):
    """Database units, rows and placed components of a DEF file."""
    text = read_text(def_path)
    units = UNITS.search(text)
    if not units:
        raise CheckError(f"{def_path} has no UNITS DISTANCE MICRONS")

    rows = []
    for line in text.splitlines():
        if line.startswith("ROW "):
            match = ROW.match(line.strip())
            if not match:
                raise CheckError(f"{def_path}: unparsed row: {line.strip()[:60]!r}")
            name, _, x, y, orient, count, step = match.groups()
            rows.append({"name": name, "x": int(x), "y": int(y), "orient": orient,
                         "end": int(x) + int(count) * int(step)})
    if not rows:
        raise CheckError(f"{def_path} has no ROW")

    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.DOTALL | re.MULTILINE)
    if not section:
        raise CheckError(f"{def_path} has no COMPONENTS section")
    components = []
    for statement in section.group(2).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        match = COMPONENT.match(statement)
        if not match:
            raise CheckError(f"{def_path}: unparsed or unplaced component: {statement[:60]!r}")
        name, master, x, y, orient = match.groups()
        components.append({"name": name, "master": master, "x": int(x), "y": int(y)})
    if len(components) != int(section.group(1)):
        raise CheckError(f"{def_path}: {len(components)} components, the header says {section.group(1)}")
    return int(units.group(1)), rows, components


def check_rows(units, rows, components, widths, tap, spacing, tie_width):
    """Problems of each row and the largest distance from a point of a row to a tie."""
    found = []
    members = {row["name"]: [] for row in rows}
    by_origin = {(row["x"], row["y"]): row for row in rows}
    for component in components:
        if component["master"] not in widths:
            found.append(f"{component['name']}: no LEF size for {component['master']}")
            continue
        width = round(widths[component["master"]] * units)
        row = next((row for row in rows if row["y"] == component["y"]
                    and row["x"] <= component["x"] and component["x"] + width <= row["end"]), None)
        if row is None:
            found.append(f"{component['name']} ({component['master']}) is on no row")
            continue
        members[row["name"]].append((component["x"], component["x"] + width, component))
    if tap not in widths:
        found.append(f"no LEF size for the tap cell {tap}")
        return found, None

    # Rows share rails, so each is flipped against the one below
    ordered = sorted(rows, key=lambda row: row["y"])
    for below, above in zip(ordered, ordered[1:]):
        if above["orient"] == below["orient"]:
            found.append(f"{below['name']} and {above['name']} are both {above['orient']}")

    limit = round(spacing * units)
    half_tie = round(tie_width * units / 2)
    worst = 0
    for row in rows:
        cells = sorted(members[row["name"]], key=lambda item: item[0])
        if not cells:
            found.append(f"{row['name']} is empty")
            continue
        first, last = cells[0][2], cells[-1][2]
        if first["master"] != tap:
            found.append(f"{row['name']} starts with {first['master']}, not {tap}")
        if last["master"] != tap:
            found.append(f"{row['name']} ends with {last['master']}, not {tap}")

        # Walk the row for gaps and overlaps
        edge = row["x"]
        for left, right, component in cells:
            if left != edge:
                kind = "gap" if left > edge else "overlap"
                found.append(f"{row['name']}: {kind} of {abs(left - edge) / units:.2f} um before {component['name']}")
            edge = max(edge, right)
        if edge != row["end"]:
            found.append(f"{row['name']}: {(row['end'] - edge) / units:.2f} um left open at the end")

        # Measure the farthest point of the row from a tie
        ties = [((left + right) // 2 - half_tie, (left + right) // 2 + half_tie)
                for left, right, component in cells if component["master"] == tap]
        reach = max(ties[0][0] - row["x"], row["end"] - ties[-1][1])
        for (_, right), (left, _) in zip(ties, ties[1:]):
            reach = max(reach, (left - right + 1) // 2)
        print(f"check_rows: {row['name']} {row['orient']}: {len(cells)} cells, {len(ties)} TAPs, "
              f"farthest point {reach / units:.2f} um from a tie")
        if reach > limit:
            found.append(f"{row['name']}: a point lies {reach / units:.2f} um from a tie, over {spacing:.2f}")
        worst = max(worst, reach)
    return found, worst / units


def template_values(rules_path):
    with open(rules_path, "rb") as handle:
        template = tomllib.load(handle).get("template", {})
    try:
        return float(template["tap_spacing_max"]), float(template["tie_size"][0])
    except KeyError as error:
        raise CheckError(f"{rules_path}: template.{error.args[0]} is missing")


def tap_cell(config_path):
    with open(config_path, "rb") as handle:
        tap = tomllib.load(handle).get("library", {}).get("tap")
    if not isinstance(tap, str) or not tap:
        raise CheckError(f"{config_path} names no tap cell under [library]")
    return tap


def main(argv):
    if len(argv) < 5:
        print("usage: check_rows.py RULES.toml CONFIG.toml BLOCK.def CELL.lef ...")
        return 2
    rules_path, config_path, def_path, lef_paths = argv[1], argv[2], argv[3], argv[4:]
    try:
        for path in (rules_path, config_path):
            read_text(path)
        spacing, tie_width = template_values(rules_path)
        tap = tap_cell(config_path)
        widths = macro_widths(lef_paths)
        units, rows, components = read_def(def_path)
    except (CheckError, tomllib.TOMLDecodeError) as error:
        print(f"check_rows: FAIL: {error}")
        return 1

    found, worst = check_rows(units, rows, components, widths, tap, spacing, tie_width)
    for problem in found:
        print(f"check_rows: FAIL: {problem}")
    if found:
        return 1
    print(f"check_rows: pass, {len(rows)} rows from {tap} to {tap}, no point over {worst:.2f} um from a tie")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
