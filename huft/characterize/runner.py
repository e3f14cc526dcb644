# ----------------------------------------------------------------------------
# runner.py  ngspice runs on a pool of single-threaded workers
# ----------------------------------------------------------------------------
import concurrent.futures
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from huft.characterize import bench, tables, waves

FAILED = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                    r"could not find a valid modelname|unknown (subckt|model)", re.IGNORECASE)
NUMBER = r"[-+0-9.eE]+"
RESIDUE_NW = 1e-4                     # a cell with no off device reads this much either way


@dataclass
class Outcome:
    corner:      str
    cell:        str
    group:       str
    seconds:     float
    transients:  int
    figures:     object
    constraint_transients: int = 0


def ngspice(deck, folder, what):
    """Runs one deck in its own folder with one thread; any error names 'what'."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    program = shutil.which("ngspice")
    if program is None:
        raise tables.CharacterizeError(f"{what}: ngspice is not installed")
    result = subprocess.run([program, "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() \
        else ""
    log += result.stdout
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"ngspice exited with status {result.returncode}"
        raise tables.CharacterizeError(f"{what}: {reason} (see {folder / 'run.log'})")
    return log


def timing_run(run, root):
    what = f"{run.cell} at {run.corner.name}, arcs of {'/'.join(run.moved)}"
    folder = run.folder(root)
    start = time.monotonic()
    ngspice(bench.transient_deck(run), folder, what)
    figures = tables.Figures()
    for point in run.points:
        try:
            wave = waves.read(folder / point.file)
        except waves.MeasureError as error:
            raise tables.CharacterizeError(f"{tables._where(run, point)}: {error}") from None
        tables.measure(run, point, wave, figures)
    return Outcome(run.corner.name, run.cell, run.group, time.monotonic() - start,
                   len(run.points), figures)


def leakage_nw(text):
    """Printed watts as nW; the solver's residue below zero reads as none."""
    nanowatts = waves.finite(float(text), "the leakage") * 1e9
    if nanowatts < -RESIDUE_NW:
        raise waves.MeasureError(f"the leakage is {nanowatts:.3g} nW, below zero")
    return max(nanowatts, 0.0)


def leakage_run(entries, corner, netlists, root):
    what = f"leakage at {corner.name}"
    folder = Path(root) / corner.name / "leakage"
    start = time.monotonic()
    log = ngspice(bench.leakage_deck(entries, corner, netlists), folder, what)
    found = dict(re.findall(rf"^power(\d+)\s*=\s*({NUMBER})", log, re.MULTILINE))
    outcomes = {}
    for index, entry in enumerate(entries):
        text = found.get(str(index))
        state = " ".join(f"{p}={v}" for p, v in entry["state"].items()) or "its only state"
        if text is None:
            raise tables.CharacterizeError(f"{entry['cell']} at {corner.name}, leakage in "
                                           f"{state}: ngspice printed no figure")
        try:
            nanowatts = leakage_nw(text)
        except (ValueError, waves.MeasureError) as error:
            raise tables.CharacterizeError(f"{entry['cell']} at {corner.name}, leakage in "
                                           f"{state}: {error}") from None
        figures = outcomes.setdefault(entry["cell"], tables.Figures())
        figures.leakage[tuple(entry["state"].items())] = nanowatts
    return Outcome(corner.name, "*", "leakage", time.monotonic() - start, 0, outcomes)


def run_all(tasks, jobs):
    """Runs (function, arguments) tasks; the first failure stops the rest."""
    outcomes = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        try:
            for future in concurrent.futures.as_completed(futures):
                outcomes.append(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return outcomes
