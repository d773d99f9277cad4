"""The bench of the blocks zicel.blocks.generate makes (blocks/NAME/block.yaml with `generate:`).

At a thousand instances and more the whole block is not run at transistor level. What is checked:
  - OpenSTA at tt and ss on the routed netlist and its SPEF, with a Liberty that holds every cell of
    the block: no warning, every cut of the SDC in effect, the worst path and each pipeline's request
    path req_in -> req_out where OpenSTA's own loop cuts left it whole; the SDC must leave no loop of
    the block's timing graph whole (uncut_loop);
  - iverilog (the shared flow step): liveness of every stage (zicel.blocks.testbench);
  - ngspice, transistor level, on one part of the routed netlist: ring r0 alone (its cells as
    write_cdl placed them, the cells' schematic SPICE, no wire parasitics) running free
    (step = 1, hold = 0) at tt: it must oscillate with a steady period.
"""
from __future__ import annotations

import re
import shutil
import time
from pathlib import Path

from ... import cells as cells_mod
from ... import corners, kit, netlist, spice, tools
from ...errors import ZicelError
from .. import generate
from ..config import STA_CORNERS, cpu, instances, liberty
from ..openroad import route_times
from ..report import fmt
from ..sta import connectivity
from . import register

RING = "r0"                 # the ring simulated at transistor level
NS_PER_STAGE = 0.5         # ring period per stage at tt, rounded up: 5.46 ns / 12 stages (hs1k), 6.97 ns / 16 (hs3k)
PERIODS = (4, 5, 6)         # ring_r0 periods measured: rise k to k + 1 (hs3k's 16-stage ring settles by rise 4)
STEADY = 0.01               # steady state: every measured period within 1 % of their mean
FANS = {"rstn": "reset", "rst": "reset high", "step": "vdd", "hold": "0"}   # ring inputs from the trees


def tree_of(net: str) -> str | None:
    """Which fan-out tree (generate.FANS) a net belongs to: the port itself or a buffer output SRC_t..."""
    return next((f for f in sorted(FANS, key=len, reverse=True) if net == f or net.startswith(f + "_t")), None)


def ring_deck(run: Path, name: str, corner_name: str = "tt") -> tuple[str, int, list[str], float]:
    """Ring RING's instances from the routed netlist (write_cdl) with the cells' schematic SPICE; its
    inputs from the fan-out trees driven by sources (rstn low for 1 ns, step = 1, hold = 0).
    Returns (deck, cells in the ring, measurement names, simulated ns)."""
    c = corners.corner(corner_name)
    vdd, half = c.vdd, c.vdd / 2
    lines = [ln.split() for ln in netlist.join_continuations((run / f"{name}_top.cdl").read_text())]
    ring = [f for f in lines if f and f[0].startswith(f"X{RING}_")]
    masters = sorted({f[-1] for f in ring})
    cells = {m: cells_mod.get(m) for m in masters}
    driven, used = set(), set()
    for f in ring:
        pins = dict(zip(netlist.ports(cells[f[-1]]), f[1:-1]))
        driven |= {pins[p] for p in cells[f[-1]].outputs}
        used |= {n for p, n in pins.items() if p not in cells[f[-1]].outputs}
    inputs = sorted(used - driven - {"VDD", "VSS"})
    strange = [n for n in inputs if not tree_of(n)]
    if not ring or strange:
        raise ValueError(f"ring {RING} in {run / (name + '_top.cdl')}: {len(ring)} instances, inputs from outside"
                         f" the fan-out trees: {strange}")
    src = {"reset": f"PWL(0 0 1n 0 1.2n {vdd})", "reset high": f"PWL(0 {vdd} 1n {vdd} 1.2n 0)", "vdd": f"{vdd}", "0": "0"}
    out = f"ring_{RING}"
    t_stop = 1 + (PERIODS[-1] + 2) * NS_PER_STAGE * generate.load(name)["ring"]   # ns: 1 ns of reset, then rises
    deck = [f"* {name}: ring {RING} of the routed netlist (write_cdl) with the cells' schematic SPICE, free running",
            spice.header(c, "reltol=3e-3 abstol=1e-10 vntol=1e-4 method=gear"),
            spice.subckts(list(cells.values())),
            *(" ".join(f) for f in ring),
            *(f"V{k} {n} 0 {src[FANS[tree_of(n)]]}" for k, n in enumerate(inputs)),
            f"Cout {out} 0 10f",
            f".tran 10p {t_stop}n"]
    meas = []
    for k in PERIODS:
        meas.append(f"period_{k}")
        deck.append(f".meas tran period_{k} trig v({out}) val={half} rise={k} targ v({out}) val={half} rise={k + 1}")
    meas += ["low", "high"]
    deck += [f".meas tran low min v({out}) from=20n to={t_stop}n", f".meas tran high max v({out}) from=20n to={t_stop}n"]
    return "\n".join(deck), len(ring), meas, t_stop


