import itertools
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .spice import kit_folder, spiceinit

RESULT = re.compile(r"^KU (\S+) ?(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAULT = re.compile(r"error|failed|aborted|singular matrix|timestep too small", re.I)
TOO_SMALL = re.compile(r"timestep too small", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    """One ngspice deck; where names the cell, arc and point for any error, and points the table point of each measure tag."""
    where: str
    deck: str
    expected: tuple
    points: dict = field(default_factory=dict)
    retry: str = ""
    collect: object = None


def at_point(where, text, points):
    """where, with the table point of the first measure tag that text names."""
    for tag, point in points.items():
        if re.search(rf"_{tag}\b", text):
            return f"{where}, {point}"
    return where


def read_results(text, expected, where, points=None):
    """The KU lines of an ngspice log as numbers; a fault line, or a missing, empty or garbled value, is refused."""
    points = points or {}
    for line in text.splitlines():
        if FAULT.search(line) and not line.startswith("KU "):
            raise SimulationError(f"{at_point(where, line, points)}: ngspice says: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value):
            raise SimulationError(f"{at_point(where, name, points)}: measure {name} has no value ({value!r})")
        if name in found:
            raise SimulationError(f"{at_point(where, name, points)}: measure {name} is printed twice")
        found[name] = float(value)
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"{at_point(where, missing[0], points)}: ngspice printed no {missing[0]}" +
                              (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


class Pool:
    """ngspice runs side by side, each worker in a run folder of its own, one thread each."""

    def __init__(self, folder, workers=None):
        self.folder = Path(folder)
        self.workers = workers or os.cpu_count() or 1
        self.timings = []
        self.environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2",
                                PDK_ROOT=str(kit_folder().parents[2]))
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not installed")

    def summary(self):
        """The runs and their seconds of simulation: the CPU time of each ngspice process, which the load on the
        machine changes far less than its wall time."""
        return f"{len(self.timings)} ngspice runs, {sum(seconds for _, seconds in self.timings):.0f} s of simulation on {self.workers} workers"

    def run_all(self, runs, finished=None, group=None):
        """Results of every run in the given order, with finished(run, result) called as each run ends, one call at a
        time. Without group, the first failure stops the rest and is raised. With group, a function naming the group of
        a run, a failed run gives its error in its place and its deck is kept in a folder of its own; the runs of its
        group not yet started give None, and the other groups go on."""
        if self.folder.exists():
            shutil.rmtree(self.folder)
        folders = queue.Queue()
        init = spiceinit()
        for index in range(self.workers):
            folder = self.folder / f"worker{index}"
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_text(init)
            folders.put(folder)

        failed = threading.Event()
        lock = threading.Lock()
        stopped, asides = {}, itertools.count()

        def one(run):
            # a failed run gives its folder back too, or a worker already holding the next run waits for ever;
            # without group no run starts after a failure, so the failed deck and its log stay in that folder
            folder = folders.get()
            try:
                key = group(run) if group else None
                with lock:
                    if failed.is_set() or key in stopped:
                        return None
                try:
                    found = simulate(run, folder)
                except SimulationError as error:
                    if group is None:
                        raise SimulationError(f"{error} (deck in {folder})") from None
                    found = SimulationError(f"{error} (deck in {aside(folder)})")
                except Exception as error:
                    if group is None:
                        raise
                    aside(folder)
                    found = error
                with lock:
                    if isinstance(found, Exception):
                        stopped.setdefault(key, found)
                    if finished:
                        finished(run, found)
                return found
            except BaseException:
                failed.set()
                raise
            finally:
                folders.put(folder)

        def aside(folder):
            """A copy of a failed run's folder, which the next run of that worker clears."""
            with lock:
                copy = self.folder / f"failed{next(asides)}"
            shutil.copytree(folder, copy)
            return copy

        def simulate(run, folder):
            log, returncode, seconds = ngspice(run.deck, run.where, folder)
            # ngspice can stop with a time step too small at a PWL corner for one maximum step and pass at another,
            # so such a run is repeated once with the retry deck, which differs only in its step
            if run.retry and TOO_SMALL.search(log):
                log, returncode, more = ngspice(run.retry, run.where, folder)
                seconds += more
            if returncode:
                said = next((line.strip() for line in log.splitlines() if FAULT.search(line)), "no error line")
                raise SimulationError(f"{at_point(run.where, said, run.points)}: ngspice exited with {returncode}: {said}")
            found = read_results(log, run.expected, run.where, run.points)
            if run.collect:
                found.update(run.collect(folder))
            self.timings.append((run.where, seconds))
            return found

        def ngspice(deck, where, folder):
            for stale in folder.glob("*.txt"):
                stale.unlink()
            (folder / "deck.sp").write_text(deck)
            (folder / "where.txt").write_text(where + "\n")
            # the run is reaped here, so that its CPU time is its own and not that of the other workers' runs; the log
            # is its output and then its errors, as the fault lines are searched in that order
            with open(folder / "stdout.log", "wb") as output, open(folder / "stderr.log", "wb") as errors:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=errors,
                                           env=dict(self.environment, SPICE_USERINIT_DIR=str(folder)))
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = os.waitstatus_to_exitcode(status)
            log = "".join((folder / name).read_text(encoding="utf-8", errors="replace") for name in ("stdout.log", "stderr.log"))
            (folder / "deck.log").write_text(log)
            return log, process.returncode, usage.ru_utime + usage.ru_stime

        with ThreadPoolExecutor(self.workers) as executor:
            futures = [executor.submit(one, run) for run in runs]
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            for future in futures:
                if future.done() and future.exception():
                    for other in futures:
                        other.cancel()
                    raise future.exception()
        return [future.result() for future in futures]
