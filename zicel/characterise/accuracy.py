"""`zicel lib --accuracy`: the simulator settings against a tight reference, and the
tables' own interpolation error, at the grid-cell centres."""
from __future__ import annotations

import json
import math
import resource

from .. import cells as cells_mod
from .. import corners, tools
from ..cells import Cell
from ..logic import Logic
from .bench import ensure_extracted, run_job
from .checks import arc_job, bilinear
from .reader import parse_lib
from .config import SLEWS, SPICE_OPTIONS, TSTEP, drive, lib_path, loads
from .timing import TimingBench


ACCURACY_CELLS = ("INV_1", "C2_CMA_STD", "C3_CSU_INV", "C2_RSTN_INV")
ACCURACY_SLEWS = (0.02, 0.2, 2.0)
ACCURACY_LOADS_X1 = (0.001, 0.02, 0.2)
ACCURACY_SIMS = {  # name -> (ngspice options, maximum step)
    "reference": ("reltol=1e-6 trtol=1 chgtol=1e-17", 5e-12),
    "library": (SPICE_OPTIONS, TSTEP),
    "trtol 1 (until issue 17)": ("reltol=1e-3 trtol=1 chgtol=1e-16", TSTEP),
}


def accuracy(corner: str = "tt", say=print) -> dict:
    """Delay, transition and energy of ACCURACY_CELLS at 3 x 3 table points with
    each of ACCURACY_SIMS; worst deviation from the reference and CPU time per
    setting -> build/lib/accuracy.json (a section of reports/characterisation.md).
    `zicel lib --accuracy` (several minutes: the reference is slow)."""
    c = corners.corner(corner)
    cl = [cells_mod.get(n) for n in ACCURACY_CELLS]
    ensure_extracted(cl, say)
    vals, cpu = {}, {}
    for k, (name, sim) in enumerate(ACCURACY_SIMS.items()):
        jobs = [TimingBench.job(cell, c, x * drive(cell), ACCURACY_SLEWS, tag=f"_acc{k}", sim=sim)
                for cell in cl for x in ACCURACY_LOADS_X1]
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        res = tools.parallel(lambda j: run_job(j, c, corner + "_accuracy", fresh=True)[0], jobs)   # CPU measured
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[name] = round(c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime, 1)
        vals[name] = {(j.cell, r["slew"], r["load"], k): a for j, rs in zip(jobs, res) for r in rs
                      for k, a in r["arcs"].items()}
        say(f"accuracy {name}: {cpu[name]} s CPU")
    ref = vals["reference"]
    out = {"corner": corner, "cells": list(ACCURACY_CELLS), "slews": list(ACCURACY_SLEWS),
           "loads_x1": list(ACCURACY_LOADS_X1), "cpu_seconds": cpu, "sims": ACCURACY_SIMS, "worst": {}}
    for name in ACCURACY_SIMS:
        if name == "reference":
            continue
        w = {}
        for key, a in vals[name].items():
            for q in ("delay", "trans", "energy"):
                d = abs(a[q] - ref[key][q]) / abs(ref[key][q])
                if d > w.get(q, (0,))[0]:
                    w[q] = (round(d, 5), f"{key[0]} {key[3]} slew {key[1]:g} ns load {key[2] * 1e3:g} fF")
        out["worst"][name] = w
    out["interpolation"] = interpolation(corner, cl, say)
    tools.write_atomic(tools.build("lib", "accuracy.json"), json.dumps(out, indent=1))
    return out


INTERP_CELLS = 3      # grid cells per axis sampled at their geometric centre (first, middle, last)


def interpolation(corner: str, cl: list[Cell], say=print) -> dict:
    """The table's own error: arc_job at the geometric centre of grid cells (first,
    middle and last interval of each axis, every arc of CL) against the committed
    Liberty's bilinear interpolation -> worst |deviation| of delay and transition."""
    c = corners.corner(corner)
    tabs = parse_lib(lib_path(corner).read_text())
    pts = []
    for cell in cl:
        ld = loads(cell)
        picks = lambda ax: [math.sqrt(ax[i] * ax[i + 1]) for i in (0, len(ax) // 2 - 1, len(ax) - 2)]  # noqa: E731
        pts += [(cell, a, sl, lo) for a in Logic(cell).arcs() for sl in picks(SLEWS) for lo in picks(ld)]
    res = tools.parallel(lambda p: run_job(arc_job(p[0], c, *p[1:], tag="_interp"), c, corner + "_accuracy")[0][0], pts)
    worst: dict = {}
    for (cell, a, sl, lo), r in zip(pts, res):
        d = "rise" if a.out_rise else "fall"
        t = tabs[cell.name][(a.pin, a.out)]
        for kind, q in ((f"cell_{d}", "delay"), (f"{d}_transition", "trans")):
            dev = abs(bilinear(*t[kind], sl, lo) - r[q]) / abs(r[q])
            if dev > worst.get(q, (0,))[0]:
                worst[q] = (round(dev, 5), f"{cell.name} {a.key} slew {sl:.3g} ns load {lo * 1e3:.3g} fF")
    say(f"accuracy interpolation: {len(pts)} centre points, worst delay {worst['delay'][0]:.2%},"
        f" transition {worst['trans'][0]:.2%}")
    return {"points": len(pts), "worst": worst}