def run_ring(run: Path, name: str) -> dict:
    try:
        deck, n, wanted, t_stop = ring_deck(run, name)
    except ValueError as e:
        return {"pass": False, "why": str(e), "ran": False}
    folder = spice.workdir("block", name)
    t0, c0 = time.time(), cpu()
    try:
        res = spice.run(deck, f"{name}_{RING}", folder, timeout=3600)
    except ZicelError as e:
        return {"pass": False, "why": str(e), "ran": False}
    periods = [res.get(f"period_{k}") for k in PERIODS]
    vdd = corners.corner("tt").vdd
    why = []
    if None in periods:
        why.append(f"fewer than {PERIODS[-1] + 1} rises of ring_{RING} in {t_stop} ns")
    else:
        mean = sum(periods) / len(periods)
        if any(abs(p - mean) > STEADY * mean for p in periods):
            why.append(f"periods {[f'{p * 1e9:.3f}' for p in periods]} ns differ by more than {STEADY:.0%}")
    if not (res.get("low", vdd) < 0.1 * vdd and res.get("high", 0) > 0.9 * vdd):
        why.append(f"ring_{RING} does not swing rail to rail ({res.get('low')} .. {res.get('high')} V)")
    ok = not why
    period = sum(periods) / len(periods) * 1e9 if ok else None
    return {"pass": ok, "ran": True, "why": "; ".join(why) + (f" (see {folder / (name + '_' + RING + '.log')})" if why else ""),
            "cells": n, "period_ns": period, "periods_ns": [p * 1e9 if p else None for p in periods],
            "seconds": round(time.time() - t0, 1), "cpu_seconds": round(cpu() - c0, 1),
            "deck": str(folder / f"{name}_{RING}.sp"), "summary": f"ring {RING} ({n} cells), tt: period {fmt(period)} ns"}


_CUT = re.compile(r"^set_disable_timing -from (\w+) -to (\w+) \[get_cells (\w+)\]", re.M)


def uncut_loop(verilog_text: str, sdc_text: str) -> list[str]:
    """A loop of the block's timing graph (every cell's arcs from its inputs to its outputs) that the
    SDC's set_disable_timing arcs leave whole, as the instances along it; [] if every loop is cut."""
    cuts = {(i, a, z) for a, z, i in _CUT.findall(sdc_text)}
    conn = connectivity(verilog_text)
    lib = {cell: cells_mod.get(cell) for cell in {c for c, _ in conn.values()}}
    succ: dict = {}
    for inst, (cell, pins) in conn.items():
        c = lib[cell]
        for a in c.inputs:
            for z in c.outputs:
                if a in pins and z in pins and (inst, a, z) not in cuts:
                    succ.setdefault(pins[a], []).append((pins[z], inst))
    state: dict = {}           # net -> 1 on the DFS path, 2 done
    for start in list(succ):
        if state.get(start):
            continue
        stack, path = [(start, iter(succ.get(start, ())))], [(start, None)]
        state[start] = 1
        while stack:
            net, it = stack[-1]
            nxt = next(it, None)
            if nxt is None:
                state[net] = 2
                stack.pop()
                path.pop()
            elif state.get(nxt[0]) == 1:
                nets = [n for n, _ in path]
                return [i for _, i in path[nets.index(nxt[0]) + 1:]] + [nxt[1]]
            elif not state.get(nxt[0]):
                state[nxt[0]] = 1
                stack.append((nxt[0], iter(succ.get(nxt[0], ()))))
                path.append(nxt)
    return []


