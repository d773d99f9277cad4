"""The grant-glitch check of an arbiter (MUTEX) at its balance point, and reports/mutex.md.

`zicel tau MUTEX --corner tt,ss,ff` measures tau at each corner (measure.measure) and,
because the cell's race is an arbiter's (scenario.arbiter: R1 and R2 rising together),
then runs this check on the same bench and writes reports/mutex.md with the waveforms.

Runs (runs()): the two ends of the bisection's final bracket (1e-19 s apart): the last
skew at which the other grant won and the first at which Q (G1) won. Each is simulated
again on the probe's bench (the R+C netlist, the same options, maximum step and stop
time) without the stop conditions, writing the waveforms (ngspice wrdata): both
requests at the cell's pins, the storage pair (each grant's balance node: n1 under G1's
filter, n2 under G2's; zicel.metastability.bench.balance_node) and both grants. Which
side wins 1e-19 s from the balance is the simulator's noise (these runs take other
time steps than the probes did): recorded, not judged.

Hover and escape: the pair hovers from the later request's VDD/2 crossing until
|v(n1) - v(n2)| first reaches v_e = 0.3 VDD, the escape voltage of the MTBF terms
(fit.terms: the imbalance at which the pair counts as resolved). Checks (check()), each
a failure line saying what it saw:
  glitch     both grants below GLITCH (10 % of VDD) from t = 0 until the escape;
  exclusive  never both grants above GLITCH at one time step;
  loser      the losing side's grant never above GLITCH;
  winner     the winning side's grant above WIN (90 % of VDD) at the end.

Sizing (sizing()): the same bisection and check at SIZING_CORNER on the R+C netlist
with its filter (the devices whose drain or source is a grant) changed in the netlist
text: NMOS or PMOS at the narrowest width (W only: the drawn diffusion parasitics
stay), and no filter at all (the PMOS's pair terminal on VDD: each grant a plain
inverter of its NAND output, which glitches while the pair hovers).
"""
from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

from .. import cells as cells_mod
from .. import spice, tools
from ..errors import ZicelError
from ..layout.plot import Panel, plot
from .bench import Bench, _base, balance_node, bench, deck, settle, tstop
from .config import BRACKET, MIN_TMAX, PREC, T0, V_E_FRACTION
from .measure import coarse, tight
from .search import SimFailed, new_stats

GLITCH = 0.10          # the limit: a grant above 10 % of VDD while the pair hovers is a glitch
WIN = 0.90             # the winner's grant at the end: resolved to within 10 % of VDD
SIZING_CORNER = "tt"
REPORT = "mutex.md"
COMMAND = "zicel tau MUTEX --corner tt,ss,ff"


# --- the runs ---------------------------------------------------------------------------
def signals(b: Bench) -> dict:
    """Name -> deck path of the requests, the pair and the grants of an arbiter's bench."""
    if len(b.others) != 1:
        raise ZicelError(f"{b.name}: the glitch check is for an arbiter with two grants, not {[b.sc.q, *b.others]}")
    o = b.others[0]
    cell = cells_mod.get(b.name)
    net = {g: next(d.g for d in cell.devices if g in (d.d, d.s)) for g in (b.sc.q, o)}   # n1, n2 in the table
    return {b.sc.x: b.sc.x, b.sc.y: b.sc.y, f"pair {net[b.sc.q]} ({b.sc.q})": b.node,
            f"pair {net[o]} ({o})": balance_node(b.subckts, b.name, o, b.inputs)[0], b.sc.q: b.sc.q, o: o}


