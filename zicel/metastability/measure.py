"""One measurement (coarse stage, tight bisection, sweep, fit, terms) and `zicel tau`."""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import tools
from .bench import bench
from .config import BRACKET, COARSE_MARGIN, COARSE_OPTIONS, COARSE_PREC, DECADES, FIT_R2, FIT_RESID, MIN_TMAX, OPTIONS, PER_DECADE, PREC, TMAX, V_E_FRACTION
from .fit import fit, terms
from .search import BracketError, SimFailed, batch, bisect, distances, new_stats


# --- one measurement ------------------------------------------------------------------
def result_path(name: str, corner: str, tag: str = "") -> Path:
    return tools.build("tau", f"{name}_{corner}{tag}.json")


def coarse(b: Bench, bracket, k, stats, say=print) -> tuple[float, float]:
    """First stage: bracket the balance to COARSE_PREC with COARSE_OPTIONS."""
    from dataclasses import replace
    bc = replace(b, options=dict(COARSE_OPTIONS))
    r = bisect(bc, bracket, COARSE_PREC, k, stats, guided=False,
               say=lambda m: say(m.replace(": round", ": coarse round")))
    return r["lo"], r["hi"]


def measure(cell_name: str, corner: str, bracket=BRACKET, tmax: float = TMAX, k: int | None = None,
            decades=DECADES, per_decade: int = PER_DECADE, tag: str = "", prec: float = PREC,
            options: dict | None = None, say=print, variant=None, seed: int | None = None) -> dict:
    """Coarse stage, tight bisection, sweep, fit and terms for one cell at one
    corner; saved to build/tau/CELL_CORNER[TAG].json. SEED: a mismatch sample (the corner's
    mismatch models, this random seed: every device its own draw; give it its own TAG).

    Sweep: the log grid of distances (PER_DECADE per decade over DECADES) above
    the balance; a grid point that a flip-side bisection probe already covers
    (within a quarter of the grid step, in log) is not simulated again, the
    probe is used instead (its d measured from the final balance)."""
    t_start = time.time()
    b = bench(cell_name, corner, say, variant)
    b.tmax = tmax
    b.options = dict(options or OPTIONS)
    b.tag = tag
    b.seed = seed
    stats = new_stats()
    say(f"{b.name} {corner}: {b.sc.describe()}; bracket [{bracket[0]:.3g}, {bracket[1]:.3g}] s, "
        f"{k or min(tools.jobs(), 4)} probes per round")
    cstats = new_stats()
    lo, hi = coarse(b, bracket, k, cstats, say)
    while True:
        # the tight stage again with the maximum step halved (down to MIN_TMAX) where the
        # outcome is not monotone in the skew (the simulator's noise) or ngspice aborted a probe
        try:
            bis = tight(b, (lo, hi), bracket, prec, k, stats, say)
            if bis["monotone"] or b.tmax / 2 < MIN_TMAX:
                break
            why = "outcome not monotone in the skew near the balance"
        except SimFailed as e:
            if b.tmax / 2 < MIN_TMAX:
                raise
            why = str(e)
        b.tmax /= 2
        say(f"  {b.name} {corner}: {why}; again with maximum step {b.tmax * 1e12:g} ps")
    bal = bis["balance"]
    step = 1.0 / per_decade
    have = [(u - bal, t) for u, t in bis["flips"]
            if u - bal >= 10 ** decades[0] * 0.5 and u - bal <= 10 ** decades[1] * 2]
    ds = [d for d in distances(decades, per_decade)
          if not any(abs(math.log10(h / d)) <= 0.25 * step for h, _ in have)]
    sw = batch(b, [bal + d for d in ds], stats)
    pts = [{"d": d, "t_res": r["t_res"], "settled": r["settled"], "from": "sweep"} for d, r in zip(ds, sw)]
    pts += [{"d": d, "t_res": t, "settled": True, "from": "bisection"} for d, t in have]
    pts.sort(key=lambda p: p["d"])
    good = [(p["d"], p["t_res"]) for p in pts if p["t_res"] is not None and p["settled"]]
    f = fit([u for u, _ in good], [v for _, v in good])
    res = {"cell": b.name, "corner": corner, "seed": seed, "kind": b.kind, "vdd": b.corner.vdd, "temp": b.corner.temp, "node": b.node,
           "scenario": b.sc.describe(), "netlist": b.netlist_hash(), "options": b.options, "tmax": b.tmax,
           "bisection": bis, "sweep": pts, "fit": f, "terms": terms(f, b.corner.vdd),
           "coarse_sims": cstats["sims"], "sims": stats["sims"], "new_sims": stats["new"] + cstats["new"],
           "sim_s": round(stats["sim_s"] + cstats["sim_s"], 1)}
    path = result_path(b.name, corner, tag)
    wall = time.time() - t_start
    old = json.loads(path.read_text()) if path.exists() else {}
    # wall time of the run that simulated (a fully cached rerun keeps the first figure)
    res["wall_s"] = round(wall, 1) if res["new_sims"] or "wall_s" not in old else old["wall_s"]
    tools.write_atomic(path, json.dumps(res, indent=1))
    return res


