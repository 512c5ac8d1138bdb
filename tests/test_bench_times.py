import os
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "doc" / "runs" / "bench_times.py"


def run_folder(spec, bench, name, start, end, files=("run.log", "post.log")):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("* deck\n")
    os.utime(deck, (start, start))
    for number, file in enumerate(files):
        path = folder / file
        path.write_text("log\n")
        moment = end - (len(files) - 1 - number)
        os.utime(path, (moment, moment))


def times(*argv):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], capture_output=True, text=True)


def rows(text):
    return {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()[1:]}


def test_core_time_by_testbench_and_kind(tmp_path):
    # the newest file ends a run: post.log at start + 30 s and start + 50 s
    run_folder(tmp_path, "reset", "tt", 1000, 1030)
    run_folder(tmp_path, "reset", "slow", 1000, 1050)
    run_folder(tmp_path, "spread", "tt_sample_1", 2000, 2029)
    run_folder(tmp_path, "ac", "tt_temp_70", 3000, 3006, files=("run.log",))
    result = times(tmp_path)
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert found["reset", "corners"] == ["2", "80", "40.0"]
    assert found["spread", "samples"] == ["1", "29", "29.0"]
    assert found["ac", "swept"] == ["1", "6", "6.0"]
    assert found["all", "4"] == ["115"]


def test_no_run_folders_fails(tmp_path):
    result = times(tmp_path)
    assert result.returncode == 1
    assert "no run folders" in result.stderr


def test_missing_folder_fails(tmp_path):
    assert times(tmp_path / "none").returncode == 1
