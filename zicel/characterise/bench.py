"""Benches of `zicel lib`: deck helpers, the Job a bench hands over, the registry
the benches add themselves to (register), and the pool that runs every deck of
every cell at a corner (characterise)."""
from __future__ import annotations

import os
import resource
import time
from dataclasses import dataclass
from pathlib import Path

from .. import corners, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from ..logic import Logic, State
from ..netlist import ports
from ..verify import extract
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


def schedule(logic: Logic, targets: list[tuple[State, str | None, object]], start: State) -> list[tuple[State, object]]:
    """Steps (state after the step, tag or None) visiting each (pre-state, pin, tag):
    walk to the pre-state, then take the tagged step (with a pin: that input's
    edge; without: the visit itself is the tagged step)."""
    steps, cur = [], start
    for pre, pin, tag in targets:
        if pin is not None:
            for s in logic.path(cur, pre):
                steps.append((s, None))
            nxt = logic.flip(pre, logic.inputs.index(pin))
            steps.append((nxt, tag))
            cur = nxt
        else:
            p = logic.path(cur, pre)
            if not p:  # already there: leave and come back, so every visit is a step
                p = logic.path(cur, logic.flip(cur, 0)) + logic.path(logic.flip(cur, 0), pre)
            for s in p[:-1]:
                steps.append((s, None))
            steps.append((p[-1], tag))
            cur = p[-1]
    return steps


def sources(logic: Logic, start: State, steps, times, vdd: float, prefix: str = "V", nodes=node) -> list[str]:
    """One PWL source per input: step k starts at times[k][0] and ramps in times[k][1] (s)."""
    lines = []
    for i, pin in enumerate(logic.inputs):
        v = start.vec[i]
        pts = [(0.0, v * vdd)]
        for (s, _), (t, ramp) in zip(steps, times):
            if s.vec[i] != v:
                pts += [(t, v * vdd), (t + ramp, s.vec[i] * vdd)]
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


def settle(load_pf: float, k: int) -> float:
    """Time (s) an output driving LOAD_PF at drive K gets after its input ramp."""
    return SETTLE0 + SETTLE_PER_PF * load_pf / k


def ramp_of(slew_ns: float) -> float:
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


def run_job(job: Job, c: Corner, folder_tag: str) -> tuple[list, int]:
    """Run JOB (and its longer-window retries while an output has not
    settled); return (its records, simulations run)."""
    runs = 0
    while True:
        folder = spice.workdir("lib", folder_tag, job.cell)
        runs += 1
        try:
            res = job.parse(spice.run(job.deck, job.name, folder, timeout=job.timeout))
        except (spice.Aborted, spice.Timeout):
            if not job.fallback:
                raise
            job = job.fallback()
            continue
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
        return res, runs


def characterise(cell_list: list[Cell], corner: str, say=print) -> dict:
    """All benches of all cells at CORNER in one pool -> {cell: {bench: [results]}, '_stats': ...}."""
    c = corners.corner(corner)
    ensure_extracted(cell_list, say)
    by_name = {x.name: x for x in cell_list}
    jobs = [j for cell in cell_list for b in BENCHES.values() for j in b.jobs(cell, c)]
    jobs.sort(key=lambda j: -len(j.deck) * len(by_name[j.cell].devices))  # longest first: no lone tail
    t = time.time()
    out: dict = {cell.name: {b: [] for b in BENCHES} for cell in cell_list}
    runs = [0]

    def work(job):
        return run_job(job, c, corner)

    def progress(job, res):
        out[job.cell][job.kind] += res[0]
        runs[0] += res[1]

    load0 = os.getloadavg()[0]
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    tools.parallel(work, jobs, progress, label=f"lib {corner}", say=say)
    dt = time.time() - t
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["_stats"] = {"corner": corner, "cells": len(cell_list), "simulations": runs[0],
                     "timed_cells": sum(1 for x in cell_list if Logic(x).arcs()),
                     "seconds": round(dt, 1), "cpu_seconds": round(cpu1.ru_utime + cpu1.ru_stime
                                                                   - cpu0.ru_utime - cpu0.ru_stime, 1),
                     "jobs": tools.jobs(), "cpus": os.cpu_count(),
                     "loadavg": [round(load0, 1), round(os.getloadavg()[0], 1)]}
    say(f"lib {corner}: {len(cell_list)} cells, {runs[0]} simulations in {dt:.0f} s on {tools.jobs()} threads")
    return out
