# Chain bench runs and a second reader of their waveforms

import bisect
import dataclasses
import math
import os
import re
import shutil
import sys
from pathlib import Path

from layout_tools import CASES, ROOT

sys.path.insert(0, str(ROOT))
from char import CharError, config, ngspice  # noqa: E402

BENCH = ROOT / "benches" / "chain.sp"
PHASES = ROOT / "benches" / "phases.inc"
EXTRACTED = ROOT / "build" / "extracted" / "CPAL_BUF.spice"
SCHEMATIC = ROOT / "cells" / "CPAL_BUF" / "CPAL_BUF.spice"
SIGNOFF = ROOT / "signoff" / "oxtrel.toml"
STAND_INS = CASES / "chain"

PERIOD = 10e-9
FIGURES = ("vtn_v", "x_margin_v", "swing_frac", "low_frac", "pattern_errors", "stress_v", "energy_fj")

# Stage 2's pins as the chain wires them
STAGE_2 = {"a": "y1", "a_n": "y1_n", "y": "y2", "y_n": "y2_n", "phi": "phi2", "vdd": "vdd", "vss": "vss"}
PHASE_SOURCES = {"phi1": "v.xclk.vphi1", "phi2": "v.xclk.vphi2", "phi3": "v.xclk.vphi3"}
WAVES = ("v(in)", "v(in_n)", "v(y1)", "v(y1_n)", "v(y2)", "v(y2_n)", "v(y3)", "v(y3_n)",
         "v(phi1)", "v(phi2)", "v(phi3)", "v(vdd)", "v(vss)", "v(xs2.x)", "v(xs2.x_n)", "v(xs2.xi)", "v(xs2.xin)", *(f"i({source})" for source in PHASE_SOURCES.values()))


class BenchError(Exception):
    """A chain run that cannot be judged: no netlist, no ngspice, an error in the log or a figure missing."""


@dataclasses.dataclass
class Run:
    figures: dict
    wave: dict
    log: Path


def corner(name):
    _, corners = config.read_setup(SIGNOFF, ROOT)
    for found in corners:
        if found.name == name:
            return found
    raise BenchError(f"no corner {name} in {SIGNOFF}")


# Deck assembly

def check_netlist(netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist}: no such file (run make and signoff extract)")
    text = netlist.read_text(errors="replace")
    if not re.search(r"(?im)^\.subckt\s+CPAL_BUF\s", text):
        names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
        raise BenchError(f"netlist {netlist}: no .subckt CPAL_BUF (it defines {', '.join(names) or 'nothing'})")
    return text


def bench_body(raw_name):
    """chain.sp with phases.inc inlined and the waveform written right after its tran."""
    lines = BENCH.read_text().split("\n")
    include = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.include\s+\S*benches/phases\.inc\s*$", line)]
    tran = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*tran\s", line)]
    if len(include) != 1 or len(tran) != 1:
        raise BenchError(f"{BENCH}: expected one phases.inc include and one tran, found {len(include)} and {len(tran)}")

    # Write the waveform after tran and inline the phases
    lines[tran[0] + 1:tran[0] + 1] = ["set filetype=ascii", f"write {raw_name} {' '.join(WAVES)}"]
    lines[include[0]] = PHASES.read_text().rstrip("\n")
    return "\n".join(lines)


