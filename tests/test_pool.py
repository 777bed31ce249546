import io
import os

import pytest

from index_sigma.spice import pool


def square(value):
    return value * value


def fail_on_three(value):
    if value == 3:
        raise ValueError("job 3 failed")
    return value


def run_folder(_):
    return str(pool.engine().run_folder), os.getpid(), os.environ["OMP_NUM_THREADS"]


def test_results_come_back_in_job_order(tmp_path, monkeypatch):
    monkeypatch.setenv("INDEX_SIGMA_WORKERS", "3")
    log = io.StringIO()
    assert pool.run([(square, (value,)) for value in range(10)], tmp_path, "squares", log) == \
        [value * value for value in range(10)]
    assert log.getvalue().splitlines()[-1].startswith("squares: 10/10 jobs")


def test_a_failed_job_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("INDEX_SIGMA_WORKERS", "2")
    with pytest.raises(ValueError, match="job 3 failed"):
        pool.run([(fail_on_three, (value,)) for value in range(6)], tmp_path, "jobs", io.StringIO())


def test_each_worker_has_its_own_run_folder_and_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("INDEX_SIGMA_WORKERS", "2")
    rows = pool.run([(run_folder, (index,)) for index in range(4)], tmp_path, "folders",
                    io.StringIO())
    folders = {pid: folder for folder, pid, _ in rows}
    assert len(set(folders.values())) == len(folders)
    for pid, folder in folders.items():
        assert folder == str(tmp_path.resolve() / f"worker-{pid}")
    assert {threads for _, _, threads in rows} == {"1"}


@pytest.mark.parametrize("total, lines", [(1, 1), (3, 3), (20, 20), (21, 21), (40, 20),
                                          (100, 20), (101, 21)])
def test_progress_lines_are_limited_by_count(total, lines):
    assert sum(pool.progress_due(done, total) for done in range(1, total + 1)) == lines


def test_last_job_always_has_a_progress_line():
    assert pool.progress_due(101, 101)
    assert not pool.progress_due(99, 101)


def test_worker_count_defaults_to_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("INDEX_SIGMA_WORKERS", raising=False)
    assert pool.workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("INDEX_SIGMA_WORKERS", "3")
    assert pool.workers() == 3


@pytest.mark.parametrize("count", ["0", "-2", "two", "1.5"])
def test_bad_worker_count_fails(count, monkeypatch):
    monkeypatch.setenv("INDEX_SIGMA_WORKERS", count)
    with pytest.raises(ValueError, match="INDEX_SIGMA_WORKERS"):
        pool.workers()
