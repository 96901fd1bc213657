"""A fixed pool of workers for a bench's independent runs, each run in a folder of its own."""

import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

LARGEST = 4


def worker_count(largest=LARGEST):
    """Workers a bench may keep busy: four, or fewer where the process may use fewer cores."""
    return max(1, min(largest, len(os.sched_getaffinity(0))))


class Pool:
    """Threads that each run one job in its own sub-folder of the bench's folder.

    The simulators are child processes of the bench itself, so RUSAGE_CHILDREN
    counts them as before. Only the bench's main thread may wait on a job,
    because a job that waited on another could hold every worker.
    """

    def __init__(self, folder, workers=None):
        self.folder = Path(folder)
        self.workers = workers or worker_count()
        self._executor = ThreadPoolExecutor(self.workers, thread_name_prefix="run")
        self._names = set()
        self._lock = threading.Lock()

    def folder_for(self, name):
        """A new run folder; a name given twice is refused, so no two jobs share a folder."""
        if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name) or name in (".", ".."):
            raise ValueError(f"{name!r} is not a folder name")
        with self._lock:
            if name in self._names:
                raise ValueError(f"the run folder {name} is taken")
            self._names.add(name)
        path = self.folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    def submit(self, name, function, *args, **keywords):
        """Start function(folder, *args) in a worker; returns its future."""
        return self._executor.submit(function, self.folder_for(name), *args, **keywords)

    def run(self, jobs):
        """Run (name, function, *args) jobs side by side; their results in the order given.

        Every job ends before the first failure in that order is raised, so
        that no run goes on writing while the bench reports it.
        """
        return [future.result() for future in finished([self.submit(*job) for job in jobs])]

    def call(self, name, function, *args, **keywords):
        return self.submit(name, function, *args, **keywords).result()

    def close(self, cancel=False):
        self._executor.shutdown(wait=True, cancel_futures=cancel)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        # after a failure the queued jobs are dropped, the running ones still end
        self.close(cancel=kind is not None)
        return False


def finished(futures):
    """The futures, once every one of them has ended."""
    futures = list(futures)
    wait(futures)
    return futures
