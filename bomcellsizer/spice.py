"""Batch ngspice runs, one folder a run and one worker a core."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tqdm import tqdm

KIT = "ihp-sg13g2"
DECK = "run.sp"
LOG = "run.log"
POST_LOG = "post.log"
# A guard against a hung ngspice, far above any bench of this project.
TIMEOUT_S = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run that gave no trustworthy figures."""


def kit_root(kit: str) -> Path:
    if kit != KIT:
        raise SpiceError(f"kit {kit!r} is not supported, only {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech/ngspice/.spiceinit").is_file():
        raise SpiceError(f"{root} holds no ngspice set-up of the kit")
    return root


def models_dir(kit: str) -> Path:
    return kit_root(kit) / "libs.tech/ngspice/models"


def spice_env(kit: str, folder: Path) -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = kit
    env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def read_figures(text: str, source: str) -> dict[str, float]:
    """Lines of the form name = number; a repeated name or a value that is not a number fails."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, field_text = match.groups()
        try:
            value = float(field_text)
        except ValueError:
            raise SpiceError(f"{source}: {name} = {field_text} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {name} = {field_text}")
        if name in figures:
            raise SpiceError(f"{source}: {name} is printed twice")
        figures[name] = value
    return figures


def joined_lines(text: str) -> list[tuple[int, str]]:
    """Netlist lines with their continuation lines joined, each with its first line's number."""
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def error_lines(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


@dataclass(frozen=True)
class Job:
    """One ngspice run: the deck text, its folder, the figures it must give, and a post command."""

    folder: Path
    deck: str
    expect: tuple[str, ...] = ()
    kit: str = KIT
    post: str | None = None
    post_cwd: Path | None = None
    post_env: dict[str, str] = field(default_factory=dict)
    # more files beside the deck, by name
    files: dict[str, str] = field(default_factory=dict)


@dataclass
class Result:
    folder: Path
    figures: dict[str, float]
    seconds: float


def prepare(job: Job) -> Path:
    root = kit_root(job.kit)
    folder = Path(job.folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / DECK).write_text(job.deck)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    return folder


def run_post(job: Job, folder: Path) -> dict[str, float]:
    env = dict(os.environ)
    env.update(job.post_env)
    env["SIGNOFF_DIR"] = str(folder)
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", job.post],
                              cwd=job.post_cwd or folder, env=env, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: post {job.post!r} timed out") from None
    (folder / POST_LOG).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        detail = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise SpiceError(f"{folder}: post {job.post!r} exited with {done.returncode}: {detail[0]}")
    return read_figures(done.stdout, str(folder / POST_LOG))


def run(job: Job) -> Result:
    """Runs one job. A failed run raises SpiceError and never gives figures."""
    folder = prepare(job)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=spice_env(job.kit, folder),
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice timed out after {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)

    errors = error_lines(log)
    if done.returncode != 0:
        detail = f": {errors[0]}" if errors else ""
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}{detail}")
    if errors:
        raise SpiceError(f"{folder}: ngspice: {errors[0]}")
    figures = read_figures(log, str(folder / LOG))
    if job.post:
        for name, value in run_post(job, folder).items():
            if name in figures:
                raise SpiceError(f"{folder}: {name} is printed by the deck and the post")
            figures[name] = value
    seconds = time.monotonic() - start

    missing = [name for name in job.expect if name not in figures]
    if missing:
        raise SpiceError(f"{folder}: no figure {', '.join(missing)}")
    return Result(folder, figures, seconds)


def _outcome(job: Job) -> Result | SpiceError:
    try:
        return run(job)
    except SpiceError as error:
        return error


def run_many(jobs: list[Job], workers: int | None = None,
             progress: bool = False) -> list[Result | SpiceError]:
    """Runs jobs on a pool of one worker a core. A failed run comes back as its SpiceError."""
    if not jobs:
        return []
    workers = min(workers or len(os.sched_getaffinity(0)), len(jobs))
    bar = tqdm(total=len(jobs), unit="run", file=sys.stderr, disable=not progress)

    def counted(outcomes):
        for outcome in outcomes:
            bar.update()
            yield outcome

    with bar:
        if workers == 1:
            return list(counted(map(_outcome, jobs)))
        with ProcessPoolExecutor(max_workers=workers) as pool:
            return list(counted(pool.map(_outcome, jobs)))
