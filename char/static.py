"""Static CMOS cells: one ngspice session per cell and corner gives delay, slew and energy tables, pin capacitance and leakage.

Each trial starts from the DC operating point, moves one input along a straight ramp whose slew between the
library's thresholds is the table's transition, and loads every output with the table's load. Leakage is the
supplies' DC power in each input state.
"""

import dataclasses
import itertools

from . import CharError, logic, ngspice

T0 = 50e-12  # the input's ramp starts here, after the operating point
SETTLE = 1.5e-9  # time given to the outputs after the ramp ends, plus SETTLE_OHMS times the load
SETTLE_OHMS = 60e3
SETTLED = 0.01  # an output must end within this share of the supply of its rail
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclasses.dataclass(frozen=True)
class Trial:
    key: int
    pin: str  # the input that moves
    side: tuple  # ((pin, level), ...) of the other inputs
    edge: int  # the input's edge: 1 rises, 0 falls
    at: tuple  # (transition index, load index)
    slew: float
    load: float
    ramp: float  # how long the whole rail-to-rail ramp lasts
    end: float
    before: tuple  # ((output, level), ...) before the edge
    after: tuple


def levels(pin, side, edge, inputs):
    """The input levels before and after pin's edge, the others held at side."""
    held = dict(side)
    return ({name: held.get(name, 1 - edge) for name in inputs}, {name: held.get(name, edge) for name in inputs})


def slowest(delays):
    """The case of the largest delay, by comparing the values; the first such in order on a tie."""
    if not delays:
        raise CharError("no case to pick the slowest of")
    keys = list(delays)
    return max(keys, key=lambda key: (delays[key], -keys.index(key)))


def largest(powers):
    """The state of the largest leakage, by comparing the values; the first such in order on a tie."""
    if not powers:
        raise CharError("no state to pick the largest leakage of")
    keys = list(powers)
    return max(keys, key=lambda key: (powers[key], -keys.index(key)))


