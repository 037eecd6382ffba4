# The chain bench's figures against a second reading of its waveforms

import shutil

import pytest

import chain_tools
from chain_tools import BenchError

VOLTS = 0.002
FRACTION = 0.002
ENERGY_SHARE = 0.005
CYCLES = range(4, 12)


def run_or_fail(folder, netlist, corner_name="typ"):
    try:
        return chain_tools.run_chain(folder, netlist, corner_name)
    except BenchError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def vdd():
    return chain_tools.corner("typ").vdd


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run_or_fail(tmp_path_factory.mktemp("chain_typ"), chain_tools.EXTRACTED)


# Extracted CPAL_BUF at the typical corner

def test_bootstrap_margin_matches_the_peaks_of_x(typical, vdd):
    figures = typical.figures
    expected = chain_tools.x_margin(typical.wave, figures["vtn_v"], vdd)
    print(f"x_margin_v: deck {figures['x_margin_v']:.4f}, waveform {expected:.4f}")
    assert figures["x_margin_v"] == pytest.approx(expected, abs=VOLTS)


def test_rails_match_the_windows_of_stage_3(typical, vdd):
    swing, low = chain_tools.rails(typical.wave, vdd)
    print(f"swing_frac: deck {typical.figures['swing_frac']:.4f}, waveform {swing:.4f}")
    print(f"low_frac: deck {typical.figures['low_frac']:.4f}, waveform {low:.4f}")
    assert typical.figures["swing_frac"] == pytest.approx(swing, abs=FRACTION)
    assert typical.figures["low_frac"] == pytest.approx(low, abs=FRACTION)


def test_swapped_rails_read_far_from_the_deck(typical, vdd):
    wave = dict(typical.wave)
    wave["v(y3)"], wave["v(y3_n)"] = typical.wave["v(y3_n)"], typical.wave["v(y3)"]
    swing, low = chain_tools.rails(wave, vdd)
    print(f"swapped rails: swing_frac {swing:.4f}, low_frac {low:.4f}")
    assert abs(typical.figures["swing_frac"] - swing) > 10 * FRACTION
    assert abs(typical.figures["low_frac"] - low) > 10 * FRACTION
    assert chain_tools.pattern_errors(wave, vdd) == len(CYCLES)


def test_y3_is_the_input_one_cycle_later_and_high_in_odd_cycles(typical, vdd):
    output = chain_tools.bits(typical.wave, "v(y3)", "v(y3_n)", vdd, CYCLES)
    source = chain_tools.bits(typical.wave, "v(in)", "v(in_n)", vdd, CYCLES, delay=1)
    print(f"input a cycle earlier {list(source.values())}, Y3 {list(output.values())}")
    assert source == {cycle: cycle % 2 for cycle in CYCLES}
    assert output == source


def test_pattern_errors_match_the_samples(typical, vdd):
    expected = chain_tools.pattern_errors(typical.wave, vdd)
    print(f"pattern_errors: deck {typical.figures['pattern_errors']:g}, waveform {expected}")
    assert typical.figures["pattern_errors"] == expected


def test_stress_matches_every_stage_2_device(typical):
    found = chain_tools.stress(typical.wave)
    assert len(found) == 12
    for device, volts in found.items():
        print(f"{device}_stress_v: deck {typical.figures[f'{device}_stress_v']:.4f}, waveform {volts:.4f}")
        assert typical.figures[f"{device}_stress_v"] == pytest.approx(volts, abs=VOLTS)
    assert typical.figures["stress_v"] == pytest.approx(max(found.values()), abs=VOLTS)


def test_gate_and_channel_parts_match_every_stage_2_device(typical):
    found = chain_tools.stress_parts(typical.wave)
    assert len(found) == 12
    for device, (gate, channel) in found.items():
        print(f"{device}: gate deck {typical.figures[f'{device}_gate_v']:.4f}, waveform {gate:.4f}; "
              f"VDS deck {typical.figures[f'{device}_vds_v']:.4f}, waveform {channel:.4f}")
        assert typical.figures[f"{device}_gate_v"] == pytest.approx(gate, abs=VOLTS)
        assert typical.figures[f"{device}_vds_v"] == pytest.approx(channel, abs=VOLTS)


