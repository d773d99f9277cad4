"""reports/seu.md from the results in build/seu (written by `zicel seu all`)."""
from __future__ import annotations

import json
import statistics
from pathlib import Path

from .. import corners, tools
from . import cost
from .measure import result_path, state_holding, weakest
from .config import PREC, Q_FACTOR, Q_MAX, Q_START, TAU_A, TAU_B, TAU_SCALES

REPORT = tools.REPORTS / "seu.md"
CORNERS = ("tt", "ss")
SENSITIVITY_CELL = "C2_CMA_INV"       # the sensitivity run: the DICE cell's base topology
# the reference paper's topologies beside ours (read from the schematics: see paper_lines)
PAPER = (("SIL", "C2_CMA", "inverter latch: the input stacks write a node held by a weak feedback inverter"),
         ("SC", "C2_CSU", "conventional: pull-up / pull-down stacks with a feedback switched off by the inputs"),
         ("SS", "C2_CVB", "symmetric: the keeper merged into split stacks (van Berkel)"),
         ("MSIL", "C2_CMO", "a modified inverter latch: the latch node written by single devices from "
                            "a NAND / NOR (our reconstruction)"))


def load(cell: str, corner: str, tag: str = "") -> dict | None:
    p = result_path(cell, corner, tag)
    return json.loads(p.read_text()) if p.exists() else None


def fc(q) -> str:
    return "no flip" if q is None else f"{q * 1e15:.1f}"


def _weak_text(res: dict | None) -> str:
    if res is None:
        return "not measured"
    w = weakest(res)
    return "no flip" if w is None else f"{fc(w['qcrit'])} ({w['net']}, {res['states'][w['state']]['when']})"


def cell_table(res: dict) -> list[str]:
    """Rows: memory states; columns: nets (their level H/L in that state and Qcrit fC)."""
    nets = res["nets"]
    by = {(r["state"], r["net"]): r for r in res["results"]}
    L = ["| state | " + " | ".join(nets) + " |", "|---|" + "---|" * len(nets)]
    for k, st in enumerate(res["states"]):
        cells = []
        for n in nets:
            r = by[(k, n)]
            cells.append(f"{'H' if r['high'] else 'L'} {fc(r['qcrit'])}")
        L.append(f"| {st['when']} | " + " | ".join(cells) + " |")
    return L


def paper_lines(got: dict) -> list[str]:
    L = ["## Beside the reference paper's topologies", "",
         "The paper's figures are not in its text copy; the correspondence is read from its descriptions "
         "and our schematics (the tables' headers):", "",
         "| paper | ours | why | weakest Qcrit fC tt, STD / INV | median over nets and states fC tt, STD / INV |",
         "|---|---|---|---|---|"]
    for p, ours, why in PAPER:
        figs = []
        for f in (lambda r: weakest(r)["qcrit"] if weakest(r) else None,
                  lambda r: statistics.median(x["qcrit"] for x in r["results"] if x["qcrit"] is not None)):
            figs.append(" / ".join(fc(f(got[(f"{ours}_{v}", "tt")])) if got.get((f"{ours}_{v}", "tt")) else "-"
                                   for v in ("STD", "INV")))
        L.append(f"| {p} | {ours}_STD, {ours}_INV | {why} | {figs[0]} | {figs[1]} |")
    rank = []
    for p, ours, _ in PAPER:
        r = got.get((f"{ours}_INV", "tt"))
        w = weakest(r) if r else None
        if w:
            rank.append((w["qcrit"], p, ours))
    rank.sort(reverse=True)
    L += ["", "The paper (45-180 nm predictive models, nodes 1, 2, 3 and the output c, output flip with one input "
          "high) ranks SIL first: above 1.5x the Qcrit of the others at every node but c. Ours, INV versions at tt "
          "by their weakest node, strongest first: "
          + (", ".join(f"{o} ({p}) {fc(q)} fC" for q, p, o in rank) or "not measured") + ".",
          "",
          "Why ours need not rank as the paper's: a strike is undone by the device that holds the struck node, "
          "and our sizings differ in that device. Our CMA holds P with a keeper of two series 0.30 um devices, "
          "weak on purpose (the input stacks must overpower it; cells/C2_CMA_INV.yaml), and its weakest nets are P "
          "and the stack node joined to it; CSU's feedback is switched off while the inputs write, so it is as wide "
          "as the stacks (0.99 / 0.575 um); CVB's keeper is the bridge pair inside the split stacks; CMO's latch "
          "node is held by 0.30 um devices. The paper's inverter latch (SIL) was sized for its 45-180 nm "
          "predictive models, which the text does not give."]
    return L