def run_sta(run: Path, name: str, sdc: Path, pipes: list[str], corner: str) -> dict:
    """OpenSTA with CORNER's Liberty on the routed netlist and SPEF: the worst path, each pipeline's
    req_in -> req_out where OpenSTA left it whole, the SDC's cuts that took effect and OpenSTA's own
    loop cuts (OpenSTA 3.1.0 levelises the graph without looking at set_disable_timing and cuts arcs of
    its own, zicel.blocks.sta; whether the SDC cuts every loop is uncut_loop's question)."""
    d = run / "sta" / corner
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    cmds = [f"read_liberty {liberty(corner)}", f"read_verilog {run / (name + '_routed.v')}", f"link_design {name}",
            f"read_sdc {sdc}", f"read_spef {run / (name + '.spef')}",
            f"report_checks -unconstrained -path_delay max -format full -digits 3 > {d / 'worst.txt'}",
            f"report_disabled_edges > {d / 'disabled.txt'}"]
    for p in pipes:
        cmds.append(f"report_checks -unconstrained -format full -digits 3 -from [get_ports req_in_{p}]"
                    f" -to [get_ports req_out_{p}] > {d / ('path_' + p + '.txt')}")
    (d / "sta.tcl").write_text("\n".join(cmds + ["exit"]) + "\n")
    log = d / "sta.log"
    rc = kit.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(d / "sta.tcl")], log)
    text = log.read_text(errors="replace")
    res = {"corner": corner, "warnings": re.findall(r"^(?:Warning|Error).*", text, re.M), "errors": [], "paths": {}}
    if rc != 0:
        res["warnings"].append(f"sta exit {rc}; see {log}")
    arrival = lambda t: (lambda m: float(m.group(1)) if m else None)(re.search(r"^\s*(-?[\d.]+)\s+data arrival time", t, re.M))
    for p in pipes:
        f = d / f"path_{p}.txt"
        res["paths"][p] = arrival(f.read_text()) if f.exists() else None
    w = (d / "worst.txt").read_text() if (d / "worst.txt").exists() else ""
    ends = re.findall(r"^(Startpoint|Endpoint): (\S+)", w, re.M)
    res["worst"] = {"arrival": arrival(w), **{k.lower(): v for k, v in ends}}
    edges = [ln.split() for ln in (d / "disabled.txt").read_text().splitlines()] if (d / "disabled.txt").exists() else []
    res["sdc_cuts"] = sum(1 for e in edges if "constraint" in " ".join(e[3:]))
    res["sta_loop_cuts"] = sorted(" ".join(e[:3]) for e in edges if "loop" in e[3:] and "constraint" not in " ".join(e[3:]))
    if res["worst"]["arrival"] is None:
        res["errors"].append(f"no path reported; see {d / 'worst.txt'}")
    return res


def lvs_rows(r: dict) -> list[str]:
    """The three LVS verdicts of the block, and the cells the former flat compare failed in."""
    insts = {i: c for c, i in instances(Path(r["netlist"]).read_text())}
    rows = ["| LVS | verdict | devices | wall / CPU s |", "|---|---|---|---|"]
    secs, cpus = r["seconds"], r.get("cpu_seconds", {})
    lv, ng, fl = r["lvs"], r["netgen"], r.get("lvs_flat")
    rows.append(f"| kit LVS, hierarchical (sign-off: `run_lvs.py --run_mode=deep`, cells as subcircuits) | "
                f"{'match' if lv['match'] else 'FAIL'} | {lv.get('devices')} ({lv.get('instances')} cell instances) | "
                f"{secs.get('kit_lvs', 0):.0f} / {cpus.get('kit_lvs', 0):.0f} |")
    rows.append(f"| netgen (second opinion: Magic extraction of the block flattened) | {'match' if ng['match'] else 'FAIL'} | "
                f"{' / '.join(map(str, ng['devices']))} (layout / schematic) | {secs.get('netgen', 0):.0f} / "
                f"{cpus.get('netgen', 0):.0f} |")
    if fl:
        bad = sorted({d.split(".")[0].lower() for d in (fl["mismatch"] or {}).get("devices", [])})
        where = ", ".join(f"{i} ({insts.get(i, '?')})" for i in bad)
        rows.append(f"| kit LVS, the former flat compare (for the record; block flattened, cells' labels dropped) | "
                    f"{'match' if fl['match'] else 'FAIL: devices of ' + where} | {fl['extracted']} | "
                    f"{secs.get('kit_lvs_flat', 0):.0f} / {cpus.get('kit_lvs_flat', 0):.0f} |")
    return rows


