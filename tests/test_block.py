"""The routed gsb_pufblock's netlist: one load a column, and word lines gated by the reset."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from gusset_bits import columns

ROUTED_CDL = ROOT / "build" / "block" / "6_final.cdl"
KIT_CDL = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "cdl" / \
    "sg13g2_stdcell.cdl"
COLUMNS = 4
ROWS = 8


def instances(text):
    """{name: (cell, nodes)} of every X line, with continuation lines joined and escapes removed."""
    found = {}
    for line in columns.joined_lines(text):
        words = line.replace("\\", "").split()
        if words and words[0][0] in "Xx":
            found[words[0][1:]] = (words[-1], words[1:-1])
    return found


def ports(text):
    """{cell: [port, ...]} of every .SUBCKT line."""
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines())
            if words and words[0].upper() == ".SUBCKT"}


def driver_source(net, cells, pins):
    """The net that a chain of the kit's buffers starts from; a buffer's output is followed back
    to its input. Raises on a net driven by two buffers."""
    for _ in range(len(cells) + 1):
        drivers = [nodes[pins[cell].index("A")] for cell, nodes in cells.values()
                   if re.fullmatch(r"sg13g2_buf_\d+", cell) and nodes[pins[cell].index("X")] == net]
        if not drivers:
            return net
        assert len(drivers) == 1, f"{net} has {len(drivers)} buffers driving it"
        net = drivers[0]
    raise AssertionError(f"{net}: the buffer chain loops")


def word_line_problems(text, kit_text):
    """Every word-line NAND whose A is not rst_n through buffers, and every word line that does
    not reach one bit of each column."""
    cells = instances(text)
    pins = ports(kit_text)
    found = []
    for row in range(ROWS):
        name = f"word_line_r{row}"
        if name not in cells:
            found.append(f"no instance {name}")
            continue
        cell, nodes = cells[name]
        connection = dict(zip(pins[cell], nodes))
        if driver_source(connection["A"], cells, pins) != "rst_n":
            found.append(f"{name}: A is {connection['A']}, not rst_n")
        bits = [bit for bit, (bit_cell, bit_nodes) in cells.items()
                if bit_cell == "gsb_pufcell_1" and bit_nodes[0] == connection["Y"]]
        if sorted(bits) != [f"bit_c{column}_r{row}" for column in range(COLUMNS)]:
            found.append(f"{name}: drives {', '.join(sorted(bits)) or 'no bit'}")
    return found


def routed_netlist():
    if not ROUTED_CDL.is_file():
        pytest.fail(f"{ROUTED_CDL} is missing; `make block` writes it")
    return ROUTED_CDL.read_text()


def test_routed_block_has_one_load_a_column():
    text = routed_netlist()
    assert len(columns.instances(text)) == COLUMNS
    assert columns.problems(text) == []


def test_routed_word_lines_are_gated_by_reset():
    assert word_line_problems(routed_netlist(), KIT_CDL.read_text()) == []


KIT_PORTS = """.SUBCKT sg13g2_buf_1 X A VDD VSS
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
"""


def netlist(word_line_input="net2", extra="", bit_row0_column3="rwl_n[0]"):
    lines = ["Xinput rst_buffered rst_n VDD VSS sg13g2_buf_1",
             "Xchain net2 rst_buffered VDD VSS sg13g2_buf_1", extra]
    for row in range(ROWS):
        lines.append(f"Xword_line_r{row} rwl_n\\[{row}\\] {word_line_input} select{row} VDD VSS "
                     "sg13g2_nand2_1")
        for column in range(COLUMNS):
            line = bit_row0_column3 if (row, column) == (0, 3) else f"rwl_n[{row}]"
            lines.append(f"Xbit_c{column}_r{row} {line} bit_line{column} VDD VSS gsb_pufcell_1")
    return "\n".join(lines)


def test_word_lines_through_buffers_pass():
    assert word_line_problems(netlist(), KIT_PORTS) == []


def test_word_line_from_other_net_fails():
    found = word_line_problems(netlist(word_line_input="select9"), KIT_PORTS)
    assert len(found) == ROWS and "A is select9, not rst_n" in found[0]


def test_word_line_missing_a_bit_fails():
    found = word_line_problems(netlist(bit_row0_column3="rwl_n[1]"), KIT_PORTS)
    assert found == ["word_line_r0: drives bit_c0_r0, bit_c1_r0, bit_c2_r0",
                     "word_line_r1: drives bit_c0_r1, bit_c1_r1, bit_c2_r1, bit_c3_r0, bit_c3_r1"]


def test_net_with_two_buffers_fails():
    with pytest.raises(AssertionError, match="2 buffers"):
        word_line_problems(netlist(extra="Xtwin net2 rst_n VDD VSS sg13g2_buf_1"), KIT_PORTS)


def test_missing_word_line_fails():
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("Xword_line_r5"))
    assert word_line_problems(text, KIT_PORTS) == ["no instance word_line_r5"]


# The routed block's timing gate (block/timing.tcl)

def timing(tmp_path, sdc_text=None, routed=ROOT / "build" / "block"):
    """Runs block/timing.tcl on the routed block, with the block's SDC or another; (exit code, output)."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    if not (ROOT / "build" / "block" / "6_final.odb").is_file():
        pytest.fail("build/block/6_final.odb is missing; `make block` writes it")
    env = dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"), ROUTED=str(routed))
    if sdc_text is not None:
        sdc = tmp_path / "block.sdc"
        sdc.write_text(sdc_text)
        env["SDC"] = str(sdc)
    result = subprocess.run(["openroad", "-exit", "-no_init", "block/timing.tcl"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def block_sdc():
    return (ROOT / "block" / "gsb_pufblock.sdc").read_text()


def test_routed_block_meets_its_timing(tmp_path):
    code, output = timing(tmp_path)
    assert code == 0 and "timing: PASS" in output, output[-2000:]


def test_short_period_fails(tmp_path):
    code, output = timing(tmp_path, block_sdc().replace("set clock_period 25.0", "set clock_period 10.0"))
    assert code == 1 and "setup slack" in output.split("timing: FAIL:")[-1]


@pytest.mark.parametrize("width, passes", [(12.4, True), (12.6, False)])
def test_reset_pulse_width_just_inside_and_past_the_low_phase(tmp_path, width, passes):
    # The latch's CLK is low for half of the 25 ns period, 12.5 ns with the routed clock tree.
    code, output = timing(tmp_path, block_sdc().replace("-low 10.0", f"-low {width}"))
    if passes:
        assert code == 0, output[-2000:]
    else:
        assert code == 1 and "pulse width violation" in output


def test_missing_routed_block_fails(tmp_path):
    code, output = timing(tmp_path, routed=tmp_path / "nothing")
    assert code != 0 and "timing: PASS" not in output