def test_energy_matches_the_phase_power(typical):
    expected = chain_tools.energy_fj(typical.wave)
    print(f"energy_fj: deck {typical.figures['energy_fj']:.2f}, waveform {expected:.2f}")
    # Allow 0.5 %: meas integ and the trapezoid rule here differ by about 0.1 % on the same points
    assert typical.figures["energy_fj"] == pytest.approx(expected, rel=ENERGY_SHARE)


def test_threshold_matches_a_dc_sweep_of_its_own(typical, tmp_path):
    try:
        expected = chain_tools.threshold(tmp_path)
    except BenchError as error:
        pytest.fail(str(error))
    print(f"vtn_v: deck {typical.figures['vtn_v']:.4f}, own sweep {expected:.4f}")
    assert typical.figures["vtn_v"] == pytest.approx(expected, abs=0.005)


# Stand-ins with one rail off its level (DR2)

def stand_in(tmp_path, name, level):
    """A copy of a stand-in whose sagged high or lifted low level is set to level."""
    text = (chain_tools.STAND_INS / f"{name}.spice").read_text()
    key = {"sag": "high=0.90", "lift": "low=0.10"}[name]
    assert key in text
    copy = tmp_path / f"{name}_{level:g}.spice"
    copy.write_text(text.replace(key, f"{key.partition('=')[0]}={level:g}"))
    return copy


def report(what, figures):
    print(f"{what}: swing_frac {figures['swing_frac']:.4f}, low_frac {figures['low_frac']:.4f}, "
          f"pattern_errors {figures['pattern_errors']:g}")


def test_a_sagging_high_rail_fails_swing_alone(tmp_path):
    figures = run_or_fail(tmp_path / "run", chain_tools.STAND_INS / "sag.spice").figures
    report("sag to 0.90", figures)
    assert figures["swing_frac"] < 0.95
    assert figures["swing_frac"] == pytest.approx(0.90, abs=FRACTION)
    assert -0.05 <= figures["low_frac"] <= 0.05
    assert figures["pattern_errors"] == 0


def test_a_high_rail_that_droops_in_the_hold_fails_swing(tmp_path, vdd):
    run = run_or_fail(tmp_path / "run", chain_tools.STAND_INS / "droop.spice")
    figures = run.figures
    report("droop by 0.10 in the hold", figures)
    peaks = [chain_tools.window_max(run.wave["time"], run.wave["v(y3)"], cycle * chain_tools.PERIOD,
                                    (cycle + 1) * chain_tools.PERIOD) for cycle in range(8, 12)]
    print(f"Y3 peaks {[round(peak, 3) for peak in peaks]}")
    assert max(peaks) > 0.95 * vdd
    assert figures["swing_frac"] == pytest.approx(0.90, abs=FRACTION)
    assert -0.05 <= figures["low_frac"] <= 0.05


def test_a_lifted_low_rail_fails_low_alone(tmp_path):
    figures = run_or_fail(tmp_path / "run", chain_tools.STAND_INS / "lift.spice").figures
    report("lift to 0.10", figures)
    assert figures["low_frac"] > 0.05
    assert figures["low_frac"] == pytest.approx(0.10, abs=FRACTION)
    assert figures["swing_frac"] >= 0.95
    assert figures["pattern_errors"] == 0


@pytest.mark.parametrize("level", [0.945, 0.955])
def test_swing_follows_a_sag_near_its_limit(tmp_path, level):
    figures = run_or_fail(tmp_path / "run", stand_in(tmp_path, "sag", level)).figures
    report(f"sag to {level:g}", figures)
    assert figures["swing_frac"] == pytest.approx(level, abs=FRACTION)
    assert abs(figures["low_frac"]) < FRACTION


@pytest.mark.parametrize("level", [0.045, 0.055])
def test_low_follows_a_lift_near_its_limit(tmp_path, level):
    figures = run_or_fail(tmp_path / "run", stand_in(tmp_path, "lift", level)).figures
    report(f"lift to {level:g}", figures)
    assert figures["low_frac"] == pytest.approx(level, abs=FRACTION)
    assert figures["swing_frac"] == pytest.approx(1.0, abs=FRACTION)


# Inputs the harness must refuse

def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        chain_tools.run_chain(tmp_path / "run", tmp_path / "CPAL_BUF.spice")


