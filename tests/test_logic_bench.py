"""Tests of the logic bench, the reset test and their runner"""

import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
RTL = os.path.join(ROOT, "rtl", "slot_sequencer.sv")
MODEL = os.path.join(ROOT, "rtl", "model", "modrail_model.sv")
LOGIC_BENCH = os.path.join(ROOT, "benches", "logic", "logic_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")
NETLIST = os.path.join(ROOT, "build", "rtl", "slot_sequencer.v")
RUNNER = os.path.join(ROOT, "scripts", "logic_bench.sh")


def simulate(top, files, tmp_path):
    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *files],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def failures(lines):
    counts = [int(match.group(1)) for line in lines if (match := re.fullmatch(r"logic\.failures = (\d+)", line))]
    assert len(counts) == 1, "the logic bench did not reach its end:\n" + "\n".join(lines[-10:])
    return counts[0]


def unknowns(lines):
    counts = [int(match.group(1)) for line in lines
              if (match := re.fullmatch(r"reset_tb: (\d+) unknown outputs after reset", line))]
    assert len(counts) == 1, "the reset test did not reach its end:\n" + "\n".join(lines[-10:])
    return counts[0]


def mutant(tmp_path, *edits):
    with open(RTL) as handle:
        text = handle.read()
    for old, new in edits:
        assert text.count(old) == 1, f"mutation site not found once: {old!r}"
        text = text.replace(old, new)
    path = tmp_path / "slot_sequencer.sv"
    path.write_text(text)
    return str(path)


def run_runner(tmp_path, *arguments, **environment):
    result = subprocess.run(["bash", RUNNER, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), **environment))
    return result.returncode, result.stdout.splitlines(), result.stderr


def test_logic_bench_passes(tmp_path):
    print("logic bench on the RTL")
    lines = simulate("logic_tb", [RTL, MODEL, LOGIC_BENCH], tmp_path)
    assert failures(lines) == 0, "\n".join(line for line in lines if line.startswith("FAIL"))
    checks = int(next(re.match(r"logic_tb: (\d+) checks", line).group(1)
                      for line in lines if re.match(r"logic_tb: \d+ checks", line)))
    assert checks > 1500


# Each mutant must be counted, with the failure that names its slip
@pytest.mark.parametrize("edits, message", [
    pytest.param([("HOLD_CYCLES - 3", "HOLD_CYCLES - 2")],
                 "power-on: READY on edge 98, expected 97", id="hold_one_edge_long"),
    pytest.param([("  always_ff @(posedge clk or negedge bias_ok) begin\n    if (!bias_ok) hold_done",
                   "  always_ff @(posedge clk or negedge clear_n) begin\n    if (!clear_n) hold_done")],
                 "warm reset: READY not up", id="warm_reset_repeats_hold"),
    pytest.param([("      if (channel == 2'd3) short_slots <= mode_sync[1];\n", "      short_slots <= mode_sync[1];\n")],
                 "slot 3 of 8 periods", id="slot_1us_taken_in_frame"),
    pytest.param([("always_ff @(posedge clk or negedge released) begin\n    if (!released) begin\n",
                   "always_ff @(posedge clk) begin\n    if (!released) begin\n"),
                  ("always_ff @(negedge clk or negedge released) begin",
                   "always_ff @(negedge clk) begin")],
                 "after RST_N with the clock stopped", id="reset_waits_for_clock"),
    pytest.param([("assign clear_n = rst_n & bias_ok & ~stop;", "assign clear_n = rst_n & ~stop;")],
                 "at once after BIAS_OK falls", id="bias_ok_leaves_slot_flops"),
    pytest.param([("      on_rise     <= 4'b0000;\n      first_rise  <= 1'b1;\n      drive1_rise <= channel_next",
                   "      on_rise     <= decode(channel_next);\n      first_rise  <= 1'b1;\n      drive1_rise <= channel_next")],
                 "with drive 1 eq 1", id="switch_closes_in_phase_b"),
    pytest.param([("  assign sel   = slot_rise & slot_fall;",
                   "  logic pulse = 1'b0;\n  initial begin\n    #50060 pulse = 1'b1;\n    #0 pulse = 1'b0;\n  end\n"
                   "  assign sel   = (slot_rise & slot_fall) ^ {3'b000, pulse};")],
                 "zero-width glitch on sel[0]", id="zero_width_glitch"),
    pytest.param([("  assign ready = running;", "  assign ready = 1'b0;")],
                 "A while READY is low", id="ready_never_up"),
    pytest.param([("      on_rise     <= decode(channel);\n", "      on_rise     <= 4'b0000;\n")],
                 "OUT1 at 0.97", id="switches_never_close"),
    pytest.param([("      slot_fall   <= decode(channel);\n", "      slot_fall   <= slot_rise;\n")],
                 "sel 0101 on 0100 together", id="falling_register_copies_rising"),
    pytest.param([("assign clear_n = rst_n & bias_ok & ~stop;", "assign clear_n = rst_n & bias_ok;")],
                 "STOP in phase A of slot 2 of 8 periods, clock stopped high, at once", id="stop_ignored"),
    pytest.param([("      drive1_rise <= start;\n", "      drive1_rise <= 1'b0;\n")],
                 "phase B", id="slot_1_without_drive"),
])
def test_logic_bench_counts_mutants(tmp_path, edits, message):
    print(f"logic bench on a mutant, expecting '{message}'")
    lines = simulate("logic_tb", [mutant(tmp_path, *edits), MODEL, LOGIC_BENCH], tmp_path)
    assert failures(lines) > 0
    assert any(line.startswith("FAIL at ") and message in line for line in lines), \
        "\n".join(line for line in lines if line.startswith("FAIL"))[:4000]