def write_deck(folder, title, body, corner_name="typ"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is unset")
    (folder / ".spiceinit").write_text(ngspice.spiceinit(pdk_root))
    deck = folder / "run.sp"
    deck.write_text(f"* {title}\n" + ngspice.header(corner(corner_name), pdk_root) + body)
    return deck


def assemble(folder, netlist, corner_name="typ"):
    cells = check_netlist(netlist)
    body = cells.rstrip("\n") + "\n" + bench_body("chain.raw")
    return write_deck(folder, f"CPAL_BUF chain at {corner_name}", body, corner_name)


# ngspice

def simulate(deck, wanted=()):
    """Run deck in batch in its folder, as the characteriser does; return (figures, log path)."""
    deck = Path(deck)
    if shutil.which(ngspice.executable()[0]) is None:
        raise BenchError("ngspice is not on PATH")
    try:
        text = ngspice.run(deck.parent, deck.name, deck.stem)
    except CharError as error:
        raise BenchError(str(error)) from None
    log = deck.with_suffix(".log")
    figures = ngspice.values(text)
    if missing := [name for name in wanted if name not in figures]:
        raise BenchError(f"ngspice printed no {missing[0]}; see {log}")
    return figures, log


def run_chain(folder, netlist, corner_name="typ"):
    print(f"chain: {Path(netlist).name} at {corner_name} in {folder}")
    deck = assemble(folder, netlist, corner_name)
    figures, log = simulate(deck, FIGURES)
    wave = read_raw(deck.parent / "chain.raw")
    if missing := [name for name in ("time", *WAVES) if name not in wave]:
        raise BenchError(f"{deck.parent / 'chain.raw'} has no {missing[0]}")
    return Run(figures, wave, log)


# ASCII raw files

def read_raw(path):
    """{vector name in lower case: [values]} of the first real plot in an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    head, marker, values = path.read_text().partition("\nValues:\n")
    if not marker:
        raise BenchError(f"{path}: no Values section (binary or empty raw file)")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", head))
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path}: complex data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", head.partition("\nVariables:\n")[2])
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} variables listed, {count} declared")

    # Read one row a point: its index, then every variable in order
    words = values.split()
    if len(words) < points * (count + 1):
        raise BenchError(f"{path}: {len(words)} numbers for {points} points of {count}")
    columns = {name.lower(): [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise BenchError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(columns, row[1:]):
            columns[name].append(float(word))
    return columns


# Second reader of the chain's figures

def window_max(time, wave, start, end):
    low, high = bisect.bisect_left(time, start), bisect.bisect_right(time, end)
    return max(wave[low:high])


def window_min(time, wave, start, end):
    """Least value over [start, end], the ends taken by interpolation as ngspice's meas does."""
    low, high = bisect.bisect_left(time, start), bisect.bisect_right(time, end)
    return min(wave[low:high] + [value_at(time, wave, start), value_at(time, wave, end)])


def value_at(time, wave, when):
    index = bisect.bisect_left(time, when)
    if index < len(time) and time[index] == when:
        return wave[index]
    if index == 0 or index == len(time):
        raise BenchError(f"{when:g} s lies outside the waveform")
    t0, t1 = time[index - 1], time[index]
    return wave[index - 1] + (wave[index] - wave[index - 1]) * (when - t0) / (t1 - t0)


def x_margin(wave, vtn, vdd):
    return min(max(wave["v(xs2.x)"]), max(wave["v(xs2.x_n)"])) - (vdd + vtn)


def rails(wave, vdd, period=PERIOD):
    """(swing_frac, low_frac) of stage 3 over cycles 8 to 11; Y3 is the high rail in odd cycles.

    The high level is the least the high rail holds from the sampling instant to the end of PHI3's hold, the low
    level the most the other rail reaches over the whole window."""
    time, highs, lows = wave["time"], [], []
    for cycle in range(8, 12):
        start = cycle * period + 4 * period / 6
        hold = (cycle * period + 6 * period / 6, cycle * period + 7 * period / 6)
        high_rail, low_rail = ("v(y3)", "v(y3_n)") if cycle % 2 else ("v(y3_n)", "v(y3)")
        highs.append(window_min(time, wave[high_rail], *hold))
        lows.append(window_max(time, wave[low_rail], start, start + period))
    return min(highs) / vdd, max(lows) / vdd


def bits(wave, high, low, vdd, cycles, delay=0, period=PERIOD):
    """{cycle: 1, 0 or None} of a dual-rail pair sampled at the middle of PHI3's hold, delay cycles earlier."""
    found = {}
    for cycle in cycles:
        when = (cycle - delay) * period + period
        level = value_at(wave["time"], wave[high], when) > vdd / 2, value_at(wave["time"], wave[low], when) > vdd / 2
        found[cycle] = {(True, False): 1, (False, True): 0}.get(level)
    return found


def pattern_errors(wave, vdd, period=PERIOD):
    found = bits(wave, "v(y3)", "v(y3_n)", vdd, range(4, 12), period=period)
    return sum(bit != cycle % 2 for cycle, bit in found.items())


def stage_2_devices(schematic=SCHEMATIC):
    """{device: (drain, gate, source)} of CPAL_BUF's schematic, on the nets of the chain's stage 2."""
    devices = {}
    for line in Path(schematic).read_text().lower().split("\n"):
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5].startswith("sg13_hv_"):
            devices[words[0][1:]] = tuple(STAGE_2.get(net, f"xs2.{net}") for net in words[1:4])
    return devices