def report(r: dict) -> list[str]:
    name, o, fp = r["name"], r["openroad"], r["floorplan"]
    p = generate.load(name)
    b = generate.build(name, p)
    lines = ["## Generated block", "",
             f"`zicel generate {name}` writes `{name}.v`, `{name}.sdc`, `{name}_tb.v` and `roles.yaml` from "
             f"`blocks/{name}/block.yaml` (the same file gives the same sources): {len(b.insts)} instances, "
             f"{len(b.stages)} pipeline stages in {p['pipelines']} control pipelines (head {p['head']}, fork into "
             f"{' / '.join(map(str, p['branches']))} branches of {p['branch']}, join, tail {p['tail']}) and "
             f"{p['data_pipelines']} bundled-data pipelines ({p['data_stages']} stages, {p['data_width']} bits), "
             f"{p['rings']} rings of {p['ring']} stages, fan-out trees of at most {p['fanout']} loads.", "",
             "## LVS", ""]
    lines += lvs_rows(r)
    lines += ["", "The sign-off LVS is the hierarchical one: every cell is compared once as a subcircuit (its pins "
              "named by its labels; its NWell and substrate as pins of their own, VNW / VPW in the cells' CDL, which "
              "the routed top ties to VDD / VSS as the TAPs do in the layout), then the block compares cell "
              "instances. The former flat compare has to pair the inner nodes of each C2_CVB's two series stacks "
              "(VSS-A-x-B-P and VSS-B-y-A-P, alike but for which of A and B gates the device at the rail) among "
              "all the unnamed devices of the block; "
              + ("here it paired them the wrong way round (the row above), on the GDS that the hierarchical LVS "
                 "and netgen match." if r.get("lvs_flat") and not r["lvs_flat"]["match"]
                 else "here it matched." if r.get("lvs_flat") else "it was not run here."), "",
              "## Utilisation and routing", ""]
    d = route_times((Path(r["run"]) / "openroad.log").read_text(errors="replace"))
    lines += [f"- utilisation {o['utilisation']}% with the taps (OpenROAD, before fillers), target "
              f"{fp.get('utilisation', 0):.0%} of the core for the logic cells before taps, placement density "
              f"{fp.get('density', 0)}; {o['taps']} tapcells + {o['endcaps']} row-end TAPs",
              f"- pin access: CPU {d['pin_access']['cpu']} s, wall {d['pin_access']['wall']} s; detailed routing: "
              f"CPU {d['detailed_route']['cpu']} s, wall {d['detailed_route']['wall']} s, violations per iteration "
              f"{' -> '.join(map(str, d['violations']))}; {o['wirelength_um']} um, {o['vias']} vias",
              f"- the whole flow: {r['seconds_total']:.0f} s wall, {r.get('cpu_total', 0):.0f} s CPU of the tools "
              f"(machine shared with other jobs: wall times vary, CPU times less)",
              "- how far the utilisation goes and what stops it: `reports/density.md` (`make density`: OpenROAD alone "
              "on hs1k at rising targets)", ""]
    lines += ["## Timing (OpenSTA)", "", "| corner | worst path (ns) | from | to | pipelines' req_in -> req_out (ns) |",
              "|---|---|---|---|---|"]
    for c in STA_CORNERS:
        d = r["sta"].get(c)
        if not d:
            lines.append(f"| {c} | not run ({r.get('sta_note', '')}) | | | |")
            continue
        ps = [v for v in d["paths"].values() if v is not None]
        lines.append(f"| {c} | {fmt(d['worst']['arrival'])} | {d['worst'].get('startpoint')} | "
                     f"{d['worst'].get('endpoint')} | {fmt(min(ps, default=None))} .. {fmt(max(ps, default=None))} "
                     f"({len(ps)} of {len(d['paths'])}: " + ", ".join(f"{k} {fmt(v)}" for k, v in d["paths"].items()) + ") |")
    s = r["spice"]
    lines += ["", f"OpenSTA on the routed netlist with its SPEF and `{name}.sdc`, which cuts every handshake loop at "
              "its stage's acknowledge arc and every ring at stage 0's request arc (checked: the block's timing graph "
              "less those arcs has no loop; "
              + ", ".join(f"{c}: {r['sta'][c]['sdc_cuts']} cuts took effect" for c in r["sta"]) + "). OpenSTA 3.1.0 "
              "levelises the graph without looking at set_disable_timing and cuts arcs of its own ("
              + ", ".join(f"{c}: {len(r['sta'][c]['sta_loop_cuts'])}" for c in r["sta"]) + f", `build/block/{name}/sta/"
              "CORNER/disabled.txt`): a pipeline whose request path crosses one of them has no req_in -> req_out path "
              "in the table (-).", "",
              "## Simulation", "",
              f"- iverilog, every stage of the block: {r['iverilog'].get('summary', '')}",
              f"- ngspice, transistor level, one part only: ring {RING} ({s.get('cells', '?')} of {len(b.insts)} cells; "
              "the cells' schematic SPICE as write_cdl placed them, no wire parasitics), free running (step = 1, "
              f"hold = 0) at tt: {'pass' if s['pass'] else 'FAIL ' + s['why']}; period {fmt(s.get('period_ns'))} ns "
              f"(periods {', '.join(fmt(v) for v in s.get('periods_ns', []))} ns, steady within {STEADY:.0%}). The "
              "rest of the block is not simulated at transistor level."]
    return lines


