import pytest

import multiphase_corners

MET = {"phase_a_deg": 60.2, "phase_ba_deg": 90.1, "phase_b_deg": 150.3, "gain_a_db": 0.01, "gain_b_db": 0.13,
       "thd_b_pct": 0.96, "vcm_ripple_mv": 0.16, "cal_time_us": 124.0, "cal_error": 0, "code_a": 18, "code_b": 21}


def write_run(folder, name, figures):
    run = folder / "spec" / "cal_multi" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_each_pair_is_judged_against_its_own_targets():
    assert multiphase_corners.misses(MET, 6090) == []
    both_at_90 = dict(MET, phase_a_deg=90.2, phase_b_deg=180.3)
    assert multiphase_corners.misses(both_at_90, 9090) == []
    assert multiphase_corners.misses(both_at_90, 6090) == ["phase_a_deg 90.2", "phase_b_deg 180.3"]


@pytest.mark.parametrize("name, value", [("gain_b_db", -1.2), ("thd_b_pct", 3.1), ("vcm_ripple_mv", 0.207), ("cal_time_us", 151),
                                         ("cal_error", 1), ("phase_ba_deg", 84.9)])
def test_a_limit_missed(name, value):
    assert multiphase_corners.misses(dict(MET, **{name: value}), 6090) == [f"{name} {value:g}"]


def test_missing_figures_are_misses():
    figures = dict(MET)
    del figures["phase_b_deg"]
    assert "no phase_b_deg" in multiphase_corners.misses(figures, 6090)


def test_run_folders_give_corner_and_pair(tmp_path):
    write_run(tmp_path, "slow_cold_targets_9060.0", MET)
    write_run(tmp_path, "tt", MET)
    assert [(corner, targets) for corner, targets, _ in multiphase_corners.runs([tmp_path])] == [
        ("slow_cold", 9060), ("tt", 6090)]


def test_table_and_exit_status(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, "fast_cold_targets_6060.0", dict(MET, phase_ba_deg=60.1, phase_b_deg=120.4))
    monkeypatch.setattr("sys.argv", ["multiphase_corners.py", str(tmp_path)])
    assert multiphase_corners.main() == 0
    assert "fast_cold" in capsys.readouterr().out
    write_run(tmp_path, "fast_cold_targets_9090.0", {})
    assert multiphase_corners.main() == 1
    assert "missed: no phase_a_deg" in capsys.readouterr().out


def test_no_runs_fail(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["multiphase_corners.py", str(tmp_path)])
    assert multiphase_corners.main() == 1
