"""The switching-and-holding walk of every state-holding cell over many mismatch samples
(sample.py), the nominal walk beside them, and the summary per cell and corner."""
from __future__ import annotations

import math
import statistics
from pathlib import Path

from .. import corners, logic, tools
from .. import cells as cells_mod
from ..cells import Cell
from ..errors import ZicelError
from ..verify import extract, proof
from .sample import TAG, sample

SAMPLES = 200
CORNERS = ("ss", "ff")
SEED0 = 1


def state_cells() -> list[Cell]:
    """Every cell whose table has a state-holding (set / reset) output."""
    return [c for c in (cells_mod.get(n) for n in cells_mod.names()) if logic.is_state_holding(c)]


def nominal(cell: Cell, corner: str, vec, vlog, netlist_file: Path, tag: str = TAG) -> dict:
    """The walk without mismatch (the corner's own models), both leakage directions: the reference."""
    rs = [proof.check(cell, corner, netlist_file, tag=tag + "_nom", vec=vec, vlog=vlog, leak_to=lk)
          for lk in proof.LEAKS]
    return {"ok": not any(r["errors"] for r in rs), "errors": [e for r in rs for e in r["errors"]][:3],
            "worst_level_V": max((r["worst_level_V"] for r in rs if r["worst_level_V"] is not None), default=None),
            "worst_delay_s": max((r["worst_delay_s"] for r in rs if r["worst_delay_s"] is not None), default=None)}


def summary(cell: Cell, corner: str, samples: list[dict], nom: dict) -> dict:
    """Per cell and corner: failures with their seeds and reasons, the margins, and the measured
    spread of the draws (that every device instance draws its own mismatch)."""
    vdd = corners.corner(corner).vdd
    fails = [s for s in samples if not s["ok"]]
    lv = max(samples, key=lambda s: s["worst_level_V"])
    # a sample whose output never made an edge has no delay: worse than any measured one
    delay = lambda s: math.inf if s["worst_delay_s"] is None else s["worst_delay_s"]
    delays = [s["worst_delay_s"] for s in samples if s["worst_delay_s"] is not None] or [math.inf]
    dl = max(samples, key=delay)
    z = [d["z_vt"] for s in samples for d in s["draws"]]
    per_dev: dict = {}
    for s in samples:
        for d in s["draws"]:
            per_dev.setdefault(d["dev"], []).append(d["z_vt"])
    return {
        "cell": cell.name, "corner": corner, "vdd": vdd, "samples": len(samples),
        "seeds": [min(s["seed"] for s in samples), max(s["seed"] for s in samples)],
        "leaks": {lk: sum(s["leak_to"] == lk for s in samples) for lk in proof.LEAKS},
        "failed": len(fails), "fail_seeds": [s["seed"] for s in fails][:20],
        "reasons": sorted({s["reason"] for s in fails}), "first_error": fails[0]["errors"][0] if fails else "",
        "nominal": nom,
        "level_limit_V": proof.RAIL_TOL * vdd, "worst_level_V": lv["worst_level_V"], "worst_level_seed": lv["seed"],
        "delay_limit_s": proof.SETTLE, "delay_mean_s": statistics.fmean(delays),
        "delay_sigma_s": statistics.stdev(delays) if len(delays) > 1 else 0.0,
        "worst_delay_s": delay(dl), "worst_delay_seed": dl["seed"],
        "devices": len(samples[0]["draws"]),
        "distinct_min": min(len({d["delvto"] for d in s["draws"]}) for s in samples),
        "z_mean": statistics.fmean(z), "z_sigma": statistics.pstdev(z),
        "z_sigma_per_device": statistics.fmean(statistics.pstdev(v) for v in per_dev.values()) if len(samples) > 1
        else None,
    }


def run(cell_list: list[Cell], corner_names, samples: int = SAMPLES, seed0: int = SEED0,
        netlist_file: Path | None = None, tag: str = TAG, say=print) -> list[dict]:
    """Every cell x corner x sample (seeds SEED0 .. SEED0 + SAMPLES - 1) in parallel, one ngspice
    thread each, then the nominal walks; -> one summary() per cell x corner. NETLIST_FILE (one
    cell): another netlist of it (a planted fault) in place of its R+C netlist."""
    if samples < 1:
        raise ZicelError(f"--samples {samples}: give at least 1")
    for cn in corner_names:
        corners.corner(cn)
    bad = [c.name for c in cell_list if not logic.is_state_holding(c)]
    if bad:
        raise ZicelError(f"{' '.join(bad)}: no state-holding output; the Monte Carlo is for C-elements and latches")
    if netlist_file is None:
        extract.ensure_extracted(cell_list, say)
    files = {c.name: Path(netlist_file) if netlist_file else extract.rc_path(c.name) for c in cell_list}
    model = proof.model_file(cell_list)
    prep = {}
    for c in cell_list:
        vec = proof.vectors(c)
        prep[c.name] = (vec, proof.verilog_run(c, vec, model))
    jobs = [(c, cn, seed0 + i) for c in cell_list for cn in corner_names for i in range(samples)]

    def one(job):
        c, cn, seed = job
        return sample(c, cn, seed, *prep[c.name], files[c.name], tag)

    def progress(job, r):
        if not r["ok"]:
            say(f"  {r['cell']} {r['corner']} seed {r['seed']} leak->{r['leak_to']}: FAIL ({r['reason']}) "
                f"{r['errors'][0]}")

    res = tools.parallel(one, jobs, progress, label=f"montecarlo ({len(jobs)} samples)", say=say)
    noms = tools.parallel(lambda j: nominal(j[0], j[1], *prep[j[0].name], files[j[0].name], tag),
                          [(c, cn) for c in cell_list for cn in corner_names])
    out = []
    for (c, cn), nom in zip([(c, cn) for c in cell_list for cn in corner_names], noms):
        out.append(summary(c, cn, [r for r in res if r["cell"] == c.name and r["corner"] == cn], nom))
    return out
