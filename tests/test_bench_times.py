# ============================================================================
# test_bench_times.py   Run times of the benches of a sign-off run
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import bench_times  # noqa: E402


def make_run(folder, start, end, post=None):
    folder.mkdir(parents=True)
    for name, moment in (("run.log.cmd", start), ("run.log", end), ("post.log", post)):
        if moment is not None:
            path = folder / name
            path.write_text("x\n")
            os.utime(path, (moment, moment))


def test_runs_add_up_per_bench_and_the_post_counts(tmp_path):
    make_run(tmp_path / "offset" / "tt_sample_1", 1000, 1060)
    make_run(tmp_path / "offset" / "tt_sample_2", 1000, 1030, post=1090)
    make_run(tmp_path / "ac" / "tt", 2000, 2003)
    times = bench_times.bench_times(tmp_path)
    assert times["offset"] == (2, 150, 90)
    assert times["ac"] == (1, 3, 3)


def test_table_puts_the_longest_bench_first(tmp_path):
    make_run(tmp_path / "ac" / "tt", 0, 20)
    make_run(tmp_path / "eye" / "tt", 0, 600)
    result = subprocess.run([sys.executable, str(SCRIPTS / "bench_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()
    assert rows[2] == "| eye | 1 | 10.0 | 600 |"
    assert rows[3] == "| ac | 1 | 0.3 | 20 |"
    assert rows[4] == "| all | 2 | 10.3 | |"


def test_command_bench_counts_its_own_log(tmp_path):
    folder = tmp_path / "logic_flow" / "tt"
    folder.mkdir(parents=True)
    for name, moment in (("command.log.cmd", 100), ("command.log", 220)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (moment, moment))
    assert bench_times.bench_times(tmp_path)["logic_flow"] == (1, 120, 120)


def test_run_ending_before_it_starts_fails(tmp_path):
    make_run(tmp_path / "ac" / "tt", 100, 50)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path / "none")
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPTS / "bench_times.py"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
