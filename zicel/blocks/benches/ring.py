"""The ring blocks' bench (ring_cma, ring_csu, ring_cvb, ring_cmo; zicel.ring): the ring's
period and per-stage delay from the Liberty (closed-slew OpenSTA at the routed loads) at tt,
ss and ff; the routed GDS extracted with Magic (R+C) and run in ngspice (ring node, divider,
eq. 4 / 5, the first toggle's edge count); the routed netlist at transistor level without
wires. `zicel ring` (ring_cmd) runs the blocks and writes reports/ring.md."""
from __future__ import annotations

import json
import time
from pathlib import Path

from ... import corners, spice, tools
from ...characterise.config import lib_path
from ...errors import ZicelError
from ...ring import design, measure, report, sim
from ...ring import sta as ring_sta
from ..openroad import read_def
from ..report import fmt
from . import BENCHES

CORNERS = corners.SIGNOFF       # tt, ss, ff: STA and both simulations
SCHEMATIC_PERIODS = 24          # ring periods of the run without wires (after SKIP_PERIODS)
SKIP_PERIODS = 4                # ring periods left out after reset (the start, a few stage delays)
STOP_MARGIN = 1.15              # extracted run: the ring measured slower than the slower of STA and the run without
                                # wires by up to this (the 15 % STA tolerance); slower still ends short: an error


def probes(d: design.Design) -> dict:
    """Nets named in the extraction: the ring nodes and the divider stages, by their drivers."""
    out = {f"c{i}": (f"s{i}", "Q") for i in range(1, d.stages + 1)}
    out.update({f"t{k}": (f"ds{k}", "Q") for k in range(1, d.divider + 1)})
    return out


def needed_ns(d: design.Design, period_ns: float) -> float:
    """Simulated time for SKIP_DIVIDED + 2 MIN_PERIODS + 1 divided transitions after reset; the first
    may come as late as one divided period (two transitions) after the start (the divider's free phase)."""
    transitions = measure.SKIP_DIVIDED + 2 * measure.MIN_PERIODS + 1 + 2
    return sim.RESET_NS + STOP_MARGIN * transitions * 2 ** (d.divider - 1) * period_ns


def corner_run(job) -> dict:
    """One corner: the run without wires, then the extracted run; every figure and check."""
    name, d, run, masters, rc, corner, sta_period = job
    vdd = corners.corner(corner).vdd
    out = {"corner": corner, "errors": []}
    nodes = [f"c{i}" for i in range(1, d.stages + 1)] + [f"t{k}" for k in range(1, d.divider + 1)]
    t0 = time.time()
    folder = spice.workdir("ring", name, corner, "schematic")
    stop = sim.RESET_NS + (SKIP_PERIODS + SCHEMATIC_PERIODS + 1) * 1.5 * sta_period
    try:
        w = sim.run_deck(sim.deck(sim.schematic_body(run, name, masters), corner, stop, nodes[:d.stages], "@DATA@",
                                  f"{name}: routed netlist, schematic cells, no wires"), name, folder, 3600)
        out["schematic"] = measure.ring_only(w, vdd, d.stages, d.tokens, d.tap, SKIP_PERIODS)
    except ZicelError as e:
        out["schematic"] = {"errors": [str(e)]}
    out["errors"] += [f"no wires: {e}" for e in out["schematic"]["errors"]]
    out["schematic_s"] = round(time.time() - t0, 1)
    t0 = time.time()
    folder = spice.workdir("ring", name, corner, "extracted")
    stop = needed_ns(d, max(sta_period, out["schematic"].get("ring_period_ns", 0)))
    try:
        w = sim.run_deck(sim.deck(sim.flat_body(rc), corner, stop, nodes, "@DATA@",
                                  f"{name}: Magic R+C of the routed GDS"), name, folder, 7200)
        out["extracted"] = measure.analyse(w, vdd, d.stages, d.tokens, d.divider, d.tap)
    except ZicelError as e:
        out["extracted"] = {"errors": [str(e)]}
    out["errors"] += [f"extracted: {e}" for e in out["extracted"]["errors"]]
    out["extracted_s"] = round(time.time() - t0, 1)
    out["stop_ns"] = round(stop, 1)
    out["deck"] = str(folder / f"{name}.sp")
    return out


