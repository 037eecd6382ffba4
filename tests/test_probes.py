# Probe cells for CPAL layout

import math
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb
import pytest

from layout_tools import CASES, LAYERS, ROOT, RULES, layer_region, read_layout, rules_copy

PROBES = CASES / "probes"
CHECKS = PROBES / "checks"
CONFIG = ROOT / "signoff" / "probes.toml"
# Copies of a probe under other device or net names, for the name-independence tests only
RENAMED = {"PROBE_AOI21_RENAMED": "PROBE_AOI21", "PROBE_CPAL_XOR2_RENAMED": "PROBE_CPAL_XOR2",
           "PROBE_CPAL_AO21_RENAMED": "PROBE_CPAL_AO21", "PROBE_CPAL_BUF_W1_RENAMED": "PROBE_CPAL_BUF_W1"}
LENGTH_RULES = ("M1.a", "M1.b", "M2.a", "M2.b", "M2.c", "M2.c1", "V1.a", "V1.b", "V1.c", "V1.c1")
ALL_SOURCES = sorted(path.stem for path in PROBES.glob("*.cell"))
SIGNED = [name for name in ALL_SOURCES if name not in RENAMED]

# Widest allowed width in sites, as `make probes` measured them in the change that put narrow nMOS in two
# tiers of the nMOS band (the three buffers are in two tiers; AND2, XOR2 and AO21 stay in one row because no
# placement in two tiers routes). A probe that grows wider, or stops generating, fails.
WIDTH_RECORD = {
    "PROBE_AOI21": 7,
    "PROBE_CPAL_AND2": 25,
    "PROBE_CPAL_AO21": 35,
    "PROBE_CPAL_BUF_F16": 28,
    "PROBE_CPAL_BUF_W1": 12,
    "PROBE_CPAL_BUF_W4": 20,
    "PROBE_CPAL_XOR2": 23,
}


class CheckError(Exception):
    """An input that a probe check cannot judge."""


# Rules file

@dataclass(frozen=True)
class Template:
    dbu_per_um: int
    grid: int
    height: int
    site_width: int
    metal2_pitch: int
    metal2_offset: int
    access_y: tuple
    phase_tracks: tuple
    phi_pin_width: int
    phi_pin_y: tuple
    rules: dict

    def rule(self, name):
        return self.rules[name]


def read_template(path):
    """Read the row template and the length rules of a rules file in database units."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None

    def dbu(value, key):
        scaled = Decimal(str(value)) * Decimal(data["units"]["dbu_per_um"])
        if scaled != scaled.to_integral_value():
            raise CheckError(f"{path}: {key} = {value} is not a whole number of database units")
        return int(scaled)

    def dbu_list(key):
        return tuple(dbu(value, key) for value in template[key])

    try:
        template = data["template"]
        rules = {name: dbu(data["rules"][name]["value"], name) for name in LENGTH_RULES}
        return Template(
            dbu_per_um=int(data["units"]["dbu_per_um"]),
            grid=dbu(data["units"]["grid"], "grid"),
            height=dbu(template["height"], "height"),
            site_width=dbu(template["site_width"], "site_width"),
            metal2_pitch=dbu(template["metal2_pitch"], "metal2_pitch"),
            metal2_offset=dbu(template["metal2_offset"], "metal2_offset"),
            access_y=dbu_list("access_y"),
            phase_tracks=dbu_list("phase_tracks"),
            phi_pin_width=dbu(template["phi_pin_width"], "phi_pin_width"),
            phi_pin_y=dbu_list("phi_pin_y"),
            rules=rules,
        )
    except KeyError as error:
        raise CheckError(f"{path}: no key {error}") from None
    except (TypeError, InvalidOperation) as error:
        raise CheckError(f"{path}: a template or rule value is not a number ({error})") from None


# LEF reader

@dataclass
class LefPin:
    name: str
    direction: str = None
    use: str = "signal"
    ports: list = field(default_factory=list)   # (layer, Box), or (None, statement) for anything else


@dataclass
class LefMacro:
    name: str
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)

    def port_boxes(self, pin, layer="Metal1"):
        return [box for name, box in self.pins[pin].ports if name == layer]

    def obs_region(self, layer):
        return kdb.Region([box for name, box in self.obs if name == layer])


class LefTokens:
    def __init__(self, path, text):
        self.path = path
        self.words = [(number, word) for number, line in enumerate(text.splitlines(), 1)
                      for word in line.split("#", 1)[0].replace(";", " ; ").split()]
        self.position = 0
        self.line = 0

    def at_end(self):
        return self.position >= len(self.words)

    def next(self, inside):
        if self.at_end():
            raise CheckError(f"{self.path}: ends inside {inside}")
        self.line, word = self.words[self.position]
        self.position += 1
        return word

    def statement(self, first, inside):
        words = [first]
        while (word := self.next(inside)) != ";":
            words.append(word)
        return words

    def fail(self, message):
        raise CheckError(f"{self.path}:{self.line}: {message}")

    def dbu(self, text, dbu_per_um):
        try:
            scaled = Decimal(text) * dbu_per_um
        except InvalidOperation:
            self.fail(f"not a number: {text!r}")
        if not scaled.is_finite() or scaled != scaled.to_integral_value():
            self.fail(f"{text} is not a whole number of database units")
        return int(scaled)


def read_geometry(tokens, inside, dbu_per_um):
    items, layer = [], None
    while True:
        word = tokens.next(inside)
        if word == "END":
            return items
        words = tokens.statement(word, inside)
        if word == "LAYER":
            if len(words) < 2:
                tokens.fail("LAYER has no name")
            layer = words[1]
        elif word == "RECT":
            numbers = words[3:] if words[1:2] == ["MASK"] else words[1:]
            if len(numbers) != 4:
                tokens.fail(f"RECT needs four numbers, not {' '.join(words[1:])!r}")
            if layer is None:
                tokens.fail("RECT before any LAYER")
            x1, y1, x2, y2 = (tokens.dbu(text, dbu_per_um) for text in numbers)
            items.append((layer, kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        else:
            items.append((None, " ".join(words)))


def read_pin(tokens, pin, dbu_per_um):
    inside = f"PIN {pin.name}"
    while True:
        word = tokens.next(inside)
        if word == "END":
            if tokens.next(inside) != pin.name:
                tokens.fail(f"END does not close PIN {pin.name}")
            return
        if word == "PORT":
            pin.ports += read_geometry(tokens, f"a PORT of {pin.name}", dbu_per_um)
            continue
        words = tokens.statement(word, inside)
        if word in ("DIRECTION", "USE"):
            if len(words) != 2:
                tokens.fail(f"{word} needs one value")
            setattr(pin, word.lower(), words[1].lower())


def read_lef(path, macro, dbu_per_um):
    """Return one MACRO of a LEF file with its pins, ports and OBS in database units."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    tokens = LefTokens(path, text)
    dbu_per_um = Decimal(dbu_per_um)

    # Find the macro
    while True:
        if tokens.at_end():
            raise CheckError(f"{path}: no MACRO {macro}")
        if tokens.next("MACRO") == "MACRO" and tokens.next("MACRO") == macro:
            break
    found = LefMacro(macro)

    # Read its statements and blocks
    inside = f"MACRO {macro}"
    while True:
        word = tokens.next(inside)
        if word == "END":
            if tokens.next(inside) != macro:
                tokens.fail(f"END does not close MACRO {macro}")
            break
        if word == "PIN":
            pin = LefPin(tokens.next(inside))
            if pin.name in found.pins:
                tokens.fail(f"PIN {pin.name} appears twice")
            found.pins[pin.name] = pin
            read_pin(tokens, pin, dbu_per_um)
        elif word == "OBS":
            found.obs += read_geometry(tokens, "OBS", dbu_per_um)
        else:
            words = tokens.statement(word, inside)
            if word == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    tokens.fail(f"SIZE is not 'SIZE W BY H': {' '.join(words)!r}")
                found.size = (tokens.dbu(words[1], dbu_per_um), tokens.dbu(words[3], dbu_per_um))

    if found.size is None:
        raise CheckError(f"{path}: MACRO {macro} has no SIZE")
    return found


