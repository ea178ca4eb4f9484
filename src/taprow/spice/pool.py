"""Worker pool and transient budget."""

import multiprocessing
import os
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait


GIB = 1 << 30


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


def fits(open_peaks: list, peak: int, memory: int) -> bool:
    """Whether a job of this peak may start beside the open jobs, all within memory."""
    return sum(open_peaks) + peak <= memory


def check_peaks(peaks: list, count: int, memory: int, what: str = "jobs"):
    """Every job needs a positive peak, and each must fit in memory alone."""
    if len(peaks) != count:
        raise ValueError(f"{what}: {len(peaks)} peaks for {count} jobs")
    for index, peak in enumerate(peaks):
        if isinstance(peak, bool) or not isinstance(peak, int) or peak <= 0:
            raise ValueError(f"{what}: job {index} has a peak of {peak!r}, not a positive number of bytes")
        if peak > memory:
            raise RuntimeError(f"{what}: job {index} peaks at {peak / GIB:.2f} GiB, and the pool may use only "
                               f"{memory / GIB:.2f} GiB")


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
        self.most_open = 0

    def map(self, function, jobs: list, what: str = "jobs", peaks: list | None = None,
            memory: int | None = None) -> list:
        """Run function(job) for each job, in order, failing on the first error.

        With peaks, the measured peak memory of each job's circuit in bytes, a job starts only while the
        peaks of every job that is open, its own included, fit in memory (by default the memory available
        as the map starts). The first job in order that fits is started next.
        """
        if not jobs:
            return []
        start = time.monotonic()
        if peaks is not None:
            memory = memory if memory is not None else memory_bytes()
            check_peaks(peaks, len(jobs), memory, what)
        waiting = list(range(len(jobs)))
        open_jobs = {}
        results = [None] * len(jobs)
        try:
            while waiting or open_jobs:
                # start every waiting job that fits beside the open ones
                for index in list(waiting):
                    if len(open_jobs) >= self.workers:
                        break
                    if peaks is not None and not fits([peaks[other] for other in open_jobs.values()], peaks[index],
                                                      memory):
                        continue
                    waiting.remove(index)
                    open_jobs[self._executor.submit(function, jobs[index])] = index
                    self.most_open = max(self.most_open, len(open_jobs))

                # collect what has finished
                done, _ = wait(list(open_jobs), return_when=FIRST_COMPLETED)
                for future in done:
                    results[open_jobs.pop(future)] = future.result()
        except BaseException:
            for future in open_jobs:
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