def tight(b: Bench, coarse_bracket, bracket, prec, k, stats, say) -> dict:
    """The tight-option bisection from the coarse bracket widened by COARSE_MARGIN
    (x10 while its ends do not keep / flip), from BRACKET at last."""
    lo, hi = coarse_bracket
    margin = COARSE_MARGIN
    for _ in range(3):
        try:
            bis = bisect(b, (lo - margin, hi + margin), prec, k, stats, say=say)
            break
        except BracketError as e:
            say(f"  {b.name} {b.corner.name}: {e}; margin x10")
            margin *= 10
    else:
        bis = bisect(b, bracket, prec, k, stats, say=say)
    bis["coarse"] = [lo, hi]
    return bis


def _fmt_s(x: float) -> str:
    for unit, f in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15), ("as", 1e-18)):
        if abs(x) >= f:
            return f"{x / f:.4g} {unit}"
    return f"{x:.3g} s"


TERMS = {  # one line per printed term: what it is
    "balance": "skew (Y after X, at the sources) at which Q balances; the bracket is the precision",
    "fit": "distances d from the balance used for the fit (linear range), points, R^2, worst residual",
    "tau": "resolution time constant: -slope of t_res against ln d (t_res = c - tau ln d)",
    "c": "fit intercept, t_res at d = 1 s (t_res from the later input's VDD/2 to the balance node's 90 %)",
    "v_e": f"escape voltage: the paper's ~0.3 V at 1 V as {V_E_FRACTION} VDD (trip points and swing scale with VDD)",
    "g_tv": "voltage-time gain of the balance node, v_e exp(-c/tau): initial imbalance dV0 = g_tv d",
    "t_w": "failing skew window at t_s = 0: 2 v_e / g_tv = 2 exp(c/tau) (eq. (1) writes g_tv/(2 v_e), g_tv as s/V)",
    "MTBF": "exp(t_s/tau) / (t_w f_c f_d): t_s settling time after the later input, f_c, f_d input rates",
    "cost": "simulations (tight options + coarse stage; how many run now, not cached) and wall time",
}


def lines(res: dict) -> list[str]:
    f, t, bis = res["fit"], res["terms"], res["bisection"]
    ok = "" if f["ok"] else f"; BELOW the acceptance R^2 >= {FIT_R2}, residual <= {FIT_RESID} tau"
    val = {
        "balance": f"{bis['balance']:.15e} s (bracket {bis['hi'] - bis['lo']:.1e} s, {bis['rounds']} rounds"
                   f"{'' if bis['monotone'] else ', NOT monotone'})",
        "fit": f"d = {f['d_min']:.1e} .. {f['d_max']:.1e} s, {f['n']} points, R^2 = {f['r2']:.6f}, "
               f"max residual {f['max_resid'] / f['tau']:.3f} tau{ok}",
        "tau": _fmt_s(t["tau"]),
        "c": _fmt_s(f["c"]),
        "v_e": f"{t['v_e']:.3g} V",
        "g_tv": f"{t['g_tv']:.4g} V/s",
        "t_w": _fmt_s(t["t_w"]),
        "MTBF": f"{t['mtbf_years']:.3g} years (t_s = {_fmt_s(t['t_s'])}, f_c = {t['f_c'] / 1e6:g} MHz, "
                f"f_d = {t['f_d'] / 1e6:g} MHz)",
        "cost": f"{res['sims']} tight + {res['coarse_sims']} coarse simulations ({res['new_sims']} new), "
                f"{res['sim_s']:.0f} s of ngspice, wall {res['wall_s']:.0f} s",
    }
    return [f"{res['cell']} {res['corner']} ({res['vdd']:g} V, {res['temp']:g} C): {res['scenario']}; "
            f"balance node {res['node']}"] + [f"  {k:8s} {v:<44s} -- {TERMS[k]}" for k, v in val.items()]


def accepted(res: dict) -> bool:
    return "error" not in res and res["fit"]["ok"] and res["bisection"]["monotone"]


# --- option check -------------------------------------------------------------------
def check_options(cell_name: str = "C2_CMA_INV", corner: str = "tt", say=print) -> list[dict]:
    """The measurement again with the maximum step halved and with reltol / 10:
    balance, tau and t_w must not move (recorded in reports/tau.md)."""
    variants = [("reference", {}), (f"max step {TMAX / 2 * 1e12:g} ps", {"tmax": TMAX / 2, "tag": "_halfstep"}),
                (f"reltol {OPTIONS['reltol'] / 10:g}",
                 {"options": {**OPTIONS, "reltol": OPTIONS["reltol"] / 10}, "tag": "_reltol"})]
    with ThreadPoolExecutor(len(variants)) as ex:
        runs = list(ex.map(lambda v: measure(cell_name, corner, say=say, **v[1]), variants))
    out = [{"variant": name, "cell": cell_name, "corner": corner, "tmax": r["tmax"], "options": r["options"],
            "balance": r["bisection"]["balance"], "tau": r["terms"]["tau"], "t_w": r["terms"]["t_w"],
            "fit_ok": r["fit"]["ok"], "sims": r["sims"] + r["coarse_sims"], "sim_s": r["sim_s"]}
           for (name, _), r in zip(variants, runs)]
    tools.write_atomic(tools.build("tau", "check_options.json"), json.dumps(out, indent=1))
    return out
