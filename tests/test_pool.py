"""Transient budget and worker count."""

import pytest

from taprow.kit import open_kit
from taprow.spice.pool import Budget, BudgetError, Pool, worker_count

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