# Layout of one cell

@dataclass
class ProbeCell:
    name: str
    width: int
    macro: LefMacro
    metal1: kdb.Region
    metal2: kdb.Region
    via1: kdb.Region
    layout: kdb.Layout


@dataclass
class NetMetal:
    metal1: kdb.Region
    via1: kdb.Region
    metal2: kdb.Region


def load_cell(gds, lef, name, template):
    """Read a cell's GDS and LEF and check that they describe the same cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such GDS file")
    try:
        layout = read_layout(gds)
    except RuntimeError as error:
        raise CheckError(f"{gds}: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise CheckError(f"{gds}: top cells are {tops}, not [{name!r}]")
    if abs(layout.dbu * template.dbu_per_um - 1) > 1e-9:
        raise CheckError(f"{gds}: database unit {layout.dbu} um differs from the rules file")

    boundary = layer_region(layout, "prBoundary")
    if boundary.is_empty():
        raise CheckError(f"{gds}: {name} has no prBoundary")
    width = boundary.bbox().width()

    macro = read_lef(lef, name, template.dbu_per_um)
    if macro.size[0] != width:
        raise CheckError(f"{lef}: SIZE width {macro.size[0]} differs from the GDS boundary width {width}")

    # Keep the layout with its regions, which refer to its shapes
    cell = ProbeCell(name, width, macro, layer_region(layout, "Metal1").merged(),
                     layer_region(layout, "Metal2").merged(), layer_region(layout, "Via1"), layout)

    # Check every LEF port against the drawn metal
    drawn = {"Metal1": cell.metal1, "Metal2": cell.metal2}
    for pin in macro.pins.values():
        for layer, box in pin.ports:
            if layer in drawn and not (kdb.Region(box) - drawn[layer]).is_empty():
                raise CheckError(f"{lef}: {layer} port {box} of {pin.name} is not drawn in {gds}")
    return cell


def net_metal(cell, seed):
    """Metal1, Via1 and Metal2 joined through Via1 to the Metal1 under a seed region."""
    metal1 = cell.metal1.overlapping(seed)
    while True:
        via1 = cell.via1.overlapping(metal1)
        metal2 = cell.metal2.overlapping(via1)
        via1 = (via1 + cell.via1.overlapping(metal2)).merged()
        grown = (metal1 + cell.metal1.overlapping(via1)).merged()
        if grown.area() == metal1.area():
            return NetMetal(metal1, via1, metal2)
        metal1 = grown


# Distances in database units

def point_box_distance(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def point_edge_distance(x, y, edge):
    ax, ay, bx, by = edge.x1, edge.y1, edge.x2, edge.y2
    length = (bx - ax) ** 2 + (by - ay) ** 2
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - ax) * (bx - ax) + (y - ay) * (by - ay)) / length))
    return math.hypot(ax + t * (bx - ax) - x, ay + t * (by - ay) - y)


def nearest(region, box):
    """Least Euclidean distance from a box to any polygon of a region, 0 where they overlap."""
    if not (region & kdb.Region(box)).is_empty():
        return 0.0
    corners = [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]
    best = math.inf
    for polygon in region.each():
        for edge in polygon.each_edge():
            # Two disjoint convex shapes come nearest at a corner of one of them
            best = min(best, point_box_distance(edge.x1, edge.y1, box),
                       *(point_edge_distance(x, y, edge) for x, y in corners))
    return best


# Access points and landing pads

def via_box(point, template):
    half = template.rule("V1.a") // 2
    return kdb.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half)


def metal1_pad(point, template):
    return via_box(point, template).enlarged(template.rule("V1.c1"), template.rule("V1.c"))


def metal2_pad(point, template):
    return via_box(point, template).enlarged(template.rule("M2.c"), template.rule("M2.c1"))


def routed_pins(cell):
    return [name for name, pin in cell.macro.pins.items() if pin.use in ("signal", "clock")]


def access_points(cell, pin, template):
    """Points where the block router may land a Via1 on a pin's Metal1."""
    boxes = cell.macro.port_boxes(pin)
    points = set()
    if cell.macro.pins[pin].use == "clock":
        # Land a clock strap's Via1 where a phase stripe crosses it, centred on the grid
        cut = template.rule("V1.a")
        for box in boxes:
            x = box.left + (box.width() - cut) // 2 // template.grid * template.grid + cut // 2
            points.update((x, y) for y in template.phase_tracks if box.contains(kdb.Point(x, y)))
    else:
        tracks = range(template.metal2_offset, cell.width, template.metal2_pitch)
        points.update((x, y) for x in tracks for y in template.access_y
                      for box in boxes if box.contains(kdb.Point(x, y)))
    return sorted(points)


