import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, need

BLOCK_CASES = CASES / "block"
MAKEFILE = ("block", "bench", "Makefile")
OFFSETS = ("zero", "positive", "negative")
BENCH = ROOT / "block" / "bench" / "gsb_pufblock_tb.v"
SHARE = r"(\d+) ones in (\d+) delivered bits, a share of (\d\.\d{4})"


def tools():
    for tool in ("make", "iverilog", "vvp", "yosys"):
        need(tool)


def bench(root, out, offsets=("zero",), target="rtl", *settings):
    """A bench target of a project tree at each named offset, with make variables as name=value
    settings: (exit code, output)."""
    tools()
    result = subprocess.run(["make", "-s", "-f", str(root.joinpath(*MAKEFILE)), target,
                             f"OFFSETS={' '.join(offsets)}", f"BENCH_OUT={out}", *settings],
                            cwd=root, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def share_tolerance():
    """The bench's bound on the share of ones around one half."""
    values = re.findall(r"^  localparam real SHARE_TOLERANCE = (0\.\d+);$", BENCH.read_text(), re.M)
    assert len(values) == 1
    return float(values[0])


def failure(output):
    """The reason of the bench's BENCH FAIL line; the test fails if there is none."""
    reasons = re.findall(r"^BENCH FAIL: (.*)$", output, re.M)
    assert len(reasons) == 1, output[-2000:]
    return reasons[0]


def edit(root, path, old, new):
    target = root / path
    text = target.read_text()
    assert text.count(old) == 1, f"{path} holds {old!r} {text.count(old)} times"
    target.write_text(text.replace(old, new))


def generator(script, *args):
    result = subprocess.run([sys.executable, str(ROOT / script), *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


# The bench on the RTL

def check_log(path):
    """A passing bench log: three readouts and 4,096 delivered bits with a share of ones within the
    bench's bound."""
    log = path.read_text().splitlines()
    assert log[-1] == "BENCH PASS"
    assert sum(line.endswith("32 bits match powerup.vh") for line in log) == 3
    shares = [re.search(SHARE, line) for line in log if re.search(SHARE, line)]
    assert len(shares) == 1
    ones, bits, share = shares[0].groups()
    assert int(bits) == 4096 and float(share) == pytest.approx(int(ones) / 4096, abs=5e-5)
    assert abs(float(share) - 0.5) <= share_tolerance() < 0.5
    return log


def test_rtl_bench_passes_at_each_offset(tmp_path):
    code, output = bench(ROOT, tmp_path, OFFSETS)
    assert code == 0, output[-3000:]
    for offset in OFFSETS:
        check_log(tmp_path / f"rtl_{offset}.log")


def test_synthesised_bench_checks_the_registers_at_each_decision(tmp_path):
    code, output = bench(ROOT, tmp_path, ("zero",), "synthesis")
    assert code == 0, output[-3000:]
    log = check_log(tmp_path / "synthesis_zero.log")
    checks = [re.fullmatch(r"register check: D equal to Q at all (\d+) decisions in each of the "
                           r"(\d+) of (\d+) registers that follow the random bits", line) for line in log]
    checks = [match.groups() for match in checks if match]
    assert len(checks) == 1
    decisions, checked, registers = map(int, checks[0])
    assert decisions > 8192 and 0 < checked < registers


@pytest.mark.parametrize("patch, reason", [
    ("block_bit_lines_swapped.patch", "readout 1: bits 31 to 0 read"),
    ("block_load_with_sense_clock.patch", "an output of the block is unknown"),
    ("block_word_line_with_sense_clock.patch", "sense_c0.CLK rose at 362.500 ns with 0 word lines low"),
    ("block_trng_runs_during_readout.patch", "which has a readout edge"),
    ("block_trng_clock_not_inverted.patch", "trng.CLK is not parked high in reset"),
    ("block_re_n_stays_low.patch", "re_n is not high at 1200.000 ns while puf_busy is low"),
    ("block_trng_bit_stuck.patch", "a share of ones of 0.0000, outside 0.5 +/- 0.031"),
    ("block_no_settling_drop.patch", "TRIM unknown at"),
    ("block_word_line_reset_ungated.patch", "word lines 11111110 in reset, not all high"),
])
def test_fault_makes_the_bench_fail(project_copy, tmp_path, patch, reason):
    apply(project_copy, patch)
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert reason in failure(output)


def apply(root, patch):
    fault = ROOT / "tests" / "faults" / patch
    assert fault.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=root,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def test_counting_at_the_decision_fails_the_register_check(project_copy, tmp_path):
    # The RTL bench passes this fault; the gate-level bench checks each register's D and Q.
    apply(project_copy, "block_counts_at_decision.patch")
    code, output = bench(project_copy, tmp_path / "out", ("zero",), "synthesis")
    assert code != 0
    reason = failure(output)
    assert reason.startswith("register ") and "at the rise of trng.CLK" in reason


# Limits of the bench's own checks, by delays put into a copy of the RTL

RTL = "block/rtl/gsb_pufblock.v"
CONTROL = "block/rtl/gsb_pufblock_control.v"
CALIBRATE = "block/rtl/gsb_trng_calibrate.v"
REFERENCE = "  gsb_refgen_1 reference (.RE_N(re_n), .VREF(vref));"
TRNG = "  gsb_trng_1 trng (.CLK(trng_clk), .TRIM(trim), .Q(trng_q));"
WORD_LINE = "  sg13g2_nand2_1 word_line_r0 (.A(rst_n), .B(row_select[0]), .Y(rwl_n[0]));"


def expect(code, output, reason):
    """A bench run passes where reason is None, and otherwise fails for reason."""
    if reason is None:
        assert code == 0, output[-3000:]
    else:
        assert code != 0
        assert reason in failure(output)


@pytest.mark.parametrize("delay, reason", [(40.0, None), (40.001, "after re_n fell")])
def test_reference_lead_of_10_ns_passes_and_1_ps_less_fails(project_copy, tmp_path, delay, reason):
    # re_n falls 50 ns before the first sense clock; delaying its fall leaves 10 ns or 9.999 ns.
    edit(project_copy, RTL, REFERENCE, f"  wire #(0, {delay}) re_n_late = re_n;\n"
         + REFERENCE.replace(".RE_N(re_n)", ".RE_N(re_n_late)"))
    expect(*bench(project_copy, tmp_path / "out"), reason)


def test_word_line_on_1_ps_less_than_a_clock_fails(project_copy, tmp_path):
    # The undelayed RTL turns the word line on exactly one clock before the sense clock.
    edit(project_copy, RTL, WORD_LINE, "  wire #(0.001) row_late = row_select[0];\n"
         + WORD_LINE.replace(".B(row_select[0])", ".B(row_late)"))
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert "word line 0 low only since 337.501 ns" in failure(output)


@pytest.mark.parametrize("delay, reason", [(10.5, None), (10.501, "after the rise of trng.CLK")])
def test_decision_2_ns_before_a_readout_edge_passes_and_1_ps_less_fails(project_copy, tmp_path,
                                                                        delay, reason):
    # The decision in the cycle of a start moves from 12.5 ns to 2 ns or 1.999 ns before the first
    # word line's edge. The model resolves in 1 ns here, so that the calibration still reads each
    # delayed decision at the next rising edge.
    edit(project_copy, RTL, TRNG, f"  wire #({delay}) trng_clk_late = trng_clk;\n"
         + TRNG.replace(".CLK(trng_clk)", ".CLK(trng_clk_late)"))
    edit(project_copy, "block/bench/gsb_trng_1_model.v", "RESOLUTION = 6.4;", "RESOLUTION = 1.0;")
    expect(*bench(project_copy, tmp_path / "out"), reason)


def test_decisions_in_consecutive_cycles_fail(project_copy, tmp_path):
    # trng_run high at every rising edge lets the latch decide in every cycle.
    edit(project_copy, CONTROL, "trng_enable && !trng_run && !start", "trng_enable && !start")
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert "in the cycle after the decision at 1250.000 ns" in failure(output)


@pytest.mark.parametrize("pattern, reason", [
    ("bits < 8'd120", "a share of ones of 0.4688, outside 0.5 +/- 0.031"),
    ("bits < 8'd121", None),
    ("bits < 8'd135", None),
    ("bits < 8'd136", "a share of ones of 0.5312, outside 0.5 +/- 0.031"),
])
def test_share_of_ones_just_inside_its_bound_passes_and_just_past_it_fails(project_copy, tmp_path,
                                                                           pattern, reason):
    # 4,096 delivered bits are 16 whole windows, so a bit set for the first n counts of each
    # window gives a share of n / 256 (1,920 and 2,176 ones lie past 0.5 +/- 0.031, 1,936 and
    # 2,160 inside).
    edit(project_copy, CALIBRATE, "          trng_bit <= decision;", f"          trng_bit <= {pattern};")
    expect(*bench(project_copy, tmp_path / "out"), reason)


def test_readout_after_the_coarse_search_fails(project_copy, tmp_path):
    edit(project_copy, "block/bench/gsb_pufblock_tb.v", "CALIBRATION_READOUT_CYCLE = 1300;",
         "CALIBRATION_READOUT_CYCLE = 4000;")
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert "readout 2 is not inside the coarse search: 6 coarse steps before it, 0 after" in failure(output)


def test_search_restarted_by_a_pause_fails(project_copy, tmp_path):
    edit(project_copy, CALIBRATE, """      else if (!deciding && !trng_run)
        primed <= 1'b0;
""", """      else if (!deciding && !trng_run) begin
        primed <= 1'b0;
        coarse <= FIRST_TRIAL;
        trial <= FIRST_TRIAL;
      end
""")
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert "readout 2: TRIM moved from coarse" in failure(output)


def test_reset_check_follows_the_start_code_of_the_rtl(project_copy, tmp_path):
    edit(project_copy, CALIBRATE, "START_FINE = 7'd23;", "START_FINE = 7'd24;")
    code, output = bench(project_copy, tmp_path / "out")
    assert code == 0, output[-3000:]


def test_reset_check_fails_on_another_start_code(tmp_path):
    code, output = bench(ROOT, tmp_path, ("zero",), "rtl", "BENCH_START_FINE=22")
    assert code != 0
    assert failure(output) == "TRIM in reset is coarse 32 and fine 23, not 32 and 22"


def test_bench_refuses_an_rtl_without_its_start_code(project_copy, tmp_path):
    edit(project_copy, CALIBRATE, "START_FINE = 7'd23;", "START_FINE = 7'h17;")
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert "bench: no START_FINE in" in output and "BENCH PASS" not in output


def model(tmp_path, *arguments):
    """The last line of the latch model's own bench, run with plusargs."""
    tools()
    program = tmp_path / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "block" / "bench"), "-o",
                               str(program), str(BLOCK_CASES / "trng_model_tb.v"),
                               str(ROOT / "block" / "bench" / "gsb_trng_1_model.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()[-1]


@pytest.mark.parametrize("arguments, violation", [
    ((), None),
    (("+low=10",), None),
    (("+low=9.999",), "CLK low for 9.999 ns"),
    (("+high=6.4",), None),
    (("+high=6.399",), "CLK high for 6.399 ns"),
    (("+lead=10",), None),
    (("+lead=9.999",), "TRIM changed 9.999 ns"),
])
def test_latch_model_checks_its_clock_and_trim_at_their_limits(tmp_path, arguments, violation):
    last = model(tmp_path, *arguments)
    if violation is None:
        # The trim changes at most 12.5 ns before each decision here.
        assert last == "MODEL CLEAN after 4 decisions, the last Q x"
    else:
        assert last.startswith(f"MODEL VIOLATION: {violation}")


@pytest.mark.parametrize("lead, known", [("25", True), ("24.999", False)])
def test_latch_model_decides_25_ns_after_a_trim_change_and_not_1_ps_sooner(tmp_path, lead, known):
    last = model(tmp_path, "+low=30", f"+lead={lead}")
    assert re.fullmatch(r"MODEL CLEAN after 4 decisions, the last Q " + ("[01]" if known else "x"), last)


# Generators

def test_generators_write_the_committed_includes(tmp_path):
    for script, committed in (("block/powerup.py", "block/powerup.vh"),
                              ("block/bench/trng_table.py", "block/bench/trng_table.vh")):
        output = tmp_path / (script.replace("/", "_") + ".vh")
        code, _, error = generator(script, "--output", output)
        assert code == 0, error
        assert output.read_text() == (ROOT / committed).read_text()


def test_powerup_values_follow_the_draws():
    # Each defparam's value is the sign of the draw in its comment, and POWERUP_BITS agrees.
    lines = (ROOT / "block" / "powerup.vh").read_text().splitlines()
    assert lines[0].startswith("// Generated by block/powerup.py")
    values = {}
    for line in lines:
        match = re.fullmatch(r"defparam dut\.bit_c(\d)_r(\d)\.POWERUP = 1'b([01]);  // ([+-]\d+\.\d\d) mV",
                             line)
        if match:
            column, row, value, draw = match.groups()
            assert int(value) == (float(draw) > 0)
            values[4 * int(row) + int(column)] = value
    assert sorted(values) == list(range(32))
    expected = "".join(values[index] for index in reversed(range(32)))
    assert f"localparam [31:0] POWERUP_BITS = 32'b{expected};" in lines


@pytest.mark.parametrize("name", ["none.cdl", "pufcell_garbled_width.cdl", "pufcell_no_pmos_pair.cdl",
                                  "pufcell_unequal_pair.cdl"])
def test_powerup_refuses_a_missing_or_garbled_cdl(tmp_path, name):
    output = tmp_path / "powerup.vh"
    code, _, error = generator("block/powerup.py", "--cdl", BLOCK_CASES / name, "--output", output)
    assert code == 1
    assert error.startswith("powerup: ") and len(error.splitlines()) == 1
    assert not output.exists()


@pytest.mark.parametrize("option, path", [
    ("--steps", BLOCK_CASES / "none.csv"),
    ("--noise", BLOCK_CASES / "none.csv"),
    ("--offsets", BLOCK_CASES / "none.csv"),
    ("--offsets", BLOCK_CASES / "offsets_one_sign.csv"),
    ("--steps", CASES / "trng_loop" / "loop_steps.csv"),
])
def test_trng_table_refuses_a_missing_or_unusable_table(tmp_path, option, path):
    output = tmp_path / "trng_table.vh"
    code, _, error = generator("block/bench/trng_table.py", option, path, "--output", output)
    assert code == 1
    assert error.startswith("trng_table: ") and len(error.splitlines()) == 1
    assert not output.exists()


# The register list of a gate-level netlist

def kit_models():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = sorted(path for path in ROOT.glob("cells/*/*.v") if path.name != "gsb_trng_1.v")
    return [*cells, ROOT / "block" / "bench" / "gsb_trng_1_model.v", kit / "sg13g2_stdcell.v"]


def registers(tmp_path, netlist):
    output = tmp_path / "registers.vh"
    code, _, error = generator("block/bench/registers.py", "--models", *kit_models(), "--netlist",
                               netlist, "--output", output)
    return code, error, output


def test_register_list_follows_the_latch_through_cells_registers_and_assigns(tmp_path):
    code, error, output = registers(tmp_path, BLOCK_CASES / "registers_chain.v")
    assert code == 0, error
    text = output.read_text()
    assert "localparam integer REGISTERS = 5;" in text
    assert "localparam integer CHECKED_REGISTERS = 4;" in text
    names = re.findall(r'^    \d+: checked_name = "(\S+) ', text, re.M)
    assert names == ["r_direct", "r_chain", "r_alias", "calibrate.ones[0]$_DFF_"]
    assert "  dut.\\calibrate.ones[0]$_DFF_ .D," in text.splitlines()
    assert "//   r_free (Q on free)" in text.splitlines()


@pytest.mark.parametrize("name, message", [
    ("none.v", "cannot read it"),
    ("registers_garbled.v", "connects its pins by position"),
    ("registers_no_latch.v", "0 instances of gsb_trng_1, not one"),
    ("registers_other_storage.v", "sg13g2_dlhq_1 is a storage cell that the check does not know"),
    ("registers_open_d.v", "register r_open has no net on its D"),
])
def test_register_list_refuses_a_netlist_it_cannot_check(tmp_path, name, message):
    code, error, output = registers(tmp_path, BLOCK_CASES / name)
    assert code == 1
    assert error.startswith("registers: ") and len(error.splitlines()) == 1 and message in error
    assert not output.exists()


def test_register_list_refuses_a_netlist_cut_short(tmp_path):
    text = (BLOCK_CASES / "registers_chain.v").read_text()
    netlist = tmp_path / "cut.v"
    netlist.write_text(text[:text.index("endmodule")])
    code, error, output = registers(tmp_path, netlist)
    assert code == 1 and "module gsb_pufblock has no endmodule" in error
    assert not output.exists()