def wave(b: Bench, skew: float, tag: str, label: str) -> dict:
    """The race at SKEW with every signal of signals() written out: name -> list, and 'time'."""
    sig = signals(b)
    s = settle(b)
    head = [ln for ln in deck(b, skew, s).split("\n.control")[0].splitlines() if not ln.startswith(".save")]
    vecs = " ".join(f"v({p})" for p in sig.values())
    t_stop = tstop(skew, s)
    folder = spice.workdir("tau", f"{b.name}_{b.corner.name}{tag}_glitch")
    name = f"wave_{label}"
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    spice.run("\n".join(head + [".control", f"save {vecs}", f"tran 1p {t_stop!r} 0 {b.tmax:g}",
                                "set wr_singlescale", "set wr_vecnames", f"wrdata {out.name} {vecs}", ".endc"]),
              name, folder, timeout=3600)
    rows = [ln.split() for ln in out.read_text().splitlines()[1:] if ln.strip()] if out.exists() else []
    if not rows or float(rows[-1][0]) < t_stop * (1 - 1e-9):
        raise ZicelError(f"{b.name} {b.corner.name}: waveform run at skew {skew!r} ended early; see {folder / name}.log")
    cols = list(zip(*[[float(v) for v in r] for r in rows]))
    return {"time": list(cols[0]), **{k: list(c) for k, c in zip(sig, cols[1:])}}


def _cross(t: list, v: list, level: float, start: float = 0.0) -> float | None:
    """First time after START at which V crosses LEVEL upward (linear between samples)."""
    for i in range(1, len(t)):
        if t[i] >= start and v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])
    return None


def check(w: dict, vdd: float, sc, other: str) -> dict:
    """The checks of the module docstring on one run's waveforms."""
    t, q = w["time"], sc.q
    lim = GLITCH * vdd
    edges = [_cross(t, w[p], vdd / 2) for p in (sc.x, sc.y)]
    if None in edges:
        raise ZicelError(f"a request of the race ({sc.x}, {sc.y}) never crossed VDD/2: a broken bench")
    late = max(edges)
    pair = {k.split("(")[1][:-1]: w[k] for k in w if k.startswith("pair ")}
    pq, po = pair[q], pair[other]
    i_esc = next((i for i in range(len(t)) if t[i] >= late and abs(pq[i] - po[i]) >= V_E_FRACTION * vdd), None)
    esc = None if i_esc is None else t[i_esc]
    winner = q if pq[-1] < po[-1] else other        # the winner's NAND output is the one that fell
    loser = other if winner == q else q
    upto = range(len(t) if i_esc is None else max(i_esc, 1))       # the samples before the escape
    both = [t[i] for i in range(len(t)) if w[q][i] > lim and w[other][i] > lim]
    r = {"winner": winner, "t_late": late, "t_escape": esc, "hover_ns": None if esc is None else (esc - late) * 1e9,
         "hover_max": {g: max(w[g][i] for i in upto) for g in (q, other)},
         "at_escape": {g: None if esc is None else w[g][i_esc] for g in (q, other)},
         "loser_max": max(w[loser]), "winner_end": w[winner][-1], "both_high": len(both),
         "grant_ns": None, "failures": []}
    g50 = _cross(t, w[winner], vdd / 2, esc or 0.0)
    r["grant_ns"] = None if g50 is None or esc is None else (g50 - esc) * 1e9
    f = r["failures"]
    if esc is None:
        f.append(f"the pair never escaped (|n1 - n2| < {V_E_FRACTION} VDD to the end)")
    for g in (q, other):
        if r["hover_max"][g] > lim:
            f.append(f"glitch: {g} reached {r['hover_max'][g]:.3f} V while the pair hovered (limit {lim:.3f} V)")
    if both:
        f.append(f"exclusive: both grants above {lim:.3f} V at {len(both)} time steps from {both[0] * 1e9:.3f} ns")
    if r["loser_max"] > lim:
        f.append(f"loser: {loser} reached {r['loser_max']:.3f} V (limit {lim:.3f} V)")
    if r["winner_end"] < WIN * vdd:
        f.append(f"winner: {winner} ended at {r['winner_end']:.3f} V (want >= {WIN * vdd:.3f} V)")
    return r


def runs(b: Bench, bis: dict, tag: str = "") -> list[dict]:
    """Both ends of the bisection's bracket BIS, waveforms and checks (tools.parallel)."""
    other = b.others[0]

    def one(end):
        w = wave(b, bis[end], tag, end)
        return {"skew": bis[end], "end": end, **check(w, b.corner.vdd, b.sc, other), "wave": w}
    return tools.parallel(one, ["lo", "hi"])


