import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, need

BLOCK_CASES = CASES / "block"
MAKEFILE = ("block", "bench", "Makefile")
OFFSETS = ("zero", "positive", "negative")


def tools():
    for tool in ("make", "iverilog", "vvp"):
        need(tool)


def bench(root, out, offsets=("zero",)):
    """The RTL bench of a project tree at each named offset: (exit code, output)."""
    tools()
    result = subprocess.run(["make", "-s", "-f", str(root.joinpath(*MAKEFILE)), "rtl",
                             f"OFFSETS={' '.join(offsets)}", f"BENCH_OUT={out}"],
                            cwd=root, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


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

def test_rtl_bench_passes_at_each_offset(tmp_path):
    code, output = bench(ROOT, tmp_path, OFFSETS)
    assert code == 0, output[-3000:]
    for offset in OFFSETS:
        log = (tmp_path / f"rtl_{offset}.log").read_text().splitlines()
        assert log[-1] == "BENCH PASS"
        assert sum(line.endswith("32 bits match powerup.vh") for line in log) == 3
        assert any(re.search(r"ones in 4096 delivered bits, a share of 0\.\d{4}", line) for line in log)


@pytest.mark.parametrize("patch, reason", [
    ("block_bit_lines_swapped.patch", "readout 1: bits 31 to 0 read"),
    ("block_load_with_sense_clock.patch", "an output of the block is unknown"),
    ("block_word_line_with_sense_clock.patch", "sense_c0.CLK rose at 362.500 ns with 0 word lines low"),
    ("block_trng_runs_during_readout.patch", "which has a readout edge"),
    ("block_trng_clock_not_inverted.patch", "trng.CLK is not parked high in reset"),
])
def test_fault_makes_the_bench_fail(project_copy, tmp_path, patch, reason):
    fault = ROOT / "tests" / "faults" / patch
    assert fault.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=project_copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, output = bench(project_copy, tmp_path / "out")
    assert code != 0
    assert reason in failure(output)


# Limits of the bench's own checks, by delays put into a copy of the RTL

RTL = "block/rtl/gsb_pufblock.v"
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
    # word line's edge.
    edit(project_copy, RTL, TRNG, f"  wire #({delay}) trng_clk_late = trng_clk;\n"
         + TRNG.replace(".CLK(trng_clk)", ".CLK(trng_clk_late)"))
    expect(*bench(project_copy, tmp_path / "out"), reason)


@pytest.mark.parametrize("arguments, violation", [
    ((), None),
    (("+low=10",), None),
    (("+low=9.999",), "CLK low for 9.999 ns"),
    (("+high=5.4",), None),
    (("+high=5.399",), "CLK high for 5.399 ns"),
    (("+lead=10",), None),
    (("+lead=9.999",), "TRIM changed 9.999 ns"),
])
def test_latch_model_checks_its_clock_and_trim_at_their_limits(tmp_path, arguments, violation):
    tools()
    program = tmp_path / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "block" / "bench"), "-o",
                               str(program), str(BLOCK_CASES / "trng_model_tb.v"),
                               str(ROOT / "block" / "bench" / "gsb_trng_1_model.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    last = result.stdout.splitlines()[-1]
    if violation is None:
        assert last == "MODEL CLEAN after 4 decisions"
    else:
        assert last.startswith(f"MODEL VIOLATION: {violation}")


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
