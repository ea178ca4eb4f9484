"""Worker pool and transient budget."""

import multiprocessing
import os
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field


class BudgetError(RuntimeError):
    """A stage asked for more transients than its cap."""


@dataclass
class Budget:
    """Transient count of one stage, capped."""

    stage: str
    cap: int
    used: int = 0
    _lock: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    def take(self, count: int, what: str = "") -> None:
        if count < 0:
            raise ValueError("a transient count cannot be negative")
        with self._lock:
            if self.used + count > self.cap:
                raise BudgetError(
                    f"stage {self.stage}: {what or 'work'} needs {count} transients with {self.used} used, "
                    f"over the cap of {self.cap}"
                )
            self.used += count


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
    """A process pool that several threads of one stage share."""

    def __init__(self, workers: int, progress=print):
        if workers < 1:
            raise ValueError("a pool needs at least one worker")
        self.workers = workers
        self.progress = progress
        # Start workers by spawn, because threads of the stage submit jobs and a fork taken
        # while another thread holds a lock can hang the worker.
        self._executor = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"))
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