@register(*generate.generated())
class Generated:
    about = ("A generated handshake block (zicel.blocks.generate from blocks/NAME/block.yaml): control pipelines "
             "with forks and joins, bundled-data pipelines with latches and XOR / XNOR logic, Muller rings with "
             "step and hold gates, fan-out trees for reset and the gates; every cell of the library.")
    record_flat_lvs = True     # the former flat LVS beside the hierarchical one (issue 18), reported

    def sta(self, run: Path, name: str, src: Path, text: str, corner: str) -> dict:
        b = generate.build(name, generate.load(name))
        sdc = src / f"{name}.sdc"
        d = run_sta(run, name, sdc, b.pipes, corner)
        loop = uncut_loop(text, sdc.read_text())
        if loop:
            d["errors"].append(f"{sdc} leaves a loop whole: {' -> '.join(loop[:8])}{' ...' if len(loop) > 8 else ''}")
        if d["sdc_cuts"] != len(_CUT.findall(sdc.read_text())):
            d["errors"].append(f"{d['sdc_cuts']} of the {len(_CUT.findall(sdc.read_text()))} cuts of {sdc} took effect")
        have = set(re.findall(r"^\s*cell \((\w+)\)", liberty(corner).read_text(), re.M))
        lacking = sorted({i.cell for i in b.insts} - have)
        if lacking:
            d["errors"].append(f"{liberty(corner)} lacks {len(lacking)} cells of the block ({', '.join(lacking)}): OpenSTA"
                               f" makes them black boxes; characterise them: zicel lib --corner {corner}")
        d["summary"] = f"worst path {fmt(d['worst']['arrival'])} ns ({d['worst'].get('startpoint')} -> " \
                       f"{d['worst'].get('endpoint')}), {d['sdc_cuts']} SDC cuts, " + \
                       ("every loop cut by the SDC" if not loop else "a loop left whole")
        return d

    def spice(self, run: Path, name: str, masters: list[str]) -> dict:
        return run_ring(run, name)

    def report(self, r: dict) -> list[str]:
        return report(r)
