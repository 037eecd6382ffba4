# Power tables of the Liberty in OpenSTA

import shutil
import subprocess

import pytest

from layout_tools import CASES, ROOT

LIBERTY = sorted((ROOT / "lib").glob("oxtrel_*.lib"))
SCRIPT = """
read_liberty {liberty}
read_verilog {netlist}
link_design one_inverter
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [get_ports A]
set_input_transition 0.4 [get_ports A]
set_load 0.01 [get_ports Y]
set_power_activity -input -activity 0.1
report_power
"""


@pytest.mark.parametrize("liberty", LIBERTY, ids=[path.stem for path in LIBERTY])
def test_report_power_reads_the_internal_power_tables(liberty, tmp_path):
    assert len(LIBERTY) == 2, "expected one committed Liberty per corner"
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "power.tcl"
    script.write_text(SCRIPT.format(liberty=liberty, netlist=CASES / "char" / "one_inverter.v"))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"report_power on {liberty.name}: exit {result.returncode}")
    assert result.returncode == 0, output
    assert "unsupported" not in output and "Error" not in output, output
    internal = [line for line in output.splitlines() if line.startswith("Combinational")]
    assert internal, output
    assert float(internal[0].split()[1]) > 0, internal[0]
