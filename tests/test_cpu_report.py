"""Bench time report tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_report  # noqa: E402


def run_folder(root, bench, corner, text, elapsed):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    log = folder / "command.log"
    command.write_text("python3 -m benches.x\n")
    log.write_text(text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + elapsed, 1000.0 + elapsed))


def test_printed_cpu_time_wins_over_elapsed_time(tmp_path):
    run_folder(tmp_path, "loop", "typical", "* cpu_seconds = 100\nlocked = 1\n* cpu_seconds = 6000\n", 3000.0)
    run_folder(tmp_path, "dco", "typical", "unit_mhz = 0.6\n", 120.0)
    totals = cpu_report.bench_minutes(tmp_path)
    assert totals["loop"][0] == pytest.approx(100.0)
    assert totals["loop"][2] == {"printed"}
    assert totals["dco"][0] == pytest.approx(2.0)
    assert totals["dco"][2] == {"elapsed"}


def test_runs_of_one_bench_add_up(tmp_path):
    run_folder(tmp_path, "model", "typical", "* cpu_seconds = 600\n", 10.0)
    run_folder(tmp_path, "model", "slow", "no time printed\n", 300.0)
    minutes, runs, sources = cpu_report.bench_minutes(tmp_path)["model"]
    assert minutes == pytest.approx(15.0)
    assert runs == 2 and sources == {"printed", "elapsed"}


def test_a_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "tdc" / "fast"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(SystemExit):
        cpu_report.bench_minutes(tmp_path)