def pin_net(cell, pin):
    return net_metal(cell, kdb.Region(cell.macro.port_boxes(pin)))


def foreign_metal2(cell, template):
    """Return (pin, point, distance) where another net's Metal2 comes within M2.b of a landing pad."""
    found = []
    for pin in routed_pins(cell):
        foreign = cell.metal2 - pin_net(cell, pin).metal2
        for point in access_points(cell, pin, template):
            distance = nearest(foreign, metal2_pad(point, template))
            if distance < template.rule("M2.b"):
                found.append((pin, point, distance))
    return found


def landable_points(cell, pin, template):
    """Access points where a Via1 with both pads keeps its spacings to the cell's other shapes."""
    own = pin_net(cell, pin)
    other_metal1 = cell.metal1 - own.metal1
    other_metal2 = cell.metal2 - own.metal2
    landable = []
    for point in access_points(cell, pin, template):
        cut = via_box(point, template)
        other_via1 = kdb.Region([polygon for polygon in cell.via1.each() if polygon.bbox() != cut])
        if (nearest(other_metal1, metal1_pad(point, template)) >= template.rule("M1.b")
                and nearest(other_metal2, metal2_pad(point, template)) >= template.rule("M2.b")
                and nearest(other_via1, cut) >= template.rule("V1.b")):
            landable.append(point)
    return landable


def landing_shortfalls(cell, template):
    """Return (pin, landable, needed) for every routed pin with too few landable points."""
    short = []
    for pin in routed_pins(cell):
        landable = landable_points(cell, pin, template)

        # A clock pin needs a Via1 on every phase track, because any phase may drive its row
        needed = len(template.phase_tracks) if cell.macro.pins[pin].use == "clock" else 2
        print(f"{cell.name}: {pin} has {len(access_points(cell, pin, template))} access points, "
              f"{len(landable)} landable, {needed} needed")
        if len(landable) < needed:
            short.append((pin, len(landable), needed))
    return short


def lef_landable_points(macro, pin, width, template):
    """Access points of a pin that a block router can land on, judged on the LEF alone.

    Every OBS shape and every other pin's port is foreign metal, the pin's own metal outside its PORT too.
    """
    foreign = {"Metal1": kdb.Region(), "Metal2": kdb.Region()}
    for layer, box in macro.obs:
        if layer in foreign:
            foreign[layer].insert(box)
    for name, entry in macro.pins.items():
        if name != pin:
            for layer, box in entry.ports:
                if layer in foreign:
                    foreign[layer].insert(box)
    boxes = macro.port_boxes(pin)
    if macro.pins[pin].use == "clock":
        cut = template.rule("V1.a")
        points = set()
        for box in boxes:
            x = box.left + (box.width() - cut) // 2 // template.grid * template.grid + cut // 2
            points.update((x, y) for y in template.phase_tracks if box.contains(kdb.Point(x, y)))
    else:
        tracks = range(template.metal2_offset, width, template.metal2_pitch)
        points = {(x, y) for x in tracks for y in template.access_y
                  for box in boxes if box.contains(kdb.Point(x, y))}
    return sorted(point for point in points
                  if nearest(foreign["Metal1"], metal1_pad(point, template)) >= template.rule("M1.b")
                  and nearest(foreign["Metal2"], metal2_pad(point, template)) >= template.rule("M2.b"))


# Clock strap

def clock_strap_faults(macro, pin, template):
    """Return what keeps a clock pin's LEF port from being one strap over the phase tracks."""
    if pin not in macro.pins:
        return [f"{macro.name} has no pin {pin}"]
    entry = macro.pins[pin]
    faults = []
    if entry.use != "clock":
        faults.append(f"{pin} has USE {entry.use.upper()}, not CLOCK")
    straps = [box for layer, box in entry.ports if layer == "Metal1"]
    others = [item for item in entry.ports if item[0] != "Metal1"]
    if len(straps) != 1 or others:
        faults.append(f"{pin} PORT holds {len(straps)} Metal1 RECT and {len(others)} other items")
    low, high = template.phi_pin_y
    for box in straps:
        if box.width() < template.phi_pin_width:
            faults.append(f"{pin} strap {box} is {box.width()} wide, under {template.phi_pin_width}")
        if box.bottom > low or box.top < high:
            faults.append(f"{pin} strap {box} does not cover y {low} to {high}")
    return faults


def clock_metal_outside_obs(cell, pin):
    """Return the clock net's Metal1 and Metal2 that lie neither in its PORT nor under OBS."""
    port = kdb.Region(cell.macro.port_boxes(pin))
    own = pin_net(cell, pin)
    rest = {
        "Metal1": own.metal1 - port - cell.macro.obs_region("Metal1"),
        "Metal2": own.metal2 - cell.macro.obs_region("Metal2"),
    }
    return {layer: region for layer, region in rest.items() if not region.is_empty()}


# Cell sources and schematics

def read_source(name):
    with open(PROBES / f"{name}.cell", "rb") as handle:
        source = tomllib.load(handle)
    parameters = {key: entry["value"] for key, entry in source.get("parameters", {}).items()}
    for device in source["device"]:
        for key in ("w", "l"):
            if isinstance(device[key], str):
                device[key] = parameters[device[key]]
    return source


