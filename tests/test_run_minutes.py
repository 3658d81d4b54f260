# ============================================================================
# test_run_minutes.py  Bench minutes from run folder times
# ============================================================================

import os

import pytest

from scripts import run_minutes


def make_run(folder, start, stop, files=("run.sp", "run.log")):
    folder.mkdir(parents=True)
    for index, name in enumerate(files):
        path = folder / name
        path.write_text("x\n")
        stamp = start if index == 0 else stop
        os.utime(path, (stamp, stamp))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_minutes_sum_over_runs(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "read" / "tt", 1000, 1600)
    make_run(spec / "read" / "ss_cold", 2000, 2900)
    make_run(spec / "margin" / "tt_sample_1", 5000, 5030)
    benches = run_minutes.bench_minutes(spec)
    assert benches["read"] == pytest.approx((25.0, 2))
    assert benches["margin"] == pytest.approx((0.5, 1))


def test_run_spans_first_to_last_file_in_any_order(tmp_path):
    early_last = tmp_path / "a"
    make_run(early_last, 100, 40, files=("run.log", "run.sp"))
    assert run_minutes.run_seconds(early_last) == pytest.approx(60)

    nested = tmp_path / "b"
    make_run(nested, 10, 20)
    (nested / "sub").mkdir()
    (nested / "sub" / "late.log").write_text("x\n")
    os.utime(nested / "sub" / "late.log", (250, 250))
    assert run_minutes.run_seconds(nested) == pytest.approx(240)


def test_table_totals(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "offset" / "tt_sample_1", 0, 120)
    make_run(spec / "offset" / "tt_sample_2", 0, 60)
    text = run_minutes.table(run_minutes.bench_minutes(spec))
    assert text.splitlines()[1].split() == ["offset", "2", "3.0"]
    assert text.splitlines()[-1].split() == ["total", "2", "3.0"]


# ----------------------------------------------------------------------------
# Missing or broken inputs
# ----------------------------------------------------------------------------
def test_missing_folder_fails(tmp_path):
    with pytest.raises(run_minutes.RunError):
        run_minutes.bench_minutes(tmp_path / "spec")
    assert run_minutes.main([str(tmp_path)]) == 1


def test_run_without_log_fails(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "read" / "tt", 0, 10, files=("run.sp",))
    with pytest.raises(run_minutes.RunError, match="1 files"):
        run_minutes.bench_minutes(spec)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "read").mkdir(parents=True)
    with pytest.raises(run_minutes.RunError, match="no run folders"):
        run_minutes.bench_minutes(tmp_path / "spec")