# --- the check after `zicel tau`, and the filter sizing (both on the R+C netlist) -------------
def rc_check(name: str, corner: str, res: dict, say=print) -> dict:
    """The check on the R+C bench that measure() bisected (RES, its saved result)."""
    b = bench(name, corner, say)
    b.tmax, b.options = res["tmax"], dict(res["options"])
    if res["netlist"] != b.netlist_hash():
        raise ZicelError(f"{name} {corner}: the tau result is for another netlist; run `zicel tau {name}` again")
    return {"corner": corner, "vdd": b.corner.vdd, "balance": res["bisection"]["balance"],
            "runs": runs(b, res["bisection"]), "signals": signals(b)}


VARIANTS = {   # key -> (what, filter NMOS width, filter PMOS width (um), filter PMOS source on VDD)
    "fn030": ("filter NMOS 0.30 um", 0.30, None, False),
    "fp030": ("filter PMOS 0.30 um", None, 0.30, False),
    "nofilter": ("no filter: the filter PMOS source on VDD (plain inverters)", None, None, True),
}


def variant_netlist(text: str, name: str, outputs: list[str], nmos_w=None, pmos_w=None, to_vdd=False) -> str:
    """TEXT with subcircuit NAME's filter devices (those with a drain or source on an output)
    changed: W (the drawn diffusion parasitics kept), or the PMOS's other terminal on VDD."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    lines, n = [], 0
    for ln in m.group(0).splitlines():
        t = ln.split()
        if ln[:1] in "Xx" and len(t) > 5 and t[5] in ("sg13_hv_nmos", "sg13_hv_pmos") \
                and {_base(t[1]), _base(t[3])} & set(outputs):
            w = nmos_w if t[5].endswith("nmos") else pmos_w
            if w:
                ln, n = re.sub(r"\bw=\S+", f"w={w}u", ln), n + 1
            if to_vdd and t[5].endswith("pmos"):
                t[3 if _base(t[1]) in outputs else 1] = "VDD"
                ln, n = " ".join(t), n + 1
        lines.append(ln)
    if not n:
        raise ZicelError(f"{name}: no filter device (drain or source on {', '.join(outputs)}) in the netlist")
    return text.replace(m.group(0), "\n".join(lines))


def sizing_one(name: str, key: str, say=print) -> dict:
    """Bisection (coarse and tight options, as tau; the maximum step halved when ngspice
    stops a probe) and the check of one VARIANTS entry on the R+C bench at SIZING_CORNER."""
    what, nw, pw, to_vdd = VARIANTS[key]
    b0 = bench(name, SIZING_CORNER, say)
    cell = cells_mod.get(name)
    b = dataclasses.replace(b0, subckts=variant_netlist(b0.subckts, name, cell.outputs, nw, pw, to_vdd),
                            tag=f"_sizing_{key}")
    while True:
        try:
            stats = new_stats()
            lo, hi = coarse(b, BRACKET, 2, stats, say)
            bis = tight(b, (lo, hi), BRACKET, PREC, 2, stats, say)
            break
        except SimFailed:
            if b.tmax / 2 < MIN_TMAX:
                raise
            b.tmax /= 2
    widths = {d.name: (nw if d.type == "nmos" else pw) or d.w for d in cell.devices
              if d.d in cell.outputs or d.s in cell.outputs}
    return {"key": key, "what": what, "widths": widths, "balance": bis["balance"], "runs": runs(b, bis, b.tag),
            "vdd": b.corner.vdd, "tmax": b.tmax}


def sizing(name: str, say=print) -> list[dict]:
    return [sizing_one(name, k, say) for k in VARIANTS]


def failures(checked: dict) -> list[str]:
    return [f"{checked.get('corner', checked.get('key'))} skew {r['skew']!r}: {f}"
            for r in checked["runs"] for f in r["failures"]]


# --- report -------------------------------------------------------------------------------
def _mv(v) -> str:
    return "-" if v is None else f"{v * 1e3:.0f}"


def picture(checked: dict, out: Path, cell: str) -> Path:
    """Both runs of one corner: requests, the pair, the grants (10 % of VDD marked), escapes."""
    rs = checked["runs"]
    q, o = [k for k in rs[0]["wave"] if k not in ("time",)][-2:]
    vdd = checked["vdd"]
    ns = lambda xs: [x * 1e9 for x in xs]   # noqa: E731
    esc = [r["t_escape"] for r in rs if r["t_escape"] is not None]
    x0, x1 = T0 * 1e9 - 0.3, (max(esc) * 1e9 if esc else T0 * 1e9) + 2.0
    ref = rs[-1]["wave"]
    ins = [k for k in ref if k not in ("time", q, o) and not k.startswith("pair")]
    panels = [Panel("requests at the pins", (0, vdd), series=[(k, ns(ref["time"]), ref[k]) for k in ins]),
              Panel("storage pair (NAND outputs)", (0, vdd),
                    series=[(f"{k.split()[1]}, {r['winner']} wins", ns(r["wave"]["time"]), r["wave"][k])
                            for r in rs for k in r["wave"] if k.startswith("pair ")]),
              Panel("grants", (0, vdd), hlines=[(GLITCH * vdd, f"{GLITCH:.0%} of VDD")],
                    series=[(f"{g}, {r['winner']} wins", ns(r["wave"]["time"]), r["wave"][g]) for r in rs for g in (q, o)])]
    marks = [(r["t_escape"] * 1e9, f"escape, {r['winner']} wins") for r in rs if r["t_escape"] is not None]
    title = (f"{cell} {checked['corner']} (R+C): skew {checked['balance']:.4e} s +-"
             f" {abs(rs[0]['skew'] - rs[1]['skew']) / 2:.0e} s, both ends of the bracket")
    return plot(out, panels, (x0, x1), "time (ns)", title, marks)[0]


def write_report(cell: str, taus: dict, checked: list[dict], sized: list[dict], say=print) -> Path:
    """reports/mutex.md: tau terms, the glitch check per corner with its picture, the sizing."""
    L = [f"# {cell}: arbitration at the balance point", "",
         f"Regenerate: `{COMMAND}` (zicel/metastability/glitch.py; method in its docstring). tau and the MTBF"
         " terms beside the C-elements and the kit latch: `zicel tau all` (reports/tau.md).", "",
         "Race: from R1 = R2 = 0, R1 rises at the sources and R2 follows after the skew, both through two INV_1;"
         " each grant drives four INV_1. Small skew: G2 wins; large skew: G1 wins. The bisection brackets the"
         f" balance skew to {PREC:.0e} s on the cell's Magic R+C netlist (zicel tau).", "",
         "## tau and the MTBF terms (R+C netlist)", "",
         "| corner | balance skew (s) | balance node | tau (ps) | fit R^2 (points) | g_tv (V/s) | t_w (ps) | MTBF (years) |",
         "|---|---|---|---|---|---|---|---|"]
    for c, r in taus.items():
        f, t = r["fit"], r["terms"]
        L.append(f"| {c} {r['vdd']:g} V {r['temp']:g} C | {r['bisection']['balance']:.15e} | "
                 f"{r['node'].removeprefix('xdut.')} | {t['tau'] * 1e12:.1f} | {f['r2']:.5f} ({f['n']}) | "
                 f"{t['g_tv']:.3g} | {t['t_w'] * 1e12:.3g} | {t['mtbf_years']:.2g} |")
    L += ["", "## Grant-glitch check at the balance point (R+C netlist)", "",
          "Both ends of the final bracket simulated again with the waveforms written out. The pair hovers from the"
          f" later request's VDD/2 crossing until |n1 - n2| reaches v_e = {V_E_FRACTION} VDD (the escape voltage of"
          f" the MTBF terms). Pass: both grants below {GLITCH:.0%} of VDD until the escape, never both above it at"
          f" once, the loser's grant never above it, the winner's above {WIN:.0%} of VDD at the end.", "",
          "| corner | run | winner | hover (ns) | max G1 / G2 while hovering (mV) | G1 / G2 at the escape (mV) |"
          " loser max (mV) | winner at end (V) | escape -> grant 50 % (ps) | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    L += _rows([(f"{c['corner']} {c['vdd']:g} V", c) for c in checked])
    for c in checked:
        L += ["", f"![{cell} {c['corner']}]({c['png']})", ""]
    L += [f"## Filter sizing ({SIZING_CORNER}, R+C netlist)", "",
          "The same bisection and check with the filter (the devices that drive the grants) changed in the R+C"
          " netlist: W only (the drawn diffusion parasitics kept), or the filter PMOS's pair terminal on VDD. The"
          " filter NMOS holds a grant at VSS while the pair hovers (its gate sits at the metastable level) and the"
          " filter PMOS cannot conduct until its source (the other NAND output) is a threshold above its gate: a"
          " narrower NMOS lets the grant start earlier in the escape, a narrower PMOS makes the grant slower;"
          " without the filter each grant is an inverter of a hovering node and glitches.", "",
          "| variant | filter widths (um) | run | winner | hover (ns) | max G1 / G2 while hovering (mV) |"
          " G1 / G2 at the escape (mV) | loser max (mV) | winner at end (V) | escape -> grant 50 % (ps) | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    drawn = [c for c in checked if c["corner"] == SIZING_CORNER]
    widths = ", ".join(f"{d.name} {d.w:.2f}" for d in cells_mod.get(cell).devices
                       if d.d in cells_mod.get(cell).outputs or d.s in cells_mod.get(cell).outputs)
    L += _rows([(f"as drawn | {widths}", c) for c in drawn])
    L += _rows([(f"{s['what']} | {', '.join(f'{k} {v:.2f}' for k, v in s['widths'].items())}", s) for s in sized])
    path = tools.REPORTS / REPORT
    tools.write_atomic(path, "\n".join(L) + "\n")
    say(f"{cell}: wrote {path}")
    return path


def _rows(items) -> list[str]:
    out = []
    for head, c in items:
        for r in c["runs"]:
            q, o = list(r["hover_max"])
            hover = "-" if r["hover_ns"] is None else f"{r['hover_ns']:.2f}"
            grant = "-" if r["grant_ns"] is None else f"{r['grant_ns'] * 1e3:.0f}"
            verdict = "pass" if not r["failures"] else "FAIL: " + "; ".join(r["failures"])
            out.append(f"| {head} | {r['end']} ({r['skew'] - c['balance']:+.1e} s) | {r['winner']} | {hover} | "
                       f"{_mv(r['hover_max'][q])} / {_mv(r['hover_max'][o])} | {_mv(r['at_escape'][q])} / "
                       f"{_mv(r['at_escape'][o])} | {_mv(r['loser_max'])} | {r['winner_end']:.3f} | {grant} | "
                       f"{verdict} |")
    return out


def after_tau(cell_name: str, taus: dict, say=print) -> list[str]:
    """`zicel tau CELL`: for an arbiter, the check at every corner measured (TAUS: corner -> the
    measure() result), the sizing, reports/mutex.md and its pictures; -> failure lines.
    Nothing for a cell whose race is not an arbiter's."""
    from .scenario import arbiter
    cell = cells_mod.get(cell_name)
    if arbiter(cell) is None or not taus:
        return []
    checked = []
    for c, res in taus.items():
        say(f"{cell_name} {c}: grant-glitch check at the balance point")
        ch = rc_check(cell_name, c, res, say)
        ch["png"] = picture(ch, tools.REPORTS / f"{cell_name.lower()}_{c}.png", cell_name).name
        checked.append(ch)
    say(f"{cell_name}: filter sizing at {SIZING_CORNER} on the R+C netlist ({len(VARIANTS)} variants)")
    sized = sizing(cell_name, say)
    for ch in checked + sized:
        for r in ch["runs"]:
            r.pop("wave")
    tools.write_atomic(tools.build("tau", f"{cell_name}_glitch.json"),
                       json.dumps({"checked": checked, "sizing": sized}, indent=1))
    write_report(cell_name, taus, checked, sized, say)
    return [f"{cell_name} {e}" for ch in checked for e in failures(ch)]
