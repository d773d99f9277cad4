"""Benches of `zicel lib`: deck helpers, the Job a bench hands over, the registry
the benches add themselves to (register), and the pool that runs every deck of
every cell at a corner (characterise)."""
from __future__ import annotations

import json
import os
import re
import resource
import time
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from .. import corners, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from ..logic import Logic, State
from ..netlist import ports
from ..verify import extract
from . import keys
from .config import (SETTLE0, SETTLE_PER_PF, SLEW_HI, SLEW_LO, SPICE_OPTIONS)

# Cells from outside the library that the benches also run (compare: the kit's
# sg13g2_stdcell cells, at a corner of corners.KIT): name -> netlist file
EXTERNAL: dict[str, Path] = {}


def netlist_path(cell: Cell) -> Path:
    return EXTERNAL.get(cell.name) or extract.rc_path(cell.name)


def leak_netlist(cell: Cell) -> Path:
    return EXTERNAL.get(cell.name) or tools.BUILD / "pex" / cell.name / f"{cell.name}_c.spice"


def ensure_extracted(cell_list: list[Cell], say=print) -> None:
    """extract.ensure_extracted for our cells; an EXTERNAL cell brings its own netlist."""
    extract.ensure_extracted([c for c in cell_list if c.name not in EXTERNAL], say)


def node(pin: str) -> str:
    return f"n_{pin.lower()}"


def pwl(times_vals: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in times_vals) + ")"


def schedule(logic: Logic, targets: list[tuple[State, str | None, object]], start: State,
             short: bool = True) -> list[tuple[State, object]]:
    """Steps (state after the step, tag or None) visiting each (pre-state, pin, tag):
    walk to the pre-state, then take the tagged step (with a pin: that input's
    edge; without: the visit itself is the tagged step). SHORT: the walk takes the
    fewest steps, inputs that switch no output changing together (Logic.path
    together), and the targets are taken nearest first (fewest walk steps from where
    the cell is, then in the order given): one walk step per arc of a C-element, none
    for a gate whose arcs chain (A rises, A falls, A rises at the next slew ...).
    Otherwise single-input steps, the targets in the order given."""
    @lru_cache(maxsize=None)
    def walk(cur: State, pre: State, pin: str | None) -> tuple[list[State], State]:
        if pin is not None:
            return logic.path(cur, pre, short), logic.flip(pre, logic.inputs.index(pin))
        p = logic.path(cur, pre, short)
        if not p:  # already there: leave and come back, so every visit is a step
            away = logic.flip(cur, 0)
            p = [away] + logic.path(away, pre, short)
        return p[:-1], p[-1]
    steps, cur, todo = [], start, list(targets)
    while todo:
        k = min(range(len(todo)), key=lambda j: len(walk(cur, todo[j][0], todo[j][1])[0])) if short else 0
        pre, pin, tag = todo.pop(k)
        w, cur = walk(cur, pre, pin)
        steps += [(s, None) for s in w] + [(cur, tag)]
    return steps


def sources(logic: Logic, start: State, steps, times, vdd: float, prefix: str = "V", nodes=node) -> list[str]:
    """One PWL source per input: step k starts at times[k][0] and ramps in times[k][1] (s);
    with a third element True, the ramp also has a corner at its middle (the same straight
    line: a breakpoint, so ngspice takes a timepoint at the input's 50 % crossing)."""
    lines = []
    for i, pin in enumerate(logic.inputs):
        v = start.vec[i]
        pts = [(0.0, v * vdd)]
        for (s, _), (t, ramp, *mid) in zip(steps, times):
            if s.vec[i] != v:
                pts += [(t, v * vdd)] + ([(t + ramp / 2, (v + s.vec[i]) / 2 * vdd)] if mid and mid[0] else [])
                pts += [(t + ramp, s.vec[i] * vdd)]
                v = s.vec[i]
        lines.append(f"{prefix}{pin} {nodes(pin)} 0 {pwl(pts)}")
    return lines


def uniform(n: int, t0: float, period: float, ramp: float) -> list[tuple[float, float]]:
    return [(t0 + k * period, ramp) for k in range(n)]


