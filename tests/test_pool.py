import os
import resource
import sys
import threading
import time

import pytest

from nilpace import simulate
from nilpace.pool import Pool, finished, worker_count


def test_worker_count_is_a_fixed_count():
    assert worker_count() == min(4, len(os.sched_getaffinity(0)))
    assert worker_count(1) == 1
    assert Pool("unused", workers=3).workers == 3


def _ordered_jobs(first_finishes):
    """Two jobs of unequal length; the one named in first_finishes ends before the other starts its end."""
    done = {name: threading.Event() for name in ("a", "b")}
    order = []

    def job(folder, name, seconds):
        other = "b" if name == "a" else "a"
        if name != first_finishes:
            assert done[other].wait(10), "the other job never ended"
        time.sleep(seconds)
        order.append(name)
        done[name].set()
        return f"{name} from {folder.name}"

    return job, order


@pytest.mark.parametrize("first_finishes, seconds", [("a", (0.2, 0.01)), ("b", (0.01, 0.2))])
def test_results_keep_their_order_whatever_ends_first(tmp_path, first_finishes, seconds):
    job, order = _ordered_jobs(first_finishes)
    with Pool(tmp_path, workers=2) as pool:
        results = pool.run([("run_a", job, "a", seconds[0]), ("run_b", job, "b", seconds[1])])
    assert results == ["a from run_a", "b from run_b"]
    assert order == ([first_finishes, "b" if first_finishes == "a" else "a"])


def test_a_job_that_raises_fails_the_run_after_the_others_end(tmp_path):
    def fails(folder):
        raise RuntimeError("no operating point")

    def slow(folder):
        time.sleep(0.2)
        (folder / "written").write_text("done")
        return 1

    with Pool(tmp_path, workers=2) as pool:
        with pytest.raises(RuntimeError, match="no operating point"):
            pool.run([("first", fails), ("second", slow)])
        assert (tmp_path / "second" / "written").is_file()


def test_first_failure_in_order_is_the_one_raised(tmp_path):
    def fails(folder, message, seconds):
        time.sleep(seconds)
        raise ValueError(message)

    with Pool(tmp_path, workers=2) as pool:
        with pytest.raises(ValueError, match="earlier"):
            pool.run([("one", fails, "earlier", 0.2), ("two", fails, "later", 0.0)])


def test_no_two_jobs_share_a_folder(tmp_path):
    with Pool(tmp_path, workers=4) as pool:
        folders = pool.run([(f"job_{k}", lambda folder: folder) for k in range(8)])
        assert len(set(folders)) == 8
        assert all(folder.parent == tmp_path and folder.is_dir() for folder in folders)
        with pytest.raises(ValueError, match="taken"):
            pool.submit("job_3", lambda folder: folder)


@pytest.mark.parametrize("name", ["", "..", "a/b", "../up", "with space"])
def test_a_folder_name_that_leaves_the_run_folder_is_refused(tmp_path, name):
    with Pool(tmp_path, workers=1) as pool:
        with pytest.raises(ValueError):
            pool.folder_for(name)


def test_finished_waits_for_every_future(tmp_path):
    with Pool(tmp_path, workers=2) as pool:
        futures = finished([pool.submit("slow", lambda folder: time.sleep(0.1) or 1),
                            pool.submit("quick", lambda folder: 2)])
        assert all(future.done() for future in futures)


def test_each_run_is_charged_its_own_cpu(tmp_path, monkeypatch):
    # One stand-in ngspice burns CPU, the other waits idle until the first has
    # ended, so RUSAGE_CHILDREN around the idle one would take in the burn.
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    "if grep -q burn \"$2\"; then\n"
                    f"  {sys.executable} -c 's = 0\nfor k in range(4000000): s += k'\n"
                    "  touch ../burned\n"
                    "else\n"
                    "  n=0\n"
                    "  while [ ! -f ../burned ] && [ $n -lt 400 ]; do sleep 0.05; n=$((n + 1)); done\n"
                    "fi\n"
                    "echo done\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    runs = tmp_path / "runs"
    corner = simulate.Corner(tmp_path / "header.spice", tmp_path / "cells.spice", runs, 1.5, 1.2, 32)

    def job(folder, name):
        return simulate.ngspice(corner.within(folder), name, f"{name} deck\n.end\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with Pool(runs, workers=2) as pool:
        pool.run([("idle", job, "idle"), ("burn", job, "burn")])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    burn, idle = corner.cpu_seconds["burn"], corner.cpu_seconds["idle"]
    assert burn > 0.1
    assert idle < 0.5 * burn
    assert corner.cpu_minutes() * 60 == pytest.approx(burn + idle)
    # the pool's runs are still this process's children
    assert children >= 0.99 * (burn + idle)
