import os
import queue
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Progress:
    """A progress bar on stderr; a line every tenth of the work when stderr is not a terminal."""

    def __init__(self, total, label, stream=None, width=30):
        self.total = max(total, 1)
        self.label = label
        self.stream = stream or sys.stderr
        self.width = width
        self.done = 0
        self.start = time.monotonic()
        self.shown_tenth = -1
        self.terminal = hasattr(self.stream, "isatty") and self.stream.isatty()

    def step(self, note=""):
        self.done += 1
        elapsed = time.monotonic() - self.start
        if self.terminal:
            filled = int(self.width * self.done / self.total)
            bar = "#" * filled + "." * (self.width - filled)
            self.stream.write(f"\r{self.label} [{bar}] {self.done}/{self.total} "
                              f"{elapsed:6.1f} s {note}".ljust(100)[:100])
            if self.done >= self.total:
                self.stream.write("\n")
            self.stream.flush()
            return
        tenth = int(10 * self.done / self.total)
        if tenth != self.shown_tenth or self.done >= self.total:
            self.shown_tenth = tenth
            self.stream.write(f"{self.label}: {self.done}/{self.total} after {elapsed:.1f} s "
                              f"{note}\n")
            self.stream.flush()


def run_all(jobs, work, folder, workers=None, label="runs"):
    """Run work(job, run_folder) for every job, one worker to a run folder.

    Each worker owns one folder under `folder` for its whole life, and ngspice is held to
    one thread by the caller's environment, so the worker count is the core count.
    Results come back in the order of `jobs`. The first failure is raised after every
    running job has ended."""
    jobs = list(jobs)
    workers = max(1, min(workers or cores(), len(jobs) or 1))
    folders = queue.Queue()
    for index in range(workers):
        path = Path(folder) / f"worker{index}"
        path.mkdir(parents=True, exist_ok=True)
        folders.put(path)

    def one(job):
        path = folders.get()
        try:
            return work(job, path)
        finally:
            folders.put(path)

    results = [None] * len(jobs)
    progress = Progress(len(jobs), label)
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            if future.cancelled():
                continue
            try:
                results[index] = future.result()
            except Exception as error:
                failures.append((index, error))
                for other in futures:
                    other.cancel()
            progress.step()
    if failures:
        raise min(failures, key=lambda failure: failure[0])[1]
    return results
