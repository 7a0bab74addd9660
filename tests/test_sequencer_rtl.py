"""Tests of the sequencer testbench"""

import os
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
RTL = os.path.join(ROOT, "rtl", "slot_sequencer.sv")
MODEL = os.path.join(ROOT, "rtl", "model", "modrail_model.sv")
BENCH = os.path.join(ROOT, "benches", "logic", "logic_tb.sv")


def run_bench(rtl_path, tmp_path):
    image = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_tb", str(rtl_path), MODEL, BENCH],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return result.stdout.splitlines()


def mutant(tmp_path, old, new):
    with open(RTL) as handle:
        text = handle.read()
    assert text.count(old) == 1, f"mutation site not found once: {old!r}"
    path = tmp_path / "slot_sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def test_sequencer_passes(tmp_path):
    print("sequencer RTL against its testbench")
    lines = run_bench(RTL, tmp_path)
    assert "logic.failures = 0" in lines, "\n".join(lines[-20:])


@pytest.mark.parametrize("old, new", [
    # READY one edge early
    ("HOLD_CYCLES - 3", "HOLD_CYCLES - 4"),
    # slot 1 without its break after the hold
    ("      slot_fall   <= 4'b0000;\n", "      slot_fall   <= decode(channel);\n"),
    # switches opened by the clock, not at once
    ("  always_ff @(posedge clk or negedge released) begin\n    if (!released) begin\n",
     "  always_ff @(posedge clk) begin\n    if (!released) begin\n"),
    # a warm reset repeats the hold
    ("  always_ff @(posedge clk or negedge bias_ok) begin\n    if (!bias_ok) hold_done",
     "  always_ff @(posedge clk or negedge released) begin\n    if (!released) hold_done"),
])
def test_broken_sequencer_fails(tmp_path, old, new):
    print(f"mutated sequencer: {new.strip()[:60]}")
    lines = run_bench(mutant(tmp_path, old, new), tmp_path)
    assert "logic.failures = 0" not in lines
    assert any(line.startswith("FAIL") for line in lines)
