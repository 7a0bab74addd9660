"""Tests of the bench time collector"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
SCRIPT = os.path.join(HERE, "..", "scripts", "bench_times.py")

import bench_times  # noqa: E402


def make_run(spec, bench, run, wall, cpu_lines):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("title\n.end\n")
    log.write_text("No. of Data Rows : 10\n" + "".join(f"Total analysis time (seconds) = {value}\n" for value in cpu_lines))
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + wall, 1000.0 + wall))
    return folder


def test_known_times(tmp_path):
    print("two runs with known wall and CPU times")
    make_run(tmp_path, "frame", "typ", 420.0, ["400.5"])
    make_run(tmp_path, "loop", "slow_cold", 30.0, ["12", "9.5"])
    folders = bench_times.run_folders(str(tmp_path))
    assert [(bench, run) for bench, run, _ in folders] == [("frame", "typ"), ("loop", "slow_cold")]
    assert bench_times.run_time(folders[0][2]) == pytest.approx((420.0, 400.5))
    assert bench_times.run_time(folders[1][2]) == pytest.approx((30.0, 21.5))


def test_command_bench(tmp_path):
    print("a command bench is timed from its command line to its log")
    folder = tmp_path / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 scripts/model_bench.py\n")
    (folder / "command.log").write_text("model: done\n")
    os.utime(folder / "command.log.cmd", (2000.0, 2000.0))
    os.utime(folder / "command.log", (2600.0, 2600.0))
    folders = bench_times.run_folders(str(tmp_path))
    assert [(bench, run) for bench, run, _ in folders] == [("model", "typ")]
    assert bench_times.run_time(folders[0][2]) == (pytest.approx(600.0), None)


def test_no_cpu_line(tmp_path):
    print("a deck that asks for no CPU time gives none, not zero")
    folder = make_run(tmp_path, "refbuf", "typ", 3.0, [])
    assert bench_times.run_time(str(folder)) == (pytest.approx(3.0), None)


def test_script_prints_rows(tmp_path):
    print("script prints a row a run")
    make_run(tmp_path, "frame", "typ/1", 500.0, ["480"])
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "frame | typ/1 | 500 | 480" in result.stdout


@pytest.mark.parametrize("damage", ["no_log", "garbled", "reversed", "empty"])
def test_bad_input_fails(tmp_path, damage):
    print(f"bad input: {damage}")
    if damage != "empty":
        folder = make_run(tmp_path, "frame", "typ", 100.0, ["90"])
        if damage == "no_log":
            (folder / "run.log").unlink()
        elif damage == "garbled":
            with open(folder / "run.log", "a") as handle:
                handle.write("Total analysis time (seconds) = lots\n")
            os.utime(folder / "run.log", (1100.0, 1100.0))
        else:
            os.utime(folder / "run.log", (900.0, 900.0))
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