class Ring:
    sta_corners = CORNERS

    def __init__(self, topology: str):
        self.topology = topology
        self.design = design.build(topology)
        self.corners = CORNERS           # simulated corners; `zicel ring T --corner C` narrows them
        self.sta_results: dict = {}
        d = self.design
        self.about = (f"A {d.stages}-stage Muller ring of {d.cell} ({topology.upper()}) with {d.tokens} tokens, "
                      f"read at c{d.tap} through a {d.divider}-stage divider of LATCH toggles "
                      "(zicel/ring/design.py); figures in reports/ring.md (`zicel ring all`).")

    def sta(self, run: Path, name: str, src: Path, text: str, corner: str) -> dict:
        r = ring_sta.run_sta(run, name, src / f"{name}.sdc", lib_path(corner), self.design, corner)
        self.sta_results[corner] = r
        r["summary"] = (f"ring period {fmt(r.get('period_ns'))} ns, per stage {fmt(r.get('per_stage_ns'))} ns"
                        f" ({r['runs']} runs to close the slews)")
        return r

    def spice(self, run: Path, name: str, masters: list[str]) -> dict:
        d = self.design
        t0 = time.time()
        try:
            rc = sim.extract_routed(run / f"{name}_flat.gds", name, read_def(run / f"{name}.def")["components"],
                                    probes(d), run / "pex")
        except (ZicelError, ValueError) as e:
            return {"pass": False, "why": f"Magic extraction of the routed GDS: {e}", "corners": {}}
        pex_s = round(time.time() - t0, 1)
        missing = [c for c in self.corners if "period_ns" not in self.sta_results.get(c, {})]
        if missing:
            return {"pass": False, "why": f"no STA period at {', '.join(missing)} (the run's length comes from it)",
                    "corners": {}}
        jobs = [(name, d, run, masters, rc, c, self.sta_results[c]["period_ns"]) for c in self.corners]
        with tools.heartbeat(f"{name} ngspice at {', '.join(self.corners)}"):
            res = dict(zip(self.corners, tools.parallel(corner_run, jobs)))
        why = [f"{c}: {e}" for c, r in res.items() for e in r["errors"]]
        summary = "; ".join(f"{c} per stage {fmt(r['extracted'].get('per_stage_ns'))} ns"
                            f" (eq. 4; no wires {fmt(r['schematic'].get('per_stage_ns'))})" for c, r in res.items())
        return {"pass": not why, "why": "; ".join(why), "corners": res, "pex": str(rc), "pex_s": pex_s,
                "summary": summary}

    def report(self, r: dict) -> list[str]:
        return report.block_section(r, self.design)


for _t in design.TOPOLOGIES:
    BENCHES[design.block_name(_t)] = Ring(_t)


def ring_cmd(topology: str, corner: str | None, say=print) -> list[str]:
    """`zicel ring TOPOLOGY --corner C` (one ring, figures printed) or `zicel ring all` (reports/ring.md)."""
    from .. import flow
    from . import get
    if topology == "blocks":
        for p in design.write_blocks(tools.ROOT / "blocks"):
            say(f"ring: wrote {p}")
        return []
    topologies = list(design.TOPOLOGIES) if topology == "all" else [topology]
    if topologies[0] not in design.TOPOLOGIES:
        raise ZicelError(f"unknown topology {topology!r}; use one of {', '.join(design.TOPOLOGIES)}, all or blocks")
    wanted = CORNERS if corner is None else (corner,)
    for c in wanted:
        if c not in CORNERS:
            raise ZicelError(f"zicel ring runs at {', '.join(CORNERS)}; not {c!r}")
    errors, results = [], {}
    for t in topologies:
        name = design.block_name(t)
        bench = get(name)
        bench.corners = wanted
        r = flow.run_block(name, say=say, write_report=False)
        errors += [f"{name}: {e}" for e in flow.errors_of(r)]
        results[t] = r
        tools.write_atomic(tools.build("ring", f"{name}.json"), json.dumps(r, indent=1, default=str))
        for line in report.explain(r, bench.design):
            say(line)
    if topology == "all":
        say(f"ring: wrote {report.write(results, {t: get(design.block_name(t)).design for t in topologies})}")
    return errors