def test_a_netlist_without_cpal_buf_raises(tmp_path):
    netlist = tmp_path / "CPAL_INV.spice"
    netlist.write_text(chain_tools.STAND_INS.joinpath("sag.spice").read_text().replace("CPAL_BUF", "CPAL_INV"))
    with pytest.raises(BenchError, match="no .subckt CPAL_BUF"):
        chain_tools.run_chain(tmp_path / "run", netlist)

    # Bypass the check to see that ngspice's own complaint fails the run too
    body = netlist.read_text() + chain_tools.bench_body("chain.raw")
    deck = chain_tools.write_deck(tmp_path / "unchecked", "CPAL_INV in the chain", body)
    with pytest.raises(BenchError, match="ngspice failed: .*unknown subckt"):
        chain_tools.simulate(deck, chain_tools.FIGURES)


def test_a_stand_in_without_internal_nodes_raises(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed: .*(xs2.x|no writable vector)"):
        chain_tools.run_chain(tmp_path / "run", chain_tools.STAND_INS / "no_probes.spice")


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        chain_tools.run_chain(tmp_path / "run", chain_tools.STAND_INS / "sag.spice")
    assert shutil.which("ngspice") is None


def test_a_missing_figure_raises(tmp_path):
    body = "\n".join(["VA A 0 1", "RA A 0 1k", ".control", "op", "let other_v = v(a)", "print other_v", ".endc", ".end", ""])
    deck = chain_tools.write_deck(tmp_path, "a deck that prints other figures", body)
    with pytest.raises(BenchError, match="ngspice printed no vtn_v"):
        chain_tools.simulate(deck, chain_tools.FIGURES)


# The figures that the CPAL_BUF datasheet states, against the bench on the cell as drawn

DATASHEET = chain_tools.ROOT / "cells" / "CPAL_BUF" / "datasheet.md"
CHAIN_ROWS = {"`vtn_v`": "vtn_v", "`x_margin_v`": "x_margin_v", "`swing_frac`": "swing_frac",
              "`low_frac`": "low_frac", "`pattern_errors`": "pattern_errors", "`stress_v`": "stress_v",
              "`energy_fj`": "energy_fj"}
# The datasheet rounds volts and fractions to 3 digits and energy to 0.1 fJ
ROUNDING = {"energy_fj": 0.051}


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    return run_or_fail(tmp_path_factory.mktemp("chain_slow"), chain_tools.EXTRACTED, "slow")


def datasheet_rows(section):
    """{first cell: [the other cells]} of every table row in one section of the datasheet notes."""
    if not DATASHEET.is_file():
        pytest.fail(f"{DATASHEET} is missing")
    rows, inside = {}, False
    for line in DATASHEET.read_text().splitlines():
        if line.startswith("## "):
            inside = line == f"## {section}"
        elif inside and line.startswith("| ") and not line.startswith("| ---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def stated(text):
    try:
        return float(text.replace("+", ""))
    except ValueError:
        pytest.fail(f"the datasheet states {text!r} where a number belongs")


def test_datasheet_chain_figures_are_the_bench_s(typical, slow):
    rows = datasheet_rows("Chain bench")
    for label, figure in CHAIN_ROWS.items():
        row = next((cells for first, cells in rows.items() if first.startswith(label)), None)
        assert row is not None, f"no row {label} in {DATASHEET}"
        for run, text in zip((typical, slow), row[:2]):
            print(f"{figure}: datasheet {text}, bench {run.figures[figure]:.4f}")
            assert stated(text) == pytest.approx(run.figures[figure], abs=ROUNDING.get(figure, 0.0006))


def test_datasheet_stress_per_device_is_the_bench_s(typical, slow):
    rows = datasheet_rows("Oxide stress")
    devices = list(chain_tools.stage_2_devices())
    found = 0
    for first, cells in rows.items():
        names = [name.strip().lower() for name in first.split(",")]
        if not all(name in devices for name in names):
            continue
        for name in names:
            expected = (typical.figures[f"{name}_gate_v"], slow.figures[f"{name}_gate_v"],
                        typical.figures[f"{name}_vds_v"], slow.figures[f"{name}_vds_v"])
            print(f"{name}: datasheet {cells[:4]}, bench {[round(value, 4) for value in expected]}")
            for text, value in zip(cells[:4], expected):
                assert stated(text) == pytest.approx(value, abs=0.0011)
            found += 1
    assert found == len(devices), f"the datasheet's stress table lists {found} of {len(devices)} devices"
