"""Thin ngspice driver: fill a deck template from benches/, run one ngspice process per deck
(one model load per corner), many decks in parallel, and read back what the deck wrote.

Deck conventions (see benches/*.spice.j2):
- scalars are echoed to the log as `RESULT <name> <value>`;
- sweeps are written with `wrdata <stem>.dat ...` (wr_vecnames, wr_singlescale) in the deck's folder;
- Monte Carlo samples are echoed (`echo ... >> <stem>.txt`) one line per sample.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
import time
from collections import Counter
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

from . import BENCHES, TEMPLATES, models, proc
from .errors import BenchError, NotAlive
from .pdk import ALL_CORNERS, check_corner, corner_id, corner_label, spiceinit

NONCONVERGENCE = re.compile(
    r"no convergence|timestep too small|solution failed|could not be simulated", re.IGNORECASE)
FAILURE = re.compile(
    r"singular matrix|simulation\(s\) aborted|^\s*error\b|\berror:|could not find|unknown subckt|no such command"
    r"|is not available or has zero length",
    re.IGNORECASE | re.MULTILINE,
)
# ngspice's convergence aids report a singular matrix at an intermediate step and then succeed: a span
# from "Starting ... stepping" to "... stepping completed" with no other start between is a solution found
STEPPED = re.compile(r"^Note: Starting (source|true gmin|dynamic gmin) stepping\n(?:(?!Note: Starting ).*\n)*?"
                     r"Note: \1 stepping completed$", re.MULTILINE | re.IGNORECASE)
# when every aid fails, ngspice 45 finds the operating point by a transient from zero (optran): a span of
# nothing but the aids' notes, their failures and their singular matrices, ending in "Transient op finished
# successfully", is a solution found too (any other line inside it, an error, keeps the span a failure)
OPTRAN = re.compile(r"^Note: Starting (?:source|true gmin|dynamic gmin) stepping\n"
                    r"(?:(?:Note: [^\n]*|Warning: (?:dynamic gmin|true gmin|source) stepping failed"
                    r"|Warning: singular matrix:[^\n]*|)\n)*?Note: Transient op finished successfully$",
                    re.MULTILINE | re.IGNORECASE)
RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
ALIVE = re.compile(r"^ALIVE\s+(\S+)\s+(\S+)\s*(.*)$", re.MULTILINE)

LIB_MARK = "@@bench-eye-model-deck@@"


def _env(folders) -> jinja2.Environment:
    """Templates are looked up in the deck's folder(s), then in the engine's shared frame."""
    folders = [folders] if isinstance(folders, (str, Path)) else list(folders)
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader([str(f) for f in folders] + [str(TEMPLATES)]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


@dataclass
class Deck:
    """One ngspice process: a template (in `folder`, a folder or a list of them), a model corner and
    the values that fill it. library: "composed" (a model deck holding what the deck's devices need,
    written beside the runs) or "combined" (the kit's whole combined library, for comparison)."""

    name: str
    template: str
    corner: str
    params: dict = field(default_factory=dict)
    folder: Path | tuple = BENCHES
    library: str = "composed"

    def render(self, models_dir: Path | None = None) -> str:
        check_corner(self.corner)
        try:
            template = _env(self.folder).get_template(self.template)
        except jinja2.TemplateNotFound as exc:
            raise BenchError(f"deck {self.name}: no template {self.template} in {self.folder}") from exc
        try:
            text = template.render(lib=LIB_MARK, corner=corner_id(self.corner), **self.params)
        except jinja2.UndefinedError as exc:
            raise BenchError(f"deck {self.name}: template {self.template} needs a value: {exc}") from exc
        except (jinja2.TemplateError, TypeError, ValueError, ZeroDivisionError) as exc:
            raise BenchError(f"deck {self.name}: template {self.template} could not be filled "
                             f"({type(exc).__name__}: {exc})") from exc
        if LIB_MARK not in text:
            return text
        if self.library == "combined":
            if self.corner not in ALL_CORNERS:
                raise BenchError(f"deck {self.name}: the combined library has no section {self.corner!r}")
            lib = models.combined_lib()
        elif self.library == "composed":
            if models_dir is None:
                raise BenchError(f"deck {self.name}: a composed model deck needs a folder to be written in")
            lib = models.write(self.corner, models.devices_in(text), models_dir)
        else:
            raise BenchError(f"deck {self.name}: library must be composed or combined, not {self.library!r}")
        return text.replace(LIB_MARK, str(lib))


@dataclass
class DeckRun:
    """A finished deck: its folder, deck and log, and readers that refuse missing or non-finite values."""

    deck: Deck
    workdir: Path
    result: object = None  # what run_decks' `after` made of it (the reader's records)

    @property
    def deck_path(self) -> Path:
        return self.workdir / "deck.spice"

    @property
    def log_path(self) -> Path:
        return self.workdir / "ngspice.log"

    @property
    def err_path(self) -> Path:
        return self.workdir / "ngspice.err"

    def where(self) -> str:
        return f"(deck {self.deck_path}, log {self.log_path}, errors {self.err_path.name})"

    def scalars(self) -> dict[str, float]:
        text = self.log_path.read_text(errors="replace")
        return {name: _number(value) for name, value in RESULT.findall(text)}

    def scalar(self, name: str) -> float:
        values = self.scalars()
        if name not in values:
            raise BenchError(f"measurement {name!r} missing {self.where()}")
        value = values[name]
        if not np.isfinite(value):
            raise BenchError(f"measurement {name!r} is not finite ({value}) {self.where()}")
        return value

    def table(self, stem: str) -> pd.DataFrame:
        """A wrdata file written with wr_vecnames: one column per vector."""
        path = self.workdir / f"{stem}.dat"
        if not path.is_file():
            raise BenchError(f"sweep {stem!r} missing: no {path} {self.where()}")
        frame = pd.read_csv(path, sep=r"\s+")
        return _finite(frame, f"sweep {stem!r}", self)

    def samples(self, stem: str, columns: list[str]) -> pd.DataFrame:
        """Lines echoed one per sample: `SAMPLE <index> <values...>`."""
        path = self.workdir / f"{stem}.txt"
        if not path.is_file():
            raise BenchError(f"samples {stem!r} missing: no {path} {self.where()}")
        frame = pd.read_csv(path, sep=r"\s+", header=None, names=["tag", "sample", *columns])
        return _finite(frame.drop(columns="tag"), f"samples {stem!r}", self)


def _number(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        return float("nan")


def _finite(frame: pd.DataFrame, what: str, run: DeckRun) -> pd.DataFrame:
    if frame.empty:
        raise BenchError(f"{what} is empty {run.where()}")
    values = frame.apply(pd.to_numeric, errors="coerce").to_numpy(dtype=float)
    if not np.isfinite(values).all():
        raise BenchError(f"{what} holds values that are not finite {run.where()}")
    return frame.apply(pd.to_numeric)


def _line_at(text: str, found: re.Match) -> str:
    return text[text.rfind("\n", 0, found.start()) + 1: text.find("\n", found.end())].strip()


def cores() -> int:
    """Cores this process may use (nproc), not the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def ngspice_binary() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise BenchError("ngspice not found on PATH: install ngspice 45")
    return path


def run_deck(deck: Deck, build: Path, timeout: float = 1800) -> DeckRun:
    """Write the deck and the kit's .spiceinit into build/<name>/, run ngspice in batch, check its log."""
    build = Path(build).resolve()
    workdir = build / deck.name
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    run = DeckRun(deck, workdir)
    run.deck_path.write_text(deck.render(build / "models"))
    _simulate(run, timeout)
    return run


def run_netlist(netlist: Path, workdir: Path, timeout: float = 1800) -> DeckRun:
    """Run a finished netlist (for example an xschem bench with its own .control) like a deck."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    run = DeckRun(Deck(Path(netlist).stem, Path(netlist).name, "tt"), workdir)
    shutil.copyfile(netlist, run.deck_path)
    _simulate(run, timeout)
    return run


def problem_text(log: str, err: str) -> str:
    """What ngspice printed that may tell of a failure: the log and the error stream, less the spans in
    which a convergence aid (gmin or source stepping) met a singular matrix on its way and then completed, or
    after which the transient operating point (optran) succeeded."""
    return log + "\n" + OPTRAN.sub("", STEPPED.sub("", err))


def _simulate(run: DeckRun, timeout: float) -> None:
    workdir = run.workdir
    # the kit's init, and one OpenMP thread per process: the kit parallelises over processes, and
    # ngspice's default of 2 spinning threads per process made oversubscribed runs 30x slower
    (workdir / ".spiceinit").write_text(spiceinit().read_text() + "\nset num_threads=1\n")
    # standard error apart: ngspice's notes there would otherwise split the RESULT lines it prints
    with run.log_path.open("w") as log, run.err_path.open("w") as err:
        try:
            proc.run([ngspice_binary(), "-b", run.deck_path.name], cwd=workdir, stdout=log, stderr=err,
                     timeout=timeout, what=f"ngspice {run.deck.name}")
        except subprocess.TimeoutExpired as exc:
            raise BenchError(f"ngspice ran over {timeout:.0f} s {run.where()}") from exc
    text = run.log_path.read_text(errors="replace")
    problems = problem_text(text, run.err_path.read_text(errors="replace"))
    windows = run.deck.params.get("_alive", {})
    for name, value, where in ALIVE.findall(text):
        if name in windows:
            lo, hi = windows[name]
            number = _number(value)
            if not lo <= number <= hi:
                raise NotAlive(f"the circuit is not alive at {corner_label(run.deck.corner)} {where.strip()}: {name} = {value}, outside its "
                               f"sanity window {lo:g}..{hi:g} (block.toml [alive]); nothing measured {run.where()}")
    for pattern, verdict in ((NONCONVERGENCE, "did not converge"), (FAILURE, "ngspice failed")):
        found = pattern.search(problems)
        if found:
            raise BenchError(f"deck {run.deck.name} {verdict} ({_line_at(problems, found)}) {run.where()}")


def run_decks(decks: list[Deck], build: Path, jobs: int | None = None, progress: dict | None = None,
              label: str = "bench-eye", after=None) -> dict[str, DeckRun]:
    """Run decks in parallel, one ngspice process each, over the machine's cores.

    progress: {unit: total} of what the decks report by appending one line per unit done to
    `progress.txt` (`echo "<unit>" >> progress.txt`); printed every few seconds with the elapsed time
    and what is running. after(run): called in the worker as soon as its deck has finished (a reader,
    so that measuring overlaps the other decks' simulation); its result is kept as run.result.
    An interrupt stops every ngspice within a second and starts no further deck."""
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise BenchError(f"deck names must be unique: {names}")
    if not decks:
        return {}
    build = Path(build).resolve()
    jobs = jobs or cores()
    state = _State()
    watcher = None
    if progress:
        watcher = threading.Thread(target=_report, args=(build, names, progress, label, state), daemon=True)
        watcher.start()

    def work(deck: Deck) -> DeckRun:
        state.begin(deck.name, "running")
        try:
            run = run_deck(deck, build)
            if after is not None:
                state.begin(deck.name, "reading")
                run.result = after(run)
            return run
        finally:
            state.end(deck.name)

    pool = ThreadPoolExecutor(max_workers=min(jobs, len(decks)))
    futures = []
    try:
        futures = [pool.submit(work, d) for d in decks]
        finished, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [f for f in futures if f in finished and f.exception() is not None]
        if failed:
            raise failed[0].exception()
        runs = [f.result() for f in futures]
    except KeyboardInterrupt:
        proc.stop_all()  # and no tool starts again in this run
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    except BaseException:
        # one deck failed: the run stops, so its other decks are stopped too rather than finished
        for f in futures:
            f.cancel()
        proc.stop_all()
        pool.shutdown(wait=True, cancel_futures=True)
        proc.reset()
        raise
    finally:
        pool.shutdown(wait=True)
        state.done.set()
        if watcher:
            watcher.join()
    return {run.deck.name: run for run in runs}


class _State:
    """What the workers are doing now, for the progress line."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now: dict[str, str] = {}
        self.done = threading.Event()

    def begin(self, name: str, what: str) -> None:
        with self.lock:
            self.now[name] = what

    def end(self, name: str) -> None:
        with self.lock:
            self.now.pop(name, None)

    def text(self) -> str:
        with self.lock:
            items = sorted(self.now.items())
        parts = []
        for what in ("running", "reading"):
            names = [n for n, w in items if w == what]
            if names:
                shown = ", ".join(names[:6]) + (f" and {len(names) - 6} more" if len(names) > 6 else "")
                parts.append(f"{what} {shown}")
        return "; ".join(parts)


def _count_progress(build: Path, names: list[str]) -> Counter:
    counts: Counter = Counter()
    for name in names:
        path = build / name / "progress.txt"
        if path.is_file():
            counts.update(line.strip() for line in path.read_text().splitlines() if line.strip())
    return counts


def _report(build: Path, names: list[str], totals: dict, label: str, state: _State) -> None:
    start, last, last_time = time.time(), None, 0.0
    while True:
        finished = state.done.wait(3.0)
        counts = _count_progress(build, names)
        text = ", ".join(f"{unit} {counts.get(unit, 0)}/{total}" for unit, total in totals.items())
        now = state.text()
        line = f"{text}; {now}" if now and not finished else text
        if line != last or finished or time.time() - last_time > 10:
            print(f"[{label}] {line}; {time.time() - start:.0f} s", flush=True)
            last, last_time = line, time.time()
        if finished:
            return