def deck_head(cell: Cell, c: Corner, options: str | None = None) -> str:
    return (f"* zicel lib: {cell.name}\n" + spice.header(c, options or SPICE_OPTIONS)
            + f".include {netlist_path(cell)}\n")


def dut(cell: Cell, name: str = "XDUT", nodes=node) -> str:
    return f"{name} " + " ".join(p if p in ("VDD", "VSS") else nodes(p) for p in ports(cell)) + f" {cell.name}"


BENCHES = {}


def register(name):
    def deco(cls):
        BENCHES[name] = cls
        return cls
    return deco


@dataclass
class Job:
    """One ngspice deck: its text, where it runs, how to read its results."""
    cell: str
    kind: str
    name: str
    deck: str
    parse: object           # (meas dict) -> list of records, or the next Job to run (a second deck)
    retry: object = None    # () -> Job with longer windows, when settling failed
    timeout: int = 1800     # s the deck may run
    fallback: object = None  # () -> Job to run instead when ngspice aborts or times out on this one
    reject: object = None   # re.Pattern: a log that matches it counts as an abort (nothing kept)
    init: str = ""          # ngspice commands for its folder's .spiceinit (then a folder per kind)


def settle(load_pf: float, k: int) -> float:
    """Time (s) an output driving LOAD_PF at drive K gets after its input ramp."""
    return SETTLE0 + SETTLE_PER_PF * load_pf / k


def ramp_of(slew_ns: float) -> float:
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


def cache_path(deck: str, init: str = "") -> Path:
    """Where the .meas values of DECK are kept: build/sim/cache, by its content key
    (keys.deck_key: the simulator's fingerprint, the deck with its included netlists' content
    in place of their paths, the .spiceinit it runs under)."""
    key = keys.deck_key(deck, init)
    return tools.BUILD / "sim" / "cache" / key[:2] / f"{key}.json"


def simulate(deck: str, name: str, folder: Path, timeout: int, fresh: bool = False,
             reject: re.Pattern | None = None, init: str = "") -> tuple[dict, bool]:
    """spice.run, kept by content (cache_path) -> (.meas values, simulated). A rerun of
    `zicel lib` (make library) and the checks that run the same decks again (resim_check
    of a regenerated or damaged Liberty) read the values instead of simulating; CI
    starts from an empty build/, so its run is cold. A run that aborts keeps nothing.
    FRESH: simulate even if the values are kept (a measurement of the run time). REJECT:
    a log that matches it raises spice.Aborted, as an abort does. INIT: what FOLDER's
    .spiceinit adds to the kit's (spice.workdir)."""
    path = cache_path(deck, init)
    if path.exists() and not fresh:
        spice.LAST.cpu = 0.0
        return json.loads(path.read_text()), False
    meas = spice.run(deck, name, folder, timeout=timeout)
    if reject and (m := reject.search((folder / f"{name}.log").read_text(errors="replace"))):
        raise spice.Aborted(f"ngspice on {folder / name}.sp: {m.group(0)}; see {folder / name}.log")
    tools.write_atomic(path, json.dumps(meas))
    return meas, True


# A deck ngspice aborts, with no fallback of its own, is run again with each of these
# ways to its operating point in turn: DLY4 at tt_m40 got NaN node voltages from the
# first Newton attempt and converges with noopiter (gmin stepping from the start), not
# with more gmin steps; TIELO's DC state at tt_m40 converges with 100 gmin steps, and
# otherwise only through ngspice's transient op (leakage.NOT_DC).
OP_HELP = ("noopiter", "gminsteps=100")


