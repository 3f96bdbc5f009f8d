import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_time  # noqa: E402

START = 1_800_000_000


def run_folder(top, relative, seconds, log="run.log"):
    folder = top / relative
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("deck\n")
    os.utime(deck, (START, START))
    end = folder / log
    end.write_text("log\n")
    os.utime(end, (START + seconds, START + seconds))
    return folder


def test_known_sums(tmp_path):
    run_folder(tmp_path, "dinsplit/spec/sparam/tt", 60)
    run_folder(tmp_path, "dinsplit/spec/sparam/ss_hot", 120)
    run_folder(tmp_path, "dinsplit/spec/model/tt", 30, log="command.log")
    totals = run_time.summed(tmp_path)
    assert totals == {"sparam": pytest.approx(180), "model": pytest.approx(30)}


def test_end_before_start_is_not_negative(tmp_path):
    # the later of the two files ends the run, whichever it is
    folder = run_folder(tmp_path, "dinsplit/spec/feed/tt", 45)
    os.utime(folder / "run.sp", (START + 90, START + 90))
    assert run_time.summed(tmp_path)["feed"] == pytest.approx(45)


def test_link_to_an_old_file_does_not_count(tmp_path):
    folder = run_folder(tmp_path, "dinsplit/spec/function/tt", 100)
    old = tmp_path / "logic.vvp"
    old.write_text("compiled\n")
    os.utime(old, (START - 10_000, START - 10_000))
    (folder / "cosim1").symlink_to(old)
    os.utime(folder / "cosim1", (START + 1, START + 1), follow_symlinks=False)
    assert run_time.summed(tmp_path)["function"] == pytest.approx(100)


def test_folders_outside_a_bench_are_left_out(tmp_path):
    run_folder(tmp_path, "dinsplit/spec/sparam/tt", 60)
    run_folder(tmp_path, "dinsplit/faults/fault_circuit", 5000)
    assert run_time.summed(tmp_path) == {"sparam": pytest.approx(60)}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_time.RunTimeError, match="no folder"):
        run_time.summed(tmp_path / "absent")


def test_no_run_fails(tmp_path):
    (tmp_path / "dinsplit" / "spec").mkdir(parents=True)
    with pytest.raises(run_time.RunTimeError, match="no bench run"):
        run_time.summed(tmp_path)


def test_lone_log_fails(tmp_path):
    folder = tmp_path / "dinsplit/spec/ripple/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("log\n")
    with pytest.raises(run_time.RunTimeError, match="fewer than two"):
        run_time.summed(tmp_path)
