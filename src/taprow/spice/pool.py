"""Worker pool and transient budget."""

import multiprocessing
import os
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed


class BudgetError(RuntimeError):
    """A stage asked for more transients than its cap."""


class Budget:
    """Transient count of one stage, capped, shared by the stage's workers."""

    def __init__(self, stage: str, cap: int):
        self.stage = stage
        self.cap = cap
        # Keep the count in shared memory, because every worker process runs transients of the stage.
        self._used = multiprocessing.get_context("spawn").Value("q", 0)

    @property
    def used(self) -> int:
        return self._used.value

    def take(self, count: int, what: str = "") -> None:
        if count < 0:
            raise ValueError("a transient count cannot be negative")
        with self._used.get_lock():
            if self._used.value + count > self.cap:
                raise BudgetError(
                    f"stage {self.stage}: {what or 'work'} needs {count} transients with {self._used.value} used, "
                    f"over the cap of {self.cap}"
                )
            self._used.value += count


_worker_budget = None


def install_budget(budget):
    global _worker_budget
    _worker_budget = budget


def worker_budget():
    """The budget of the stage whose pool started this worker, or None outside a pool."""
    return _worker_budget


def memory_bytes() -> int:
    with open("/proc/meminfo") as meminfo:
        for line in meminfo:
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) * 1024
    raise RuntimeError("/proc/meminfo has no MemAvailable line")


def worker_count(run_bytes: int, cores: int | None = None, available: int | None = None,
                 limit: int | None = None) -> int:
    """Workers that fit the cores and the memory, one ngspice run each."""
    cores = cores if cores is not None else len(os.sched_getaffinity(0))
    available = available if available is not None else memory_bytes()
    if run_bytes <= 0:
        raise ValueError("memory a run must be positive")
    by_memory = available // run_bytes
    if by_memory < 1:
        raise RuntimeError(f"one run needs {run_bytes} bytes and only {available} are free")
    count = min(cores, by_memory)
    if limit is not None:
        count = min(count, limit)
    return max(1, int(count))


class Pool:
    """A process pool of one stage, whose workers share the stage's transient budget."""

    def __init__(self, workers: int, progress=print, budget: Budget | None = None):
        if workers < 1:
            raise ValueError("a pool needs at least one worker")
        self.workers = workers
        self.progress = progress
        # Start workers by spawn, so that a worker never inherits a lock that another thread
        # of the parent held at the moment of a fork.
        self._executor = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"),
                                             initializer=install_budget, initargs=(budget,))
        self._lock = threading.Lock()
        self.jobs_done = 0

    def map(self, function, jobs: list, what: str = "jobs") -> list:
        """Run function(job) for each job, in order, failing on the first error."""
        if not jobs:
            return []
        start = time.monotonic()
        futures = {self._executor.submit(function, job): index for index, job in enumerate(jobs)}
        results = [None] * len(jobs)
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        with self._lock:
            self.jobs_done += len(jobs)
        if self.progress:
            self.progress(f"  {what}: {len(jobs)} jobs in {time.monotonic() - start:.0f} s")
        return results

    def close(self):
        self._executor.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