def read_schematic(path):
    """Return the ports and devices of the one subcircuit of a hand-written SPICE file."""
    ports, devices = None, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            values = dict(word.split("=", 1) for word in words[6:])
            devices[words[0][1:]] = {
                "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4], "type": words[5],
                "w": float(values["w"].removesuffix("u")), "l": float(values["l"].removesuffix("u")),
                "m": int(values["m"]), "ng": int(values["ng"]),
            }
    return ports, devices


def is_cpal(name):
    return any(pin["use"] == "clock" for pin in read_source(name)["pin"])


CPAL = [name for name in SIGNED if is_cpal(name)]


def input_vectors(source, cpal):
    """Every assignment of the single-rail inputs, with the complement rails of a CPAL cell."""
    inputs = [pin["name"] for pin in source["pin"] if pin["direction"] == "input" and pin["use"] == "signal"
              and not (cpal and pin["name"].endswith("_N"))]
    for code in range(1 << len(inputs)):
        values = {name: (code >> index) & 1 for index, name in enumerate(inputs)}
        if cpal:
            values.update({f"{name}_N": 1 - value for name, value in list(values.items())})
        yield values


def logic_value(function, values):
    expression = function.split("=", 1)[1]
    if not re.fullmatch(r"[\w\s!&|^()]+", expression):
        raise ValueError(f"unexpected function {function!r}")

    # Python's ~, &, ^ and | bind in the same order as !, &, ^ and | of a cell source
    return eval(expression.replace("!", "~"), {"__builtins__": {}}, dict(values)) & 1