def stress(wave, devices=None):
    """{device: largest |VGD|, |VGS| or |VDS|} over the kept waveform."""
    found = {}
    for device, (drain, gate, source) in (devices or stage_2_devices()).items():
        found[device] = max(max(abs(wave[f"v({a})"][index] - wave[f"v({b})"][index]) for a, b in
                                ((gate, drain), (gate, source), (drain, source)))
                            for index in range(len(wave["time"])))
    return found


def stress_parts(wave, devices=None):
    """{device: (largest |VGD| or |VGS|, largest |VDS|)} over the kept waveform."""
    found = {}
    for device, (drain, gate, source) in (devices or stage_2_devices()).items():
        def largest(a, b):
            return max(abs(wave[f"v({a})"][index] - wave[f"v({b})"][index]) for index in range(len(wave["time"])))
        found[device] = (max(largest(gate, drain), largest(gate, source)), largest(drain, source))
    return found


def energy_fj(wave, period=PERIOD):
    """Energy per cycle from the three phases over cycles 8 to 11, by the trapezoid rule."""
    time = wave["time"]

    # Sum the power drawn from the three sources
    power = [-sum(wave[f"v({phase})"][index] * wave[f"i({source})"][index] for phase, source in PHASE_SOURCES.items())
             for index in range(len(time))]

    # Integrate over the window, cutting the segments at its ends
    start, end = 8 * period, 12 * period
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = max(time[index - 1], start), min(time[index], end)
        if t1 <= t0:
            continue
        p0 = value_at(time, power, t0) if t0 > time[index - 1] else power[index - 1]
        p1 = value_at(time, power, t1) if t1 < time[index] else power[index]
        total += (p0 + p1) / 2 * (t1 - t0)
    return total / 4 * 1e15


# Threshold by a DC sweep of its own

def threshold(folder, corner_name="typ", width=1.0e-6, length=0.45e-6, current_per_square=100e-9, vds=0.05):
    """VGS at which an sg13_hv_nmos with its source at vdd and body at 0 draws current_per_square x W/L."""
    body = "\n".join([
        "VS S 0 {vdd}",
        f"VD D S {vds:g}",
        "VG G S 0",
        f"XM D G S 0 sg13_hv_nmos m=1 w={width * 1e6:g}u l={length * 1e6:g}u ng=1",
        ".control",
        "dc VG 0 2.5 1m",
        "set filetype=ascii",
        "write vtn.raw v(g) v(s) i(vd)",
        ".endc",
        ".end",
        ""])
    print(f"threshold: DC sweep at {corner_name} in {folder}")
    deck = write_deck(folder, f"sg13_hv_nmos threshold at {corner_name}", body, corner_name)
    simulate(deck)
    wave = read_raw(Path(folder) / "vtn.raw")

    # Find the first crossing of the target current
    target = current_per_square * width / length
    gate_source = [g - s for g, s in zip(wave["v(g)"], wave["v(s)"])]
    drain = [-current for current in wave["i(vd)"]]
    for index in range(1, len(drain)):
        if drain[index - 1] < target <= drain[index]:
            # Interpolate the current's logarithm, which is near linear in VGS below threshold
            if drain[index - 1] > 0:
                low, high, aim = math.log(drain[index - 1]), math.log(drain[index]), math.log(target)
            else:
                low, high, aim = drain[index - 1], drain[index], target
            share = (aim - low) / (high - low)
            return gate_source[index - 1] + share * (gate_source[index] - gate_source[index - 1])
    raise BenchError(f"the drain current never crosses {target:g} A; see {deck.with_suffix('.log')}")
