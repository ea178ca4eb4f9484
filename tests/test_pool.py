"""Transient budget and worker count."""

import pytest

from taprow.kit import open_kit
from taprow.spice.pool import Budget, BudgetError, Pool, check_peaks, fits, worker_count

GIB = 1 << 30


def test_budget_takes_its_cap():
    print("budget: 100 transients in two takes reach the cap exactly")
    budget = Budget("tables", 100)
    budget.take(60, "first")
    budget.take(40, "second")
    assert budget.used == 100


def test_budget_fails_one_past_cap():
    print("budget: one transient past the cap fails and is not counted")
    budget = Budget("tables", 100)
    budget.take(100)
    with pytest.raises(BudgetError, match="tables"):
        budget.take(1, "one more")
    assert budget.used == 100

    fresh = Budget("constraints", 100)
    with pytest.raises(BudgetError):
        fresh.take(101)
    assert fresh.used == 0


def test_budget_rejects_negative():
    print("budget: a negative count fails")
    with pytest.raises(ValueError):
        Budget("tables", 100).take(-1)


def test_workers_bound_by_cores():
    print("worker_count: 4 cores and room for 10 runs gives 4")
    assert worker_count(GIB, cores=4, available=10 * GIB) == 4


def test_workers_bound_by_memory():
    print("worker_count: 8 cores and room for 3 runs gives 3")
    assert worker_count(GIB, cores=8, available=3 * GIB + GIB // 2) == 3


def test_workers_at_equal_limits():
    print("worker_count: cores and memory both allow 6")
    assert worker_count(GIB, cores=6, available=6 * GIB) == 6


def test_workers_bound_by_limit():
    print("worker_count: an explicit limit binds below cores and memory")
    assert worker_count(GIB, cores=8, available=8 * GIB, limit=2) == 2


def test_workers_fail_when_one_run_does_not_fit():
    print("worker_count: one run larger than free memory fails")
    with pytest.raises(RuntimeError):
        worker_count(GIB, cores=8, available=GIB - 1)
    assert worker_count(GIB, cores=8, available=GIB) == 1


def test_workers_reject_bad_run_size():
    print("worker_count: a run of no memory fails")
    with pytest.raises(ValueError):
        worker_count(0, cores=8, available=GIB)


def test_workers_of_this_machine():
    print("worker_count: this machine fits at least one small run")
    assert worker_count(1 << 20) >= 1


def test_pool_needs_a_worker():
    print("pool: zero workers fail")
    with pytest.raises(ValueError):
        Pool(0)




def rc_points(job) -> int:
    """Worker side: run count points of an RC step on one session, counting into the stage's budget."""
    folder, spinit, cases, count = job
    from taprow.spice.pool import worker_budget
    from taprow.spice.runner import Circuit, Point, Session, load_bench

    with Session(Circuit(load_bench("rc_step", cases), {}), folder, spinit, budget=worker_budget()) as session:
        for number in range(count):
            session.run(Point(f"r {number}", {"r": 1000.0 + number}))
    return count


def test_budget_shared_by_workers(tmp_path, cases):
    print("pool: two workers of 3 transients each against a cap of 5; one fails and exactly 5 are counted")
    spinit = open_kit().spinit
    budget = Budget("pool test", 5)
    with Pool(2, progress=None, budget=budget) as pool:
        with pytest.raises(BudgetError, match="pool test"):
            pool.map(rc_points, [(tmp_path / "first", spinit, cases, 3), (tmp_path / "second", spinit, cases, 3)])
    assert budget.used == 5

    print("pool: the same two workers against a cap of 6 both finish")
    budget = Budget("pool test", 6)
    with Pool(2, progress=None, budget=budget) as pool:
        assert pool.map(rc_points, [(tmp_path / "third", spinit, cases, 3), (tmp_path / "fourth", spinit, cases, 3)]) == [3, 3]
    assert budget.used == 6


def test_workers_just_past_the_memory():
    print("worker_count: runs of 3 GiB fit three times in 9 GiB, and twice in one byte less")
    assert worker_count(3 * GIB, cores=8, available=9 * GIB) == 3
    assert worker_count(3 * GIB, cores=8, available=9 * GIB - 1) == 2


def test_fits_counts_every_open_job():
    print("fits: a job starts only while the peaks of every open job and its own fit")
    assert fits([4 * GIB, 2 * GIB], 3 * GIB, 9 * GIB)
    assert not fits([4 * GIB, 2 * GIB], 3 * GIB, 9 * GIB - 1)
    assert fits([], 9 * GIB, 9 * GIB)


def test_peaks_are_checked_before_any_job_starts():
    print("check_peaks: a job larger than the memory, a peak that is not a positive whole number, or a "
          "count that does not match fails")
    check_peaks([GIB, 2 * GIB], 2, 2 * GIB)
    with pytest.raises(RuntimeError, match="job 1 peaks at 2.00 GiB"):
        check_peaks([GIB, 2 * GIB], 2, 2 * GIB - 1)
    with pytest.raises(RuntimeError, match="job 0 peaks at 2.00 GiB"):
        check_peaks([2 * GIB, GIB], 2, 2 * GIB - 1)
    for peak in (0, -1, 1.5, True, None):
        with pytest.raises(ValueError, match="not a positive number of bytes"):
            check_peaks([GIB, peak], 2, 2 * GIB)
    with pytest.raises(ValueError, match="1 peaks for 2 jobs"):
        check_peaks([GIB], 2, 2 * GIB)


def hold_a_moment(job):
    """Worker side: note the start and end of a job beside its number."""
    import time

    folder, number = job
    start = time.time()
    time.sleep(0.3)
    (folder / f"{number}.txt").write_text(f"{start} {time.time()}\n")
    return number


def _most_at_once(folder) -> int:
    spans = [tuple(map(float, path.read_text().split())) for path in folder.glob("*.txt")]
    return max(sum(1 for start, end in spans if start <= moment < end) for moment, _ in spans)


def test_pool_holds_open_jobs_within_memory(tmp_path):
    print("pool: four workers, jobs of 4, 4, 1 and 4 GiB in 8.5 GiB; at most two run at once, and the small "
          "job starts beside the first two only when one of them has ended")
    jobs = [(tmp_path, number) for number in range(4)]
    with Pool(4, progress=None) as pool:
        assert pool.map(hold_a_moment, jobs, peaks=[4 * GIB, 4 * GIB, GIB, 4 * GIB], memory=8 * GIB + GIB // 2) \
            == [0, 1, 2, 3]
        assert pool.most_open == 2
    assert _most_at_once(tmp_path) <= 2

    print("pool: the same jobs in 9 GiB run three at once")
    again = tmp_path / "again"
    again.mkdir()
    with Pool(4, progress=None) as pool:
        pool.map(hold_a_moment, [(again, number) for number in range(4)], peaks=[4 * GIB, 4 * GIB, GIB, 4 * GIB],
                 memory=9 * GIB)
        assert pool.most_open == 3


def test_pool_refuses_a_job_past_its_memory(tmp_path):
    print("pool: a job whose peak alone is past the memory fails before any job starts")
    with Pool(2, progress=None) as pool:
        with pytest.raises(RuntimeError, match="job 1 peaks"):
            pool.map(hold_a_moment, [(tmp_path, 0), (tmp_path, 1)], peaks=[GIB, 3 * GIB], memory=2 * GIB)
    assert not list(tmp_path.glob("*.txt"))
