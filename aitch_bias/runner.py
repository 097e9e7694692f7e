"""The tool's ngspice runner: a folder for each worker, one thread for each run."""

import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.M)
ERROR = re.compile(r"^\s*(?:error\b|.*\bsingular matrix\b|.*\btimestep too small\b|.*\bno convergence\b).*$",
                   re.I | re.M)
# A hung simulator is a failure, never a wait without end; this is no budget on the work.
HANG_S = 900


@dataclass
class Job:
    name: str                     # unique within a batch, used for the failure log
    deck: str                     # text of the deck, written as deck.sp
    files: dict = field(default_factory=dict)   # more files for the run folder, name -> text
    expect: tuple = ()            # figures the log must print
    post: object = None           # post(folder, figures) -> dict, may raise RunFailed


@dataclass
class Result:
    name: str
    figures: dict | None          # None for a failed run
    reason: str = ""
    log: str = ""                 # where the log of a failed run was kept

    @property
    def ok(self):
        return self.figures is not None


class RunFailed(Exception):
    pass


def kit_environment():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RunFailed(f"the kit's {spiceinit} is missing; set PDK_ROOT")
    if shutil.which("ngspice") is None:
        raise RunFailed("ngspice is not on PATH")
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    return env, spiceinit


def figures_of(log, expect, where):
    found = {}
    for name, value in FIGURE.findall(log):
        found[name] = float(value)
    for name in expect:
        if name not in found:
            printed = re.search(rf"^{re.escape(name)} = (.*)$", log, re.M)
            if printed:
                raise RunFailed(f"{where}: '{name}' printed '{printed.group(1).strip()}', not a number")
            raise RunFailed(f"{where}: '{name}' was not printed")
    if match := ERROR.search(log):
        raise RunFailed(f"{where}: ngspice reported '{match.group(0).strip()}'")
    return found


class Runner:
    def __init__(self, root, workers):
        self.root = Path(root)
        self.workers = max(1, int(workers))
        self.env, spiceinit = kit_environment()
        # Logs kept from an earlier run would pass for this run's failures.
        self.failures = self.root / "failures"
        shutil.rmtree(self.failures, ignore_errors=True)
        self.failures.mkdir(parents=True)
        self.free = queue.Queue()
        for index in range(self.workers):
            folder = self.root / f"worker_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(spiceinit, folder / ".spiceinit")
            self.free.put(folder)

    def _run(self, job):
        folder = self.free.get()
        try:
            for entry in folder.iterdir():
                if entry.name != ".spiceinit":
                    entry.unlink() if entry.is_file() else shutil.rmtree(entry)
            (folder / "deck.sp").write_text(job.deck)
            for name, text in job.files.items():
                (folder / name).write_text(text)
            log_path = folder / "ngspice.log"
            try:
                with log_path.open("w") as log:
                    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.env,
                                            stdout=log, stderr=subprocess.STDOUT, timeout=HANG_S)
                log = log_path.read_text(errors="replace")
                if result.returncode != 0:
                    raise RunFailed(f"{job.name}: ngspice exited with {result.returncode}")
                figures = figures_of(log, job.expect, job.name)
                if job.post is not None:
                    figures.update(job.post(folder, figures))
                return Result(job.name, figures)
            except subprocess.TimeoutExpired:
                reason = f"{job.name}: ngspice still running after {HANG_S} s"
            except RunFailed as error:
                reason = str(error)
            kept = self.failures / f"{job.name}.log"
            shutil.copy(log_path, kept)
            (self.failures / f"{job.name}.sp").write_text(job.deck)
            return Result(job.name, None, reason, str(kept))
        finally:
            self.free.put(folder)

    def map(self, jobs):
        """Results in the order of the jobs."""
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self._run, jobs))
