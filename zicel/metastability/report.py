"""reports/tau.md: every C-element and the kit latch, beside the paper's Table I."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, logic, tools
from ..errors import ZicelError
from .config import COARSE_MARGIN, COARSE_PREC, DECADES, EDGE, FIT_MIN, FIT_R2, FIT_RESID, F_C, F_D, GUIDE_BELOW, KIT_LATCH, MIN_TMAX, NOT_PORTABLE, OP_RETRY, OPTIONS, PER_DECADE, PREC, RES_LEVEL, TMAX, T_S, V_E_FRACTION
from .glitch import after_tau
from .measure import accepted, check_options, lines, measure


# --- report -------------------------------------------------------------------------
PAPER_TABLE_I = {  # 65 nm, Moreira et al., Table I: (tau ps, g_tv as printed)
    ("CMA", "STD"): (25.71, 12.0), ("CMA", "INV"): (14.83, 23.0), ("CMA", "LVT"): (12.36, 15.0),
    ("CMA", "2XW"): (11.49, 20.0), ("CMA", "ALL"): (9.63, 21.5),
    ("CSU", "STD"): (28.99, 22.0), ("CSU", "INV"): (18.70, 26.0), ("CSU", "LVT"): (15.57, 26.0),
    ("CSU", "2XW"): (14.23, 21.0), ("CSU", "ALL"): (12.06, 24.0),
    ("CVB", "STD"): (30.07, 11.0), ("CVB", "INV"): (21.19, 22.0), ("CVB", "LVT"): (17.86, 29.0),
    ("CVB", "2XW"): (17.80, 20.0), ("CVB", "ALL"): (16.68, 15.0),
    ("CMO", "STD"): (40.86, 13.0), ("CMO", "INV"): (18.20, 8.9), ("CMO", "LVT"): (15.01, 15.0),
    ("CMO", "2XW"): (11.94, 12.0), ("CMO", "ALL"): (9.96, 14.0),
}
MODS = ("STD", "INV", "2XW")
ORDER = ("STD", "INV", "INV_2", "INV_4", "2XW")      # rows of one topology in the results
DRIVES = ("INV", "INV_2", "INV_4")
PAPER_TOPOS = ("C2_CMA", "C2_CSU", "C2_CVB", "C2_CMO")
CORNERS_REPORT = corners.SIGNOFF
REPORT_CMD = "zicel tau all"


def c_elements() -> list[str]:
    """Every cell whose table has a state-holding (set/reset) output."""
    return [n for n in cells_mod.names() if logic.is_state_holding(cells_mod.get(n))]


def topology(name: str) -> tuple[str, str]:
    """C2_CMA_INV -> ('C2_CMA', 'INV'); C2_CMA_INV_2 -> ('C2_CMA', 'INV_2') (a drive); the
    modification is the last part when it is one of MODS; else (NAME, '')."""
    parts = name.split("_")
    if len(parts) > 2 and parts[-1].isdigit() and parts[-2].upper() == "INV":
        return "_".join(parts[:-2]), f"INV_{parts[-1]}"
    if parts[-1].upper() in MODS:
        return "_".join(parts[:-1]), parts[-1].upper()
    return name, ""


def measure_all(names: list[str], corner_names, say=print) -> dict:
    """Every (cell, corner) and the kit latch: jobs() benches at a time, 2 probes
    per bisection round each, the probes bounded by jobs() ngspice processes
    (so the slots stay busy while a bench waits for its round)."""
    jobs = [(n, c) for c in corner_names for n in names] + [(KIT_LATCH, c) for c in corner_names if c in corners.KIT]
    out: dict = {}

    def one(job):
        n, c = job
        try:
            out[job] = measure(n, c, k=2, say=say)
            r = out[job]
            say(f"{n} {c}: tau {_ps(r['terms']['tau'])} ps, t_w {r['terms']['t_w'] * 1e12:.3g} ps, "
                f"R^2 {r['fit']['r2']:.5f} ({len(out)}/{len(jobs)} benches done)")
        except ZicelError as e:
            out[job] = {"cell": n, "corner": c, "error": str(e)}
            say(f"  {n} {c}: FAIL {e}")

    with ThreadPoolExecutor(max_workers=tools.jobs()) as ex:
        list(ex.map(one, jobs))
    return out


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _row(res: dict, topo: str, mod: str) -> str:
    if "error" in res:
        return f"| {res['cell']} | {topo} | {mod} | {res['corner']} | FAIL: {res['error']} |" + " - |" * 9
    f, t = res["fit"], res["terms"]
    flag = "" if accepted(res) else " (!)"
    node = res["node"].removeprefix("xdut.")
    if res["tmax"] != TMAX:
        node += f" (max step {res['tmax'] * 1e12:g} ps)"
    return (f"| {res['cell']} | {topo} | {mod} | {res['corner']} {res['vdd']:g} V {res['temp']:g} C | {node} | "
            f"{_ps(t['tau'])}{flag} | {f['d_min']:.1e} .. {f['d_max']:.1e} ({f['n']}) | {f['r2']:.5f} | "
            f"{t['g_tv']:.3g} | {t['t_w'] * 1e12:.3g} | {t['mtbf_years']:.2g} | "
            f"{res['sims']} + {res['coarse_sims']} | {res['sim_s'] / 60:.1f} | {res['wall_s'] / 60:.1f} |")


def _ratios(res: dict, corners, topos, mods, pairs) -> list[str]:
    """Table of tau per topology x corner for MODS, and the ratios PAIRS (a / b)."""
    L = ["| topology | corner | " + " | ".join(f"tau {m} (ps)" for m in mods) + " | "
         + " | ".join(f"{a}/{b}" for a, b in pairs) + " |", "|---|---|" + "---|" * (len(mods) + len(pairs))]
    for topo in topos:
        for c in corners:
            taus = {m: r["terms"]["tau"] for m in mods if (r := res.get((f"{topo}_{m}", c))) and accepted(r)}
            L.append(f"| {topo} | {c} | " + " | ".join(_ps(taus[m]) if m in taus else "-" for m in mods) + " | "
                     + " | ".join(f"{taus[a] / taus[b]:.2f}" if a in taus and b in taus else "-" for a, b in pairs)
                     + " |")
    return L


def _latch_cells(r: dict | None) -> str:
    if r is None:
        return "not measured | - | -"
    if not accepted(r):
        return f"below acceptance: {r.get('error', 'fit or bisection')} | - | -"
    t = r["terms"]
    return f"{_ps(t['tau'])} | {t['t_w'] * 1e12:.3g} | {t['mtbf_years']:.2g}"


def write_report(corners=CORNERS_REPORT, cells=None, path: Path | None = None, say=print) -> dict:
    """Measure every C-element (or CELLS) at CORNERS beside the kit latch, check
    the options on C2_CMA_INV, write reports/tau.md; -> the results."""
    t0 = time.time()
    names = cells or c_elements()
    res = measure_all(names, corners, say)
    check = check_options(say=say) if "tt" in corners and "C2_CMA_INV" in names else None
    wall = time.time() - t0
    done = [r for r in res.values() if "error" not in r] + (check[1:] if check else [])
    n_sims = sum(r["sims"] + r.get("coarse_sims", 0) for r in done)
    sim_h = sum(r["sim_s"] for r in done) / 3600
    path = path or tools.REPORTS / "tau.md"
    L = ["# Metastability: tau and the MTBF terms of equation (1)", "",
         f"Regenerate: `{REPORT_CMD}`. Cost: {n_sims} simulations, {sim_h:.1f} h of ngspice summed over "
         f"processes; finished probes are cached in build/tau/points, "
         f"so a rerun simulates only what changed (this one: {wall / 60:.0f} min). "
         "One cell: `zicel tau CELL --corner tt` prints every term with a one-line explanation. "
         "Method, bench and options in detail: zicel/metastability/ (docstring).", "",
         "## Method", "",
         "- Bench: the cell's Magic R+C netlist (`zicel pex`); every input from an ideal PWL source "
         f"({EDGE * 1e12:.0f} ps edge) through two INV_1 (their R+C netlist); Q loaded by four INV_1 (FO4). "
         "Kit latch: the kit's own spice netlist of sg13g2_dlhq_1 (schematic: the kit ships no parasitics), "
         "driven and loaded by sg13g2_inv_1, sg13_lv models (`cornerMOSlv.lib`, mos_tt 1.2 V 25 C, "
         "mos_ss 1.08 V 125 C, mos_ff 1.32 V -40 C: the kit's three Liberty corners).",
         "- Cells: every cell whose table has a state-holding output (zicel.logic), with the topology and "
         "modification read from its name. Race: from a memory state input X changes at T0 and input Y, which takes X's set away, at T0 + skew "
         "(two-input C-elements: A = 0, B = 1, Q = 0, A rises while B falls; the other inputs of C3 / C4 and set / "
         "reset pins held where they let A and B decide; LATCH and the kit latch: D rises while the enable "
         "closes). Each cell's race is found from its table's logic (zicel/metastability/scenario.py) and "
         "named in the Sweeps section.",
         "- Balance node (where the escape is timed): Q in STD cells (Q is in the storage loop; also in C2_BN_INV, "
         "the STD form despite its name: its table says why); in INV cells, LATCH and "
         "the kit latch the input of Q's output inverter (P; qint_b in the kit latch). Q is not timed there: it is "
         "a static function of P, and while P hovers Q can sit or creep anywhere between the rails (see the "
         "docstring of zicel/metastability/).",
         f"- Balance: the skew bracketed in parallel batches, a coarse stage (reltol 1e-4) to {COARSE_PREC:.0e} s, "
         f"then the tight options from that bracket +- {COARSE_MARGIN * 1e12:g} ps (ends re-simulated); below "
         f"{GUIDE_BELOW:.0e} s the probes are placed around the balance that the resolution law predicts from the "
         f"nearest flip-side probes; stop at a bracket <= {PREC:.0e} s. The bracket, not the prediction, is the "
         "result. Where the outcome is not monotone in the skew near the balance (the simulator's noise), the "
         f"bench is measured again with the maximum step halved (down to {MIN_TMAX * 1e12:g} ps; marked in the balance "
         "node column).",
         f"- Sweep: d = 1e{DECADES[0]:.0f} .. 1e{DECADES[1]:.0f} s above the balance, {PER_DECADE} per decade "
         "(a flip-side bisection probe near a grid point replaces it); t_res = the later input's VDD/2 crossing "
         f"to the balance node's last crossing of {RES_LEVEL:.0%} of its swing.",
         f"- Fit: t_res = c - tau ln(d / 1 s) over the widest contiguous run of >= {FIT_MIN} points with "
         f"R^2 >= {FIT_R2} and every residual <= {FIT_RESID} tau: this drops the numerical floor at small d "
         "(near the balance t_res jitters, by up to ~50 ps below 1e-16 s in C3_CSU_INV tt) and the plain propagation delay at large d. (!) marks a fit or "
         "bisection below that acceptance.",
         f"- Terms: v_e = {V_E_FRACTION} VDD (the paper's ~0.3 V at 1 V; trip points and swing scale with the "
         "supply: 0.99 V at 3.3 V, 0.9 V at 3.0 V); g_tv = v_e exp(-c / tau) in V/s (initial imbalance "
         "dV0 = g_tv d); t_w = 2 v_e / g_tv = 2 exp(c / tau), the failing skew window at t_s = 0, independent of "
         "v_e. Equation (1) prints t_w = g_tv / (2 v_e), a time only with g_tv read as s/V.",
         f"- MTBF example: t_s = {T_S * 1e9:g} ns after the later input's VDD/2 crossing, f_c = {F_C / 1e6:g} MHz, "
         f"f_d = {F_D / 1e6:g} MHz.",
         f"- ngspice: {', '.join(f'{k} {v:g}' for k, v in OPTIONS.items())}, maximum step {TMAX * 1e12:g} ps; "
         "a probe whose node is not within 10 % "
         "of a rail at the end is rerun with twice the settling time. VSS is the ground node (a 0 V source's "
         "branch current failed ngspice's convergence test at source corners: \"Timestep too small\"); a probe "
         f"that ngspice aborts runs once more with {', '.join(f'{k} {v:g}' for k, v in OP_RETRY.items())} (Newton "
         "iterations for the operating point); one that still ends early is an error, never an outcome, and the "
         "tight stage is run again with the maximum step halved.", ""]
    if check:
        ref = check[0]
        L += ["## Option check (C2_CMA_INV tt, full measurement per variant)", "",
              "| variant | balance (s) | balance shift (s) | tau (ps) | tau change | t_w (ps) | t_w change | sims |",
              "|---|---|---|---|---|---|---|---|"]
        for v in check:
            L.append(f"| {v['variant']} | {v['balance']:.15e} | {v['balance'] - ref['balance']:+.1e} | "
                     f"{_ps(v['tau'])}{'' if v['fit_ok'] else ' (!)'} | {v['tau'] / ref['tau'] - 1:+.2%} | "
                     f"{v['t_w'] * 1e12:.4g} | {v['t_w'] / ref['t_w'] - 1:+.2%} | {v['sims']} |")
        L += ["", "The balance itself moves with the options by more than the bracket (the numerical model's "
              "balance point is what is bracketed); tau and t_w are the results that must not move.", ""]
    L += ["## Results", "",
          "| cell | topology | mod | corner | balance node | tau (ps) | fit range d (s) (points) | R^2 | "
          "g_tv (V/s) | t_w (ps) | MTBF (years) | sims (tight + coarse) | ngspice (min) | wall (min) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {m: i for i, m in enumerate(ORDER)}
    key = lambda n: (topology(n)[0] not in PAPER_TOPOS, topology(n)[0], order.get(topology(n)[1], 9), n)
    for n in sorted(names, key=key):
        topo, mod = topology(n)
        L += [_row(res[(n, c)], topo, mod) for c in corners]
    topos = sorted({topology(n)[0] for n in names})
    L += [f"| {topo}_{mod.upper()} | {topo} | {mod} | - | {NOT_PORTABLE} |" + " - |" * 9
          for topo in topos if topo in PAPER_TOPOS for mod in ("LVt", "ALL")]
    L += [_row(res[(KIT_LATCH, c)], "kit latch", "-") for c in corners if (KIT_LATCH, c) in res]
    L += ["", f"Wall time: the run that simulated the bench, {tools.jobs()} benches sharing {tools.jobs()} ngspice "
          "processes (so it includes waiting); ngspice: the summed run time of its simulations; sims count every "
          "probe including reruns with a longer settling time.", "",
          "## Improvement per topology (tau ratio, lower is better)", ""]
    paper_topos = [t for t in topos if t in PAPER_TOPOS]
    L += _ratios(res, corners, paper_topos, MODS, [("INV", "STD"), ("2XW", "INV")])
    L += ["", "## Drives 2 and 4 beside drive 1 (the issue: tau no worse than drive 1)", "",
          "The drive cells keep the storage node as lightly loaded as drive 1 (reports/drives.md); a ratio "
          "above 1.00 is a tau worse than drive 1's.", ""]
    L += _ratios(res, corners, paper_topos, DRIVES, [("INV_2", "INV"), ("INV_4", "INV")])
    L += ["", "## Latches: LATCH beside the kit latch", "",
          f"Same harness (drivers, FO4 of the library's own inverter, race D rises while the enable closes); "
          f"LATCH on its R+C netlist in the 3.3 V thick-oxide corners, {KIT_LATCH} on the kit's schematic "
          "netlist in the 1.2 V core corners (the supply, device and corner differ: context, not a pass mark).",
          "", "| corner | LATCH tau (ps) | LATCH t_w (ps) | LATCH MTBF (years) | "
          f"{KIT_LATCH} tau (ps) | {KIT_LATCH} t_w (ps) | {KIT_LATCH} MTBF (years) |",
          "|---|---|---|---|---|---|---|"]
    for c in corners:
        both = [res.get((n, c)) for n in ("LATCH", KIT_LATCH)]
        if any(both):
            where = ", ".join(f"{n} {r['vdd']:g} V {r['temp']:g} C" for n, r in zip(("LATCH", "kit"), both)
                              if r and "vdd" in r)
            L.append(f"| {c} ({where}) | " + " | ".join(_latch_cells(r) for r in both) + " |")
    L += ["", "## Context only: the paper's 65 nm Table I (1 V, MetaACE on post-layout netlists)", "",
          "Not a pass mark: another process, supply and tool. tau in ps, g_tv (V/s) as printed there.", "",
          "| topology | STD | INV | LVt | 2xW | ALL |", "|---|---|---|---|---|---|"]
    for topo in ("CMA", "CSU", "CVB", "CMO"):
        L.append(f"| {topo} | " + " | ".join(f"{PAPER_TABLE_I[(topo, m)][0]:.2f} ({PAPER_TABLE_I[(topo, m)][1]:g})"
                                           for m in ("STD", "INV", "LVT", "2XW", "ALL")) + " |")
    L += ["", "## Sweeps", ""]
    for (n, c), r in sorted(res.items()):
        if "error" in r:
            continue
        pts = ", ".join(f"{p['d']:.1e}: {p['t_res'] * 1e12:.0f}" if p["t_res"] is not None else f"{p['d']:.1e}: -"
                        for p in r["sweep"])
        L.append(f"- {n} {c}: {r['scenario']}; balance {r['bisection']['balance']:.15e} s "
                 f"({r['bisection']['rounds']} rounds); "
                 f"fit c = {r['fit']['c'] * 1e12:.0f} ps; t_res (ps) at d (s): {pts}.")
    tools.write_atomic(path, "\n".join(L) + "\n")
    say(f"tau: {path} ({len(res)} benches, {wall / 60:.1f} min)")
    return res


def tau_cmd(cell_name: str, corners: list[str], say=print) -> list[str]:
    """`zicel tau CELL --corner C[,C]`: measure (cached), print the terms; `zicel tau all`:
    every C-element and the kit latch, reports/tau.md. Returns error lines."""
    if cell_name == "all":
        res = write_report(corners=[*CORNERS_REPORT, *(c for c in corners if c not in CORNERS_REPORT)], say=say)
        return [f"{n} {c}: {r.get('error', 'fit or bisection below acceptance')}"
                for (n, c), r in sorted(res.items()) if not accepted(r)]
    errs, done = [], {}
    for corner in corners:
        try:
            res = measure(cell_name, corner, say=say)
        except ZicelError as e:
            errs.append(f"{cell_name} {corner}: {e}")
            continue
        for line in lines(res):
            say(line)
        if not accepted(res):
            errs.append(f"{cell_name} {corner}: fit or bisection below acceptance (see above)")
        done[corner] = res
    return errs + (after_tau(cell_name, done, say) if not errs else [])   # an arbiter's glitch check