def sensitivity_lines() -> list[str]:
    L = ["## Sensitivity to the strike's time constants", "",
         f"`zicel seu {SENSITIVITY_CELL} --corner tt --taus nominal,half,double`: weakest-node Qcrit and the "
         "median over every net and state, with tau_a and tau_b both scaled.", "",
         "| tau_a / tau_b ps | weakest Qcrit fC (net, state) | median fC | probes |", "|---|---|---|---|"]
    for name, s in TAU_SCALES.items():
        res = load(SENSITIVITY_CELL, "tt", "" if s == 1.0 else f"_tau{s:g}")
        if res is None:
            L.append(f"| {TAU_A * s * 1e12:g} / {TAU_B * s * 1e12:g} | not measured | - | - |")
            continue
        med = statistics.median(r["qcrit"] for r in res["results"] if r["qcrit"] is not None)
        L.append(f"| {TAU_A * s * 1e12:g} / {TAU_B * s * 1e12:g} | {_weak_text(res)} | {fc(med)} | {res['probes']} |")
    return L


def write_report(path: Path = REPORT, say=print) -> Path:
    names = state_holding()
    got = {(n, c): load(n, c) for n in names for c in CORNERS}
    missing = [f"{n} {c}" for (n, c), r in got.items() if r is None]
    L = ["# Soft errors: critical charge per node (`zicel seu all`)", "",
         "Regenerated by `zicel seu all` (every state-holding cell at tt and ss, then this file); the sensitivity "
         f"section by `zicel seu {SENSITIVITY_CELL} --taus half,double` run before it.", "",
         "## Method", "",
         f"- Strike: the reference paper's I(t) = Ipeak (exp(-t/tau_a) - exp(-t/tau_b)), Ipeak = Q / (tau_a - tau_b), "
         f"tau_a = {TAU_A * 1e12:g} ps (collection), tau_b = {TAU_B * 1e12:g} ps (track establishment): no heavy-ion "
         "data exist for these thick-oxide devices; these are the values commonly taken for bulk junctions of the "
         "0.25-0.35 um generations this 3.3 V device resembles (zicel/seu/config.py); the sensitivity run below "
         "halves and doubles both.",
         "- Where and which way: one node of the net's Magic R+C netlist, with the polarity that can flip it. A net "
         "held high is struck at an NMOS diffusion: the reverse-biased n+ junction collects electrons, which flow "
         "into the net (conventional current out of it, to VSS); a net held low at a PMOS diffusion, whose p+ "
         "junction collects holes (current into the net). The net's level is measured in the state; a net with no "
         "diffusion of that kind is struck at one of the other (column 'site' of build/seu/CELL_CORNER.json).",
         "- Bench: the R+C netlist, inputs on ideal sources, every output into FO4 of INV_1; the inputs walk into "
         "the memory state once (level run), each strike starts from those levels (.ic; every net within 1 % of "
         "VDD of them is checked) and is watched 3 ns (longer while an output has not settled).",
         "- Flip: an output ends more than VDD/2 from the rail it held, settled within 10 % of a rail.",
         f"- Qcrit: without a related result a strike of {Q_MAX * 1e15:g} fC first ('no flip': nothing up to it flips; an "
         "ion of LET 100 MeV cm2/mg frees about 1 pC per um of silicon), then the charge bracketed from "
         f"{Q_START * 1e15:g} fC in x{Q_FACTOR:g} steps, or from the net's Qcrit in the state before or at the corner "
         f"before (steps from {1 + 4 * PREC:g}x, squared each time), and bisected in log until the largest charge that "
         f"kept the state and the smallest that flipped it are within {PREC:.0%}: the tables give their geometric mean in "
         "fC, every probe on its side of the bracket (checked). H / L: the net's level in the state.",
         "- Memory states: every reachable state of the table's logic whose input vector holds the output "
         "(zicel.logic), with each value the output can hold there.", ""]
    if missing:
        L += [f"Not measured yet: {', '.join(missing)}.", ""]
    L += ["## Weakest node per cell", "", "| cell | tt 3.3 V 25 C: Qcrit fC (net, state) | ss 3.0 V 125 C |", "|---|---|---|"]
    for n in names:
        L.append(f"| {n} | {_weak_text(got[(n, 'tt')])} | {_weak_text(got[(n, 'ss')])} |")
    L += [""] + paper_lines(got) + [""] + sensitivity_lines() + [""] + cost.lines(got) + ["", "## Qcrit per cell, net and state (fC)", ""]
    for n in names:
        for c in CORNERS:
            res = got[(n, c)]
            if res is None:
                continue
            k = corners.corner(c)
            L += [f"### {n}, {c} ({k.vdd:g} V, {k.temp:g} C)", ""] + cell_table(res) + [""]
    tools.write_atomic(path, "\n".join(L).rstrip() + "\n")
    return path