def switch_levels(source, values):
    """Level of each net joined to a known level through devices whose gates are known and on."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for device in source["device"]:
        gate = values.get(device["gate"])
        if gate is not None and gate == (1 if device["type"].endswith("nmos") else 0):
            parent[root(device["drain"])] = root(device["source"])

    levels = {}
    for net, value in values.items():
        levels.setdefault(root(net), set()).add(value)

    def level(net):
        found = levels.get(root(net), set())
        return next(iter(found)) if len(found) == 1 else ("fight" if found else "open")
    return level


# Generated probes

@dataclass
class Generated:
    name: str
    sites: int
    devices: int
    gds: Path
    cell: ProbeCell


SUMMARY = re.compile(r"^(\S+) devices=(\d+) width=([0-9.]+) height=([0-9.]+)")


@pytest.fixture(scope="module")
def template():
    return read_template(RULES)


@pytest.fixture(scope="module")
def generated():
    return {}


@pytest.fixture(scope="module")
def probe_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("probes")


@pytest.fixture
def probe(generate, generated, probe_folder, template):
    def build(name):
        if name not in generated:
            generated[name] = generate(PROBES / f"{name}.cell", out=probe_folder, check=False)
        gds, lef, result = generated[name]
        if result.returncode != 0:
            pytest.fail(f"{name} does not generate: {result.stderr.strip()}")
        lines = result.stdout.strip().splitlines()
        summary = SUMMARY.match(lines[-1]) if lines else None
        assert summary and summary.group(1) == name, f"{name}: no summary line in {result.stdout!r}"
        cell = load_cell(gds, lef, name, template)
        sites, rest = divmod(cell.width, template.site_width)
        assert rest == 0, f"{name} is {cell.width} nm wide, not a whole number of sites"
        assert Decimal(summary.group(3)) * template.dbu_per_um == cell.width, \
            f"{name}: the summary's width differs from the GDS"
        return Generated(name, sites, int(summary.group(2)), gds, cell)
    return build


# Sources, schematics and configuration

def test_probe_sources_are_complete():
    print(f"probe sources: {', '.join(ALL_SOURCES)}")
    assert set(WIDTH_RECORD) == set(SIGNED)
    assert set(RENAMED) <= set(ALL_SOURCES)
    for name in ALL_SOURCES:
        assert read_source(name)["cell"]["name"] == name
    for name in RENAMED:
        assert not (PROBES / f"{name}.spice").exists()


@pytest.mark.parametrize("name", SIGNED)
def test_schematic_matches_source(name):
    source = read_source(name)
    ports, devices = read_schematic(PROBES / f"{name}.spice")
    print(f"{name}: {len(devices)} schematic devices, ports {' '.join(ports)}")
    assert ports == [pin["name"] for pin in source["pin"]]
    assert sorted(devices) == sorted(device["name"] for device in source["device"])
    for device in source["device"]:
        drawn = devices[device["name"]]
        bulk = "VSS" if device["type"].endswith("nmos") else "VDD"
        assert {drawn["drain"], drawn["source"]} == {device["drain"], device["source"]}, device["name"]
        assert (drawn["gate"], drawn["bulk"], drawn["type"]) == (device["gate"], bulk, device["type"]), device["name"]
        assert (drawn["w"], drawn["l"], drawn["m"], drawn["ng"]) == (device["w"], device["l"], 1, 1), device["name"]


@pytest.mark.parametrize("name", ALL_SOURCES)
def test_probe_circuit_computes_its_function(name):
    source = read_source(name)
    function = source["cell"]["function"]
    cpal = is_cpal(name)
    vectors = list(input_vectors(source, cpal))
    for values in vectors:
        expected = logic_value(function, values)
        level = switch_levels(source, {"VDD": 1, "VSS": 0, **values})

        # Judge a CPAL cell at X and X_N, since PHI and the outputs are not driven here
        found = (level("X"), level("X_N")) if cpal else level("Y")
        wanted = (expected, 1 - expected) if cpal else expected
        assert found == wanted, f"{name} at {values}: {found}, not {wanted}"
    print(f"{name}: {function} on {len(vectors)} input vectors")


def test_signoff_config_lists_every_probe():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    cells = config["library"]["cells"]
    print(f"{CONFIG.name}: {', '.join(cells)}")
    assert sorted(cells) == sorted(SIGNED + ["TAP"])
    ports = {entry["name"]: entry["ports"].split() for entry in config["cell"]}
    for name in SIGNED:
        assert ports[name] == read_schematic(PROBES / f"{name}.spice")[0], name


# Generation and width

@pytest.mark.parametrize("name", SIGNED)
def test_probe_generates(name, probe):
    built = probe(name)
    devices = [device["name"] + (f"x{device['fingers']}" if device.get("fingers", 1) > 1 else "")
               for device in read_source(name)["device"]]
    print(f"{name}: {built.sites} sites, {built.devices} devices ({' '.join(devices)})")


@pytest.mark.parametrize("name", SIGNED)
def test_probe_width_within_record(name, probe):
    built = probe(name)
    print(f"{name}: {built.sites} sites, record {WIDTH_RECORD[name]}")
    assert WIDTH_RECORD[name] is not None, f"{name} has no recorded width; this run measured {built.sites} sites"
    assert built.sites <= WIDTH_RECORD[name], f"{name} grew from {WIDTH_RECORD[name]} to {built.sites} sites"


# Pins

@pytest.mark.parametrize("name", SIGNED)
def test_pin_directions_and_uses_follow_source(name, probe):
    built = probe(name)
    wanted = {pin["name"]: (pin["direction"], pin["use"]) for pin in read_source(name)["pin"]}
    found = {pin: (entry.direction, entry.use) for pin, entry in built.cell.macro.pins.items()}
    print(f"{name}: LEF pins {', '.join(found)}")
    assert found == wanted


@pytest.mark.parametrize("name", SIGNED)
def test_no_foreign_metal2_at_access_points(name, probe, template):
    built = probe(name)
    found = foreign_metal2(built.cell, template)
    print(f"{name}: {len(found)} access points with another net's Metal2 in reach")
    assert not found, f"{name}: Metal2 within M2.b of the landing pads at {found}"


@pytest.mark.parametrize("name", SIGNED)
def test_pins_keep_landable_points(name, probe, template):
    built = probe(name)
    short = landing_shortfalls(built.cell, template)
    assert not short, f"{name}: pins with too few landable points (pin, landable, needed): {short}"


@pytest.mark.parametrize("name", CPAL)
def test_clock_pin_is_one_strap(name, probe, template):
    built = probe(name)
    for pin in (pin["name"] for pin in read_source(name)["pin"] if pin["use"] == "clock"):
        faults = clock_strap_faults(built.cell.macro, pin, template)
        outside = clock_metal_outside_obs(built.cell, pin)
        print(f"{name}: {pin} port {built.cell.macro.pins[pin].ports}, {len(faults)} faults")
        assert not faults, f"{name}: {faults}"
        assert not outside, f"{name}: {pin} metal outside its PORT and OBS: {outside}"


def layer_contents(layout):
    """Shapes and labels of the top cell on each layer, keyed by (layer, datatype)."""
    contents = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
        texts = sorted((text.string, text.x, text.y)
                       for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each())
        if not shapes.is_empty() or texts:
            contents[(info.layer, info.datatype)] = (shapes, texts)
    return contents


@pytest.mark.parametrize("renamed", sorted(RENAMED))
def test_names_do_not_change_layout(renamed, probe):
    original = RENAMED[renamed]
    first, second = probe(original), probe(renamed)
    print(f"{original}: {first.sites} sites, {renamed}: {second.sites} sites")
    assert first.sites == second.sites

    # Compare every layer and every label
    layouts = [read_layout(first.gds), read_layout(second.gds)]
    before, after = (layer_contents(layout) for layout in layouts)
    assert sorted(before) == sorted(after)
    for key, (shapes, texts) in before.items():
        assert (shapes ^ after[key][0]).is_empty(), f"shapes on {key[0]}/{key[1]} differ"
        assert texts == after[key][1], f"labels on {key[0]}/{key[1]} differ"


# Checks on hand-placed cells

def um_text(value, template):
    return f"{Decimal(value) / template.dbu_per_um:.3f}"


def lef_text(name, width, pins, obs, template):
    """LEF of a hand-placed cell; pins maps a name to (use, Metal1 boxes, extra PORT lines)."""
    def rect(box):
        corners = (box.left, box.bottom, box.right, box.top)
        return "RECT " + " ".join(um_text(value, template) for value in corners) + " ;"

    lines = ["VERSION 5.8 ;", "", f"MACRO {name}", "  CLASS CORE ;",
             f"  SIZE {um_text(width, template)} BY {um_text(template.height, template)} ;", "  SITE HvCoreSite ;"]
    for pin, (use, boxes, extra) in pins.items():
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", f"    USE {use.upper()} ;", "    PORT",
                  "      LAYER Metal1 ;", *(f"        {rect(box)}" for box in boxes), *extra,
                  "    END", f"  END {pin}"]
    if obs:
        lines.append("  OBS")
        for layer, box in obs:
            lines += [f"    LAYER {layer} ;", f"      {rect(box)}"]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_case(folder, template, pins, metal1=(), metal2=(), via1=(), obs=(), name="CASE", sites=3):
    """Write the GDS and LEF of a hand-placed cell and return their paths."""
    width = sites * template.site_width
    pins = {pin: entry if len(entry) == 3 else (*entry, ()) for pin, entry in pins.items()}
    layout = kdb.Layout()
    layout.dbu = 1 / template.dbu_per_um
    top = layout.create_cell(name)
    drawn = {
        "prBoundary": [kdb.Box(0, 0, width, template.height)],
        "Metal1": [*metal1, *(box for _, boxes, _ in pins.values() for box in boxes)],
        "Metal2": list(metal2),
        "Via1": list(via1),
    }
    for layer, boxes in drawn.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(box)
    gds, lef = Path(folder) / f"{name}.gds", Path(folder) / f"{name}.lef"
    layout.write(str(gds))
    lef.write_text(lef_text(name, width, pins, obs, template))
    return gds, lef


def signal_pin(template, rows=1):
    """A Metal1 pin on the first Metal2 track over the lowest access rows."""
    x = template.metal2_offset
    half = template.rule("M1.a") // 2
    low, high = template.access_y[0], template.access_y[rows - 1]
    return kdb.Box(x - half, low - 2 * template.rule("M1.a"), x + half, high + 2 * template.rule("M1.a"))


def first_point(template):
    return (template.metal2_offset, template.access_y[0])


def load_case(tmp_path, template, **shapes):
    gds, lef = write_case(tmp_path, template, **shapes)
    return load_cell(gds, lef, "CASE", template)


def metal2_beside(pad, side, gap, grid):
    if side == "right":
        return kdb.Box(pad.right + gap, pad.bottom - 500, pad.right + gap + 300, pad.top + 500)
    if side == "above":
        return kdb.Box(pad.left - 500, pad.top + gap, pad.right + 500, pad.top + gap + 300)

    # Step diagonally by the least grid multiple that keeps the gap in Euclidean measure
    step = diagonal_step(gap, grid)
    return kdb.Box(pad.right + step, pad.top + step, pad.right + step + 300, pad.top + step + 300)


def diagonal_step(gap, grid):
    return math.ceil(gap / math.sqrt(2) / grid) * grid


@pytest.mark.parametrize("side", ["right", "above", "corner"])
def test_metal2_at_m2b_from_pad_passes(side, template, tmp_path):
    pad = metal2_pad(first_point(template), template)
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])},
                     metal2=[metal2_beside(pad, side, template.rule("M2.b"), template.grid)])
    assert access_points(cell, "A", template) == [first_point(template)]
    found = foreign_metal2(cell, template)
    print(f"Metal2 at M2.b from the pad ({side}): {found}")
    assert found == []


@pytest.mark.parametrize("side", ["right", "above"])
def test_metal2_one_grid_step_closer_fails(side, template, tmp_path):
    pad = metal2_pad(first_point(template), template)
    gap = template.rule("M2.b") - template.grid
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])},
                     metal2=[metal2_beside(pad, side, gap, template.grid)])
    found = foreign_metal2(cell, template)
    print(f"Metal2 at {gap} from the pad ({side}): {found}")
    assert found == [("A", first_point(template), gap)]


def test_metal2_corner_inside_m2b_fails(template, tmp_path):
    pad = metal2_pad(first_point(template), template)
    step = diagonal_step(template.rule("M2.b"), template.grid) - template.grid
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])},
                     metal2=[kdb.Box(pad.right + step, pad.top + step, pad.right + step + 300, pad.top + step + 300)])
    found = foreign_metal2(cell, template)
    print(f"Metal2 diagonal from the pad at {step} in x and y: {found}")
    assert len(found) == 1 and found[0][2] == pytest.approx(step * math.sqrt(2))


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_metal2_is_reported(order, template, tmp_path):
    pad = metal2_pad(first_point(template), template)
    near = metal2_beside(pad, "right", template.rule("M2.b") - 2 * template.grid, template.grid)
    far = metal2_beside(pad, "above", template.rule("M2.b") - template.grid, template.grid)
    shapes = [near, far] if order == "near first" else [far, near]
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])}, metal2=shapes)
    found = foreign_metal2(cell, template)
    print(f"two Metal2 shapes, {order}: {found}")
    assert found == [("A", first_point(template), template.rule("M2.b") - 2 * template.grid)]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_takes_least_distance(order):
    boxes = [kdb.Box(300, 0, 400, 100), kdb.Box(-350, 0, -250, 100)]
    region = kdb.Region(boxes if order == "near first" else boxes[::-1])
    distance = nearest(region, kdb.Box(0, 0, 100, 100))
    print(f"nearest, {order}: {distance}")
    assert distance == 200


def test_own_metal2_through_via1_passes(template, tmp_path):
    point = first_point(template)
    metal2 = metal2_pad(point, template).enlarged(0, 400)
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])},
                     metal2=[metal2], via1=[via_box(point, template)])
    print(f"own Metal2 over the access point: {foreign_metal2(cell, template)}")
    assert foreign_metal2(cell, template) == []


@pytest.mark.parametrize("joined", [True, False])
def test_metal2_joined_through_second_metal1(joined, template, tmp_path):
    # Metal2 over the access point reaches the pin only through a second Metal1 island
    point = first_point(template)
    pin = signal_pin(template, rows=2)
    island = kdb.Box(pin.right + 500, pin.bottom, pin.right + 800, pin.top)
    bridge_y = template.access_y[1]
    lower_y = point[1] - template.rule("V1.a")
    bridge = kdb.Box(pin.left, bridge_y - 150, island.right, bridge_y + 150)
    cover = kdb.Box(pin.left, lower_y - 150, island.right, point[1] + 150)
    vias = [via_box((island.center().x, bridge_y), template), via_box((island.center().x, lower_y), template)]
    if joined:
        vias.append(via_box((point[0], bridge_y), template))
    cell = load_case(tmp_path, template, pins={"A": ("signal", [pin])}, metal1=[island],
                     metal2=[bridge, cover], via1=vias)
    found = [entry for entry in foreign_metal2(cell, template) if entry[1] == point]
    print(f"Metal2 over {point} joined through an island, bridge via {joined}: {found}")
    assert (found == []) == joined


def test_metal2_without_via1_is_foreign(template, tmp_path):
    point = first_point(template)
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])},
                     metal2=[metal2_pad(point, template).enlarged(0, 400)])
    found = foreign_metal2(cell, template)
    print(f"Metal2 over the access point without a Via1: {found}")
    assert found == [("A", point, 0.0)]


def blocker(layer, point, template, gap):
    """A shape of another net at a given gap to the right of the matching pad of a landing point."""
    pad = {"Metal1": metal1_pad, "Metal2": metal2_pad, "Via1": via_box}[layer](point, template)
    size = template.rule("V1.a") if layer == "Via1" else 300
    return kdb.Box(pad.right + gap, point[1] - size // 2, pad.right + gap + size, point[1] + size // 2)


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Via1", "V1.b")])
@pytest.mark.parametrize("closer", [0, 1])
def test_landable_points_keep_spacing(layer, rule, closer, template, tmp_path):
    low, high = (template.metal2_offset, template.access_y[0]), (template.metal2_offset, template.access_y[1])
    gap = template.rule(rule) - closer * template.grid
    cell = load_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template, rows=2)])},
                     **{layer.lower(): [blocker(layer, high, template, gap)]})
    landable = landable_points(cell, "A", template)
    short = landing_shortfalls(cell, template)
    print(f"{layer} at {gap} from the upper pad: landable {landable}, short {short}")
    assert access_points(cell, "A", template) == [low, high]
    assert landable == ([low] if closer else [low, high])
    assert short == ([("A", 1, 2)] if closer else [])


# Clock strap on hand-placed cells

def strap_box(template):
    left = template.site_width + template.metal2_offset - template.phi_pin_width // 2
    return kdb.Box(left, template.phi_pin_y[0], left + template.phi_pin_width, template.phi_pin_y[1])


def clock_case(tmp_path, template, width=None, low=None, high=None, use="clock", extra=(),
               metal1=(), metal2=(), via1=(), obs=()):
    width = template.phi_pin_width if width is None else width
    low = template.phi_pin_y[0] if low is None else low
    high = template.phi_pin_y[1] if high is None else high
    strap = strap_box(template)
    strap = kdb.Box(strap.left, low, strap.left + width, high)
    cell = load_case(tmp_path, template, pins={"PHI": (use, [strap], list(extra))},
                     metal1=metal1, metal2=metal2, via1=via1, obs=obs)
    return cell, strap


@pytest.mark.parametrize("change, passes", [
    ({}, True),
    ({"width_steps": -1}, False),
    ({"width_steps": 2}, True),
    ({"high_steps": -1}, False),
    ({"low_steps": 1}, False),
    ({"high_steps": 1, "low_steps": -1}, True),
])
def test_clock_strap_size(change, passes, template, tmp_path):
    grid = template.grid
    cell, strap = clock_case(tmp_path, template,
                             width=template.phi_pin_width + change.get("width_steps", 0) * grid,
                             low=template.phi_pin_y[0] + change.get("low_steps", 0) * grid,
                             high=template.phi_pin_y[1] + change.get("high_steps", 0) * grid)
    faults = clock_strap_faults(cell.macro, "PHI", template)
    print(f"strap {strap}: {faults}")
    assert (faults == []) == passes


def test_clock_strap_lands_on_every_phase_track(template, tmp_path):
    cell, strap = clock_case(tmp_path, template)
    points = access_points(cell, "PHI", template)
    print(f"strap {strap}: landing points {points}")
    assert [y for _, y in points] == sorted(template.phase_tracks)
    assert landing_shortfalls(cell, template) == []


def test_clock_pin_with_signal_use_fails(template, tmp_path):
    cell, _ = clock_case(tmp_path, template, use="signal")
    faults = clock_strap_faults(cell.macro, "PHI", template)
    print(f"USE SIGNAL: {faults}")
    assert any("not CLOCK" in fault for fault in faults)


@pytest.mark.parametrize("extra", [
    ["        RECT 0.000 3.000 0.160 3.500 ;"],
    ["      LAYER Metal2 ;", "        RECT 0.000 3.000 0.200 3.500 ;"],
])
def test_clock_port_with_more_than_the_strap_fails(extra, template, tmp_path):
    cell, _ = clock_case(tmp_path, template, extra=extra, metal1=[kdb.Box(0, 3000, 160, 3500)],
                         metal2=[kdb.Box(0, 3000, 200, 3500)])
    faults = clock_strap_faults(cell.macro, "PHI", template)
    print(f"PORT with {extra}: {faults}")
    assert any("PORT holds" in fault for fault in faults)


@pytest.mark.parametrize("under_obs", [True, False])
def test_clock_metal_beside_strap_must_be_under_obs(under_obs, template, tmp_path):
    strap = strap_box(template)
    stub = kdb.Box(strap.right, strap.bottom, strap.right + 600, strap.bottom + template.rule("M1.a"))
    cell, _ = clock_case(tmp_path, template, metal1=[stub], obs=[("Metal1", stub)] if under_obs else [])
    outside = clock_metal_outside_obs(cell, "PHI")
    print(f"Metal1 stub on the strap, under OBS {under_obs}: {sorted(outside)}")
    assert (outside == {}) == under_obs


@pytest.mark.parametrize("under_obs", [True, False])
def test_clock_metal2_must_be_under_obs(under_obs, template, tmp_path):
    strap = strap_box(template)
    via = via_box((strap.center().x, strap.bottom + 2 * template.rule("V1.a")), template)
    wire = via.enlarged(template.rule("M2.c"), template.rule("M2.c1")).enlarged(0, template.rule("M2.a"))
    cell, _ = clock_case(tmp_path, template, metal2=[wire], via1=[via],
                         obs=[("Metal2", wire)] if under_obs else [])
    outside = clock_metal_outside_obs(cell, "PHI")
    print(f"Metal2 on the clock net, under OBS {under_obs}: {sorted(outside)}")
    assert sorted(outside) == ([] if under_obs else ["Metal2"])


# Inputs the checks refuse

def test_missing_gds_raises(template, tmp_path):
    _, lef = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    with pytest.raises(CheckError, match="no such GDS"):
        load_cell(tmp_path / "NONE.gds", lef, "CASE", template)


def test_garbled_gds_raises(template, tmp_path):
    gds, lef = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    gds.write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 2])
    with pytest.raises(CheckError) as error:
        load_cell(gds, lef, "CASE", template)
    print(f"half a GDS: {error.value}")


def test_text_as_gds_raises(template, tmp_path):
    gds, lef = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    gds.write_text("not a stream file\n")
    with pytest.raises(CheckError) as error:
        load_cell(gds, lef, "CASE", template)
    print(f"text as GDS: {error.value}")


def test_gds_of_another_cell_raises(template, tmp_path):
    gds, lef = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    with pytest.raises(CheckError, match="top cells"):
        load_cell(gds, lef, "OTHER", template)


def test_gds_without_boundary_raises(template, tmp_path):
    gds, lef = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    layout = read_layout(gds)
    layout.clear_layer(layout.find_layer(kdb.LayerInfo(*LAYERS["prBoundary"])))
    layout.write(str(gds))
    with pytest.raises(CheckError, match="prBoundary"):
        load_cell(gds, lef, "CASE", template)


def test_port_off_drawn_metal_raises(template, tmp_path):
    gds, lef = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    lef.write_text(lef.read_text().replace(f"RECT {um_text(signal_pin(template).left, template)}",
                                           f"RECT {um_text(signal_pin(template).left - 500, template)}"))
    with pytest.raises(CheckError, match="not drawn"):
        load_cell(gds, lef, "CASE", template)


@pytest.mark.parametrize("case, message", [
    ("missing.lef", "cannot be read"),
    ("empty.lef", "MACRO CASE"),
    ("other_macro.lef", "MACRO CASE"),
    ("rect_three_numbers.lef", "four numbers"),
    ("rect_not_a_number.lef", "not a number"),
    ("rect_off_grid.lef", "database units"),
    ("rect_before_layer.lef", "before any LAYER"),
    ("unclosed_pin.lef", "END does not close PIN"),
    ("unclosed_macro.lef", "ends inside MACRO"),
    ("no_size.lef", "no SIZE"),
    ("size_mismatch.lef", "differs from the GDS"),
])
def test_bad_lef_raises(case, message, template, tmp_path):
    gds, _ = write_case(tmp_path, template, pins={"A": ("signal", [signal_pin(template)])})
    with pytest.raises(CheckError, match=message) as error:
        load_cell(gds, CHECKS / case, "CASE", template)
    print(f"{case}: {error.value}")


def test_checks_read_core_output(generate, template):
    gds, lef, _ = generate(ROOT / "cells" / "INV_X1" / "INV_X1.cell")
    cell = load_cell(gds, lef, "INV_X1", template)
    for pin in routed_pins(cell):
        print(f"INV_X1: {pin} access points {access_points(cell, pin, template)}")
    assert sorted(cell.macro.pins) == ["A", "VDD", "VSS", "Y"]
    assert foreign_metal2(cell, template) == []
    assert landing_shortfalls(cell, template) == []


@pytest.mark.parametrize("order", ["lower left first", "upper right first"])
def test_rect_corners_in_either_order(order, template, tmp_path):
    pin = signal_pin(template)
    corners = [um_text(value, template) for value in (pin.left, pin.bottom, pin.right, pin.top)]
    if order == "upper right first":
        corners = corners[2:] + corners[:2]
    lef = tmp_path / "CASE.lef"
    lef.write_text("\n".join([
        "MACRO CASE", f"  SIZE {um_text(3 * template.site_width, template)} BY 6.720 ;",
        "  PIN A", "    PORT", "      LAYER Metal1 ;", f"        RECT {' '.join(corners)} ;", "    END", "  END A",
        "END CASE", ""]))
    macro = read_lef(lef, "CASE", template.dbu_per_um)
    print(f"RECT {' '.join(corners)}: {macro.port_boxes('A')}")
    assert macro.port_boxes("A") == [pin]


@pytest.mark.parametrize("section, key, value", [
    ("template", "access_y", None),
    ("rules", "M2.b", None),
    ("template", "phi_pin_width", "0.2905"),
])
def test_bad_rules_raise(section, key, value, tmp_path):
    rules, _ = rules_copy(tmp_path, section, key, value, remove=value is None)
    with pytest.raises(CheckError) as error:
        read_template(rules)
    print(f"rules with {key} changed: {error.value}")


@pytest.mark.parametrize("name", SIGNED)
def test_lef_alone_keeps_landable_points(name, probe, template):
    built = probe(name)
    macro = built.cell.macro
    for pin, entry in macro.pins.items():
        if entry.use not in ("signal", "clock"):
            continue
        landable = lef_landable_points(macro, pin, built.cell.width, template)
        needed = len(template.phase_tracks) if entry.use == "clock" else 2
        print(f"{name}: {pin} has {len(landable)} landable points in the LEF, {needed} needed")
        assert len(landable) >= needed, f"{name}: {pin} keeps {len(landable)} landable points in its LEF"


def lef_case(template, obstacles):
    """A one-pin macro whose port is a strap over the lower access rows, with OBS boxes on Metal1."""
    x = template.metal2_offset + template.metal2_pitch
    strap = kdb.Box(x - 80, template.access_y[0] - 100, x + 80, template.access_y[1] + 100)
    macro = LefMacro("CASE", size=(3 * template.site_width, template.height))
    macro.pins["A"] = LefPin("A", "input", "signal", [("Metal1", strap)])
    macro.obs = [("Metal1", box) for box in obstacles]
    return macro, x


def obstacle_right_of(template, x, gap):
    pad = metal1_pad((x, template.access_y[0]), template)
    return kdb.Box(pad.right + gap, template.access_y[0] - 500, pad.right + gap + 160, template.access_y[1] + 500)


def test_lef_landing_at_m1b_from_obs_passes(template):
    macro, x = lef_case(template, [])
    macro.obs = [("Metal1", obstacle_right_of(template, x, template.rule("M1.b")))]
    assert len(lef_landable_points(macro, "A", 3 * template.site_width, template)) == 2


def test_lef_landing_one_grid_step_inside_m1b_fails(template):
    macro, x = lef_case(template, [])
    macro.obs = [("Metal1", obstacle_right_of(template, x, template.rule("M1.b") - template.grid))]
    assert lef_landable_points(macro, "A", 3 * template.site_width, template) == []


@pytest.mark.parametrize("order", [0, 1])
def test_lef_landing_nearest_obs_decides(order, template):
    macro, x = lef_case(template, [])
    near = obstacle_right_of(template, x, template.rule("M1.b") - template.grid)
    far = obstacle_right_of(template, x, 2 * template.rule("M1.b"))
    macro.obs = [("Metal1", box) for box in ([near, far] if order == 0 else [far, near])]
    assert lef_landable_points(macro, "A", 3 * template.site_width, template) == []


def test_lef_landing_sees_other_pins_ports(template):
    macro, x = lef_case(template, [])
    other = obstacle_right_of(template, x, template.rule("M1.b") - template.grid)
    macro.pins["B"] = LefPin("B", "input", "signal", [("Metal1", other)])
    assert lef_landable_points(macro, "A", 3 * template.site_width, template) == []
