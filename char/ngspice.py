"""ngspice sessions with the models, options and start-up that signoff's own decks use."""

import math
import os
import re
import shlex
import subprocess
from pathlib import Path

from . import CharError

# As signoff's rig: ngspice's own charge tolerance is too coarse for femtofarads, and its current tolerance finer
# than netlists with tiny resistors can meet. abstol follows from a 2 fF load swung in 2 ns, over 1000.
TRAN_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# Leakage: gmin and tolerances well under the currents (pA) that are measured.
OP_OPTIONS = "gmin=1e-15 abstol=1e-15 vntol=1e-7 itl1=1000"
# Resistors under this many ohms are raised to it, as signoff does: micro-ohms stall ngspice.
LEAST_OHMS = 0.05

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")
_FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def models(corner, pdk_root):
    """The lines that load IHP's device models at the corner, the same sections as signoff."""
    folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()] + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner, pdk_root):
    return "\n".join(models(corner, pdk_root) + [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n"


def spiceinit(pdk_root):
    """Start-up lines: one thread, the kit's OSDI models, full precision in print."""
    osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CharError(f"no OSDI models under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def solvable(text):
    """The netlist with no resistor under LEAST_OHMS, and no # in a node name."""
    def raise_ohms(match):
        value = number(match[2])
        return f"{match[1]}{LEAST_OHMS}" if value is not None and value < LEAST_OHMS else match[0]
    return re.sub(r"(?im)^(r\S* +\S+ +\S+ +)(\S+)", raise_ohms, text).replace("#", "_h")


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.strip().lower())
    return float(match[1]) * _SCALE.get(match[2], 1) if match else None


def errors(text):
    """The lines of a log that make its results worthless; a failed measure is not one (it is simply absent)."""
    text = re.sub(r"(?m)^(Error on line.*)\n(.*)\n(.*)", lambda match: f"Error: {match[3].strip()}: {match[2].strip()}", text)
    return [line.strip()[:200] for line in text.split("\n") if _ERROR.search(line) and not _FAILED_MEASURE.match(line)
            and not re.match(r"\s*Error: measure\s+\S+", line)]


def values(text):
    """{name in lower case: value} of the 'name = number' lines that meas and print write; a name given twice keeps its last."""
    found = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match:
            value = float(match[2])
            if math.isfinite(value):
                found[match[1].lower()] = value
    return found


def executable():
    """[ngspice], or the command that OXTREL_NGSPICE gives (the tests' stand-in)."""
    return shlex.split(os.environ.get("OXTREL_NGSPICE", "ngspice"))


def run(folder, deck, what, minutes=20):
    """Run deck (a file in folder) in folder; return the log's text. Raises CharError naming what (cell and corner)."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    command = [*executable(), "-b", Path(deck).name]
    try:
        done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              errors="replace", timeout=minutes * 60)
    except FileNotFoundError:
        raise CharError(f"{what}: cannot start {command[0]}") from None
    except subprocess.TimeoutExpired as expired:
        log.write_text(str(expired.stdout or ""))
        raise CharError(f"{what}: ngspice ran past {minutes} minutes; see {log}") from None
    text = done.stdout + ("\n" + done.stderr if done.stderr else "")
    log.write_text(text)
    # Name ngspice's own error ahead of its exit code
    if found := errors(text):
        raise CharError(f"{what}: ngspice failed: {found[0]}; see {log}")
    if done.returncode != 0:
        reason = f"signal {-done.returncode}" if done.returncode < 0 else f"exit code {done.returncode}"
        raise CharError(f"{what}: ngspice died ({reason}); see {log}")
    return text
