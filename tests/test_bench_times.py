import os

import pytest

import bench_times


def make_run(folder, start, end, post_end=None, command=False):
    folder.mkdir(parents=True)
    first, log = ("command.log.cmd", "command.log") if command else ("run.log.cmd", "run.log")
    (folder / first).write_text("x")
    (folder / log).write_text("x")
    os.utime(folder / first, (start, start))
    os.utime(folder / log, (end, end))
    if post_end is not None:
        (folder / "post.log").write_text("x")
        os.utime(folder / "post.log", (post_end, post_end))


def test_slowest_run_of_each_bench_in_both_orders(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "cal" / "tt", 1000, 1120)
    make_run(spec / "cal" / "fast_cold", 1000, 1600, post_end=1630)
    make_run(spec / "model" / "slow_hot", 2000, 2480, command=True)
    make_run(spec / "model" / "tt", 2000, 2300, command=True)
    times = bench_times.bench_times(spec)
    assert max(times["cal"]) == (630, "fast_cold")
    assert max(times["model"]) == (480, "slow_hot")
    assert sorted(seconds for seconds, _ in times["cal"]) == [120, 630]


def test_run_without_a_log_fails(tmp_path):
    folder = tmp_path / "spec" / "cal" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "spec")


def test_missing_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["bench_times.py", str(tmp_path / "nothing")])
    assert bench_times.main() == 1
    assert "is not a folder" in capsys.readouterr().err