class Plan:
    """The trials and leakage states of one cell at one corner."""

    def __init__(self, cell, corner, templates):
        self.cell, self.corner, self.templates = cell, corner, templates
        self.what = f"{cell.name} at {corner.label()}"
        self.inputs, self.outputs = cell.inputs, cell.outputs
        self.trials, self.cases = [], {}  # cases: (output, input) -> [(side, input edge, output edge)]
        span = (templates.slew_upper_pct - templates.slew_lower_pct) / 100
        wanted = []  # (input, side, edge)
        for output, tree in cell.functions.items():
            for pin in self.inputs:
                found = logic.arcs(tree, pin, self.inputs)
                if found:
                    self.cases[output, pin] = found
                    wanted += [(pin, tuple(side.items()), edge) for side, edge, _ in found]
        for pin in self.inputs:  # an input that moves no output still has a capacitance
            if not any(item[0] == pin for item in wanted):
                side = tuple((other, 0) for other in self.inputs if other != pin)
                wanted += [(pin, side, 1), (pin, side, 0)]
        for pin, side, edge in dict.fromkeys(wanted):
            before, after = (tuple((out, logic.evaluate(tree, state)) for out, tree in cell.functions.items())
                             for state in levels(pin, side, edge, self.inputs))
            for (i, slew), (j, load) in itertools.product(enumerate(templates.transitions), enumerate(templates.loads)):
                templates.check_point(slew, load)
                ramp = slew / span
                end = T0 + ramp + SETTLE + SETTLE_OHMS * load
                self.trials.append(Trial(len(self.trials), pin, side, edge, (i, j), slew, load, ramp, end, before, after))
        self.states = logic.vectors(self.inputs)

    # The deck

    def node(self, port):
        return port.lower()

    def pwl(self, pin, trial=None, state=None):
        vdd = self.corner.vdd
        if state is not None:
            level = state[pin] * vdd
            return f"0 {level:.6g} 1 {level:.6g}"
        side = dict(trial.side)
        if pin != trial.pin:
            level = side[pin] * vdd
            return f"0 {level:.6g} 1 {level:.6g}"
        start, stop = (0.0, vdd) if trial.edge else (vdd, 0.0)
        return f"0 {start:.6g} {T0:.12g} {start:.6g} {T0 + trial.ramp:.12g} {stop:.6g}"

    def deck(self, netlist, ports, header):
        """The whole session: every trial, then every leakage state."""
        cell, vdd, t = self.cell, self.corner.vdd, self.templates
        supplies = {pin: vdd for pin in cell.power} | {pin: 0.0 for pin in cell.ground}
        if missing := [port for port in ports if port not in supplies and port not in self.inputs + self.outputs]:
            raise CharError(f"{self.what}: the netlist's port {missing[0]} is no pin of the cell source")
        if missing := [pin for pin in [*supplies, *self.inputs, *self.outputs] if pin not in ports]:
            raise CharError(f"{self.what}: the pin {missing[0]} is no port of the netlist")
        lines = [f"* {cell.name} at {self.corner.label()}, written by the Oxtrel characteriser (char/)", header.rstrip(),
                 f'.include "{netlist}"', f"xdut {' '.join(map(self.node, ports))} {cell.name}"]
        lines += [f"v{self.node(pin)} {self.node(pin)} 0 {volts:.6g}" for pin, volts in supplies.items()]
        lines += [f"v{self.node(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines += [f"cload_{self.node(pin)} {self.node(pin)} 0 1f" for pin in self.outputs]
        lines += [f".option {ngspice.TRAN_OPTIONS} abstol={vdd * 1e-9:.3g}", ".control"]
        mid, low, high = (share / 100 * vdd for share in (t.output_pct, t.slew_lower_pct, t.slew_upper_pct))
        for trial in self.trials:
            k, step = trial.key, min(trial.ramp / 20, trial.end / 400)
            lines.append(f"* trial {k}: {trial.pin} {'rises' if trial.edge else 'falls'}, slew {trial.slew:.6g}, load {trial.load:.6g}")
            lines += [f"alter @v{self.node(pin)}[pwl] = [ {self.pwl(pin, trial)} ]" for pin in self.inputs]
            lines += [f"alter cload_{self.node(pin)} = {trial.load:.6g}" for pin in self.outputs]
            lines.append(f"tran {step / 4:.6g} {trial.end + step:.12g} 0 {step:.6g}")  # past the end, where the figures are read
            for o, (pin, level) in enumerate(trial.after):
                node = self.node(pin)
                if dict(trial.before)[pin] != level:
                    way = "rise" if level else "fall"
                    lines += [f"meas tran t{k}_{o}{name} when v({node})={volts:.9g} {way}=1 td={T0:.12g}"
                              for name, volts in (("m", mid), ("l", low), ("h", high))]
                lines.append(f"meas tran v{k}_{o} find v({node}) at={trial.end:.12g}")
            for port in [*cell.power, trial.pin]:
                node = self.node(port)
                lines += [f"meas tran q{k}_{node} integ i(v{node}) from=0 to={trial.end:.12g}",
                          f"meas tran j{k}_{node} find i(v{node}) at={trial.end:.12g}"]
            lines.append("destroy all")
        lines.append(f"option {ngspice.OP_OPTIONS}")
        for k, state in enumerate(self.states):
            lines.append(f"* leakage state {k}: {logic.when(state)}")
            lines += [f"alter @v{self.node(pin)}[pwl] = [ {self.pwl(pin, state=state)} ]" for pin in self.inputs]
            lines += ["op", f"let p{k} = {' '.join(f'- {vdd:.6g} * i(v{self.node(pin)})' for pin in cell.power)}", f"print p{k}", "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    # The results

    def need(self, found, name, what):
        if name not in found:
            raise CharError(f"{self.what}: ngspice printed no {name} ({what})")
        return found[name]

    def measure(self, found):
        """{trial key: {"delay": {output: s}, "slew": {output: s}, "energy": J, "charge": C of the moved input}} and [leakage W]."""
        vdd, t = self.corner.vdd, self.templates
        results = {}
        for trial in self.trials:
            k, entry = trial.key, {"delay": {}, "slew": {}}
            t_in = T0 + trial.ramp * (t.input_pct / 100 if trial.edge else 1 - t.input_pct / 100)
            for o, (pin, level) in enumerate(trial.after):
                what = f"trial {k}, {pin} after {trial.pin} {'rises' if trial.edge else 'falls'}"
                final = self.need(found, f"v{k}_{o}", f"the end level of {what}")
                if abs(final - level * vdd) > SETTLED * vdd:
                    raise CharError(f"{self.what}: {pin} ends at {final:.4g} V in {what}, short of its rail")
                if dict(trial.before)[pin] != level:
                    mid, low, high = (self.need(found, f"t{k}_{o}{name}", f"a crossing of {what}") for name in "mlh")
                    entry["delay"][pin] = mid - t_in
                    entry["slew"][pin] = abs(high - low)
            charge = {}
            for port in [*self.cell.power, trial.pin]:
                node = self.node(port)
                total, standing = (self.need(found, f"{name}{k}_{node}", f"the charge of {port} in trial {k}") for name in "qj")
                charge[port] = -(total - standing * trial.end)  # what the source delivered, less its standing current
            rising = [pin for pin, level in trial.after if level and not dict(trial.before)[pin]]
            entry["energy"] = sum(vdd * charge[port] for port in self.cell.power) - len(rising) * trial.load * vdd ** 2
            entry["charge"] = charge[trial.pin]
            results[k] = entry
        leakage = [self.need(found, f"p{k}", f"the leakage of state {logic.when(state)}") for k, state in enumerate(self.states)]
        return results, leakage

    def tables(self, found):
        """The cell's figures for Liberty, picking the slowest side state at each point and the largest leakage."""
        results, leakage = self.measure(found)
        shape = (len(self.templates.transitions), len(self.templates.loads))
        arcs = []
        for (output, pin), cases in self.cases.items():
            by_edge = {}
            for side, edge, out_edge in cases:
                for trial in self.trials:
                    if (trial.pin, trial.side, trial.edge) == (pin, tuple(side.items()), edge):
                        by_edge.setdefault(out_edge, {}).setdefault(trial.at, {})[(trial.side, trial.edge)] = results[trial.key]
            tables = {name: [[0.0] * shape[1] for _ in range(shape[0])] for name in TABLES}
            picked = {}
            for out_edge, points in by_edge.items():
                word = "rise" if out_edge else "fall"
                for (i, j), options in points.items():
                    choice = slowest({case: entry["delay"][output] for case, entry in options.items()})
                    entry = options[choice]
                    tables[f"cell_{word}"][i][j] = entry["delay"][output]
                    tables[f"{word}_transition"][i][j] = entry["slew"][output]
                    tables[f"{word}_power"][i][j] = entry["energy"]
                    picked[word, i, j] = choice
            for word in ("rise", "fall"):
                if word not in ("rise" if e else "fall" for e in by_edge):
                    for name in (f"cell_{word}", f"{word}_transition", f"{word}_power"):
                        del tables[name]
            arcs.append({"pin": output, "related": pin, "sense": logic.sense(cases), "tables": tables,
                         "picked": {f"{word} {i} {j}": logic.when(dict(side)) + f" ({'rise' if edge else 'fall'})"
                                    for (word, i, j), (side, edge) in sorted(picked.items())}})
        pins = {}
        for pin in self.inputs:
            light = [trial for trial in self.trials if trial.pin == pin and trial.at == (0, 0)]
            farads = {edge: [abs(results[trial.key]["charge"]) / self.corner.vdd for trial in light if trial.edge == edge] for edge in (1, 0)}
            rise, fall = (sum(values) / len(values) for values in (farads[1], farads[0]))
            pins[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
        states = {logic.when(state): watts for state, watts in zip(self.states, leakage)}
        return {"arcs": arcs, "pins": pins, "leakage": states if self.inputs else {}, "cell_leakage": states[largest(states)],
                "leakiest": largest(states)}