def test_reset_test_passes_on_rtl(tmp_path):
    print("reset test on the RTL")
    assert unknowns(simulate("reset_tb", [RTL, RESET_BENCH], tmp_path)) == 0


def test_reset_test_counts_unreset_flop(tmp_path):
    # Without its reset value, slot_fall leaves SEL1 unknown until a falling edge after the release
    print("reset test on the RTL with slot_fall left out of the reset")
    rtl = mutant(tmp_path, ("      slot_fall   <= 4'b0001;\n", ""))
    lines = simulate("reset_tb", [rtl, RESET_BENCH], tmp_path)
    assert unknowns(lines) == 6
    assert sum("sel[0] is x" in line for line in lines) == 6


def netlist_files():
    if not os.path.isfile(NETLIST):
        pytest.fail(f"{NETLIST} is missing: run make rtl first")
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                         "verilog")
    return [NETLIST, os.path.join(cells, "sg13g2_stdcell.v"), os.path.join(cells, "sg13g2_udp.v")]


def test_runner_prints_both_figures(tmp_path):
    print("runner on the project")
    netlist_files()
    status, lines, errors = run_runner(tmp_path)
    assert status == 0, errors[-2000:]
    assert len(lines) == 2, lines
    assert lines[0] == "failures = 0"
    assert re.fullmatch(r"reset_unknowns = \d+", lines[1])


def test_reset_test_passes_on_netlist(tmp_path):
    print("reset test on the synthesised netlist")
    assert unknowns(simulate("reset_tb", netlist_files() + [RESET_BENCH], tmp_path)) == 0


@pytest.mark.xfail(strict=True, reason="RST_N alone does not clear hold_done, so after a power-up with BIAS_OK "
                   "already high the netlist's outputs go unknown once the clock runs")
def test_reset_without_power_on_passes_on_netlist(tmp_path):
    print("reset test on the synthesised netlist, RST_N alone from power-up")
    assert unknowns(simulate("reset_tb", ["-DWITHOUT_POWER_ON"] + netlist_files() + [RESET_BENCH], tmp_path)) == 0


def test_runner_sums_both_reset_runs(tmp_path):
    print("runner with a mutant that leaves SEL1 unknown on the RTL")
    netlist_count = unknowns(simulate("reset_tb", netlist_files() + [RESET_BENCH], tmp_path))
    rtl = mutant(tmp_path, ("      slot_fall   <= 4'b0001;\n", ""))
    status, lines, errors = run_runner(tmp_path, "--rtl", rtl)
    assert status == 0, errors[-2000:]
    assert f"reset_unknowns = {6 + netlist_count}" in lines
    assert "reset test: 6 unknown outputs on the RTL" in errors


def test_runner_counts_netlist_failures(tmp_path):
    # ON3 is rewired to slot_fall[2] alone, so it closes in phase B while EQ is high
    print("runner with a netlist whose ON3 gate reads slot_fall[2] twice")
    netlist_files()
    with open(NETLIST) as handle:
        text = handle.read()
    pins = re.findall(r"\.[A-Z]+\(on_rise\[2\]\)", text)
    gate_pins = [pin for pin in pins if not pin.startswith(".Q(")]
    assert len(gate_pins) == 1, pins
    broken = tmp_path / "slot_sequencer.v"
    broken.write_text(text.replace(gate_pins[0], gate_pins[0].replace("on_rise", "slot_fall")))
    status, lines, errors = run_runner(tmp_path, "--netlist", str(broken))
    assert status == 0, errors[-2000:]
    assert re.search(r"logic bench on the RTL: \d+ checks, 0 failures", errors), errors[-2000:]
    assert re.search(r"logic bench on the netlist: \d+ checks, [1-9]\d* failures", errors), errors[-2000:]
    assert lines[0] != "failures = 0"


def test_runner_fails_without_netlist(tmp_path):
    print("runner with a missing netlist")
    status, lines, errors = run_runner(tmp_path, "--netlist", str(tmp_path / "slot_sequencer.v"))
    assert status != 0
    assert lines == []
    assert "missing" in errors


def test_runner_fails_on_stale_netlist(tmp_path):
    print("runner with a transistor netlist that is not the Verilog netlist's circuit")
    stale = os.path.join(HERE, "cases", "logic_stale_netlist.spice")
    status, lines, errors = run_runner(tmp_path, SIGNOFF_NETLIST=stale)
    assert status != 0
    assert lines == []
    assert "does not hold the cells" in errors


def test_runner_fails_when_bench_stops_early(tmp_path):
    print("runner with a bench that stops at 5 us")
    rtl = mutant(tmp_path, ("\nendmodule", "\n  initial #5000 $finish;\n\nendmodule"))
    status, lines, errors = run_runner(tmp_path, "--rtl", rtl)
    assert status != 0
    assert lines == []
    assert "stop early" in errors


def test_runner_fails_on_garbled_figure(tmp_path):
    print("runner with a garbled figure line")
    rtl = mutant(tmp_path, ("\nendmodule", '\n  initial begin\n    #5000 $display("logic.failures = none");\n'
                                           "    $finish;\n  end\n\nendmodule"))
    status, lines, errors = run_runner(tmp_path, "--rtl", rtl)
    assert status != 0
    assert lines == []
    assert "garbled" in errors


def test_runner_fails_on_compile_error(tmp_path):
    print("runner with RTL that does not compile")
    rtl = mutant(tmp_path, ("  assign sel   = slot_rise & slot_fall;", "  assign sel   = slot_rise & ;"))
    status, lines, errors = run_runner(tmp_path, "--rtl", rtl)
    assert status != 0
    assert lines == []
    assert "did not compile" in errors