def run_job(job: Job, c: Corner, folder_tag: str, fresh: bool = False) -> tuple[list, int, int, float]:
    """Run JOB (and its longer-window retries while an output has not settled, its
    second deck, its fallback); return (its records, simulations run, decks: run or
    read from the cache, see simulate; ngspice CPU seconds)."""
    runs = decks = helped = 0
    cpu = 0.0
    base = job.deck
    while True:
        folder = spice.workdir("lib", folder_tag, job.cell, *([job.kind] if job.init else []), init=job.init)
        decks += 1
        try:
            try:
                meas, ran = simulate(job.deck, job.name, folder, job.timeout, fresh, job.reject, job.init)
            finally:
                cpu += getattr(spice.LAST, "cpu", 0.0)
            runs += ran
            res = job.parse(meas)
        except (spice.Aborted, spice.Timeout) as e:
            runs += 1
            if job.fallback:
                job = job.fallback()
            elif isinstance(e, spice.Aborted) and helped < len(OP_HELP):
                base = base if helped else job.deck
                job = replace(job, deck=re.sub(r"^(\.option .*)$", rf"\1 {OP_HELP[helped]}", base, count=1,
                                               flags=re.M))
                helped += 1
            else:
                raise
            continue
        helped = 0
        if isinstance(res, Job):  # a bench's second run
            job = res
            continue
        err = res[0].get("error") if res else None
        if err == "unsettled" and job.retry:
            job = job.retry()
            continue
        if err:
            raise ZicelError(f"{job.cell} {job.kind} {job.name}: {err} (corner {c.name});"
                             f" see {folder / (job.name + '.log')}")
        return res, runs, decks, cpu


def longest_first(jobs: list[Job], cell_list: list[Cell]) -> list[Job]:
    """JOBS in the order the pool should take them: the longest first (deck text, which
    grows with the edges, x the cell's devices), so that no long deck runs alone at the end."""
    devices = {x.name: len(x.devices) for x in cell_list}
    return sorted(jobs, key=lambda j: -len(j.deck) * devices[j.cell])


def characterise(cell_list: list[Cell], corner: str, say=print, fresh: bool | set = False) -> dict:
    """All benches of all cells at CORNER in one pool -> {cell: {bench: [results]}, '_stats': ...
    (per_cell: the simulations and ngspice CPU seconds of each cell)}; FRESH: every deck
    simulated, none read from the cache (a cold run, as the timing run wants), or the names of
    the cells to simulate so."""
    c = corners.corner(corner)
    ensure_extracted(cell_list, say)
    jobs = longest_first([j for cell in cell_list for b in BENCHES.values() for j in b.jobs(cell, c)], cell_list)
    t = time.time()
    out: dict = {cell.name: {b: [] for b in BENCHES} for cell in cell_list}
    runs = [0, 0]
    per_cell = {cell.name: {"simulations": 0, "cpu_seconds": 0.0} for cell in cell_list}

    def work(job):
        return run_job(job, c, corner, fresh is True or (isinstance(fresh, set) and job.cell in fresh))

    def progress(job, res):
        out[job.cell][job.kind] += res[0]
        runs[0] += res[1]
        runs[1] += res[2]
        per_cell[job.cell]["simulations"] += res[1]
        per_cell[job.cell]["cpu_seconds"] += res[3]

    load0 = os.getloadavg()[0]
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    tools.parallel(work, jobs, progress, label=f"lib {corner}", say=say)
    dt = time.time() - t
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["_stats"] = {"corner": corner, "cells": len(cell_list), "simulations": runs[0], "cached": runs[1] - runs[0],
                     "timed_cells": sum(1 for x in cell_list if Logic(x).arcs()),
                     "seconds": round(dt, 1), "cpu_seconds": round(cpu1.ru_utime + cpu1.ru_stime
                                                                   - cpu0.ru_utime - cpu0.ru_stime, 1),
                     "jobs": tools.jobs(), "cpus": len(os.sched_getaffinity(0)),
                     "loadavg": [round(load0, 1), round(os.getloadavg()[0], 1)],
                     "per_cell": {k: {"simulations": v["simulations"], "cpu_seconds": round(v["cpu_seconds"], 2)}
                                  for k, v in per_cell.items()}}
    say(f"lib {corner}: {len(cell_list)} cells, {runs[0]} simulations" + (f" ({runs[1] - runs[0]} decks kept from an"
        " earlier run)" if runs[1] > runs[0] else "") + f" in {dt:.0f} s on {tools.jobs()} threads")
    return out
