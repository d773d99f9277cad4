"""reports/ring.md and reports/ring.svg (`zicel ring all`), the lines `zicel ring T --corner C`
prints, and the ring section of a ring block's own report (`zicel block ring_<t>`)."""
from __future__ import annotations

import re
from pathlib import Path

from .. import corners, tools
from .design import Design, links
from .sta import candidates
from .measure import MIN_PERIODS, RATIO_TOL, SKIP_DIVIDED

REPORT = tools.REPORTS / "ring.md"
PLOT = tools.REPORTS / "ring.svg"
COMPARE = tools.REPORTS / "compare.md"
STA_TOL = 0.15          # the issue: a per-stage delay more than 15 % from STA is explained or a bug
COLOURS = {"tt": "#4477aa", "ss": "#cc6677", "ff": "#228833"}


def f(v, digits=3):
    return "-" if v is None else f"{v:.{digits}f}"


def figures(r: dict, corner: str) -> dict:
    """The figures of one ring block at one corner (None where not measured)."""
    sta = r.get("sta", {}).get(corner, {})
    sp = r.get("spice", {}).get("corners", {}).get(corner, {})
    x, s = sp.get("extracted", {}), sp.get("schematic", {})
    out = {"sta_period": sta.get("period_ns"), "sta_stage": sta.get("per_stage_ns"),
           "bounds": sta.get("bounds", {}), "ring_period": x.get("ring_period_ns"),
           "divided_period": x.get("divided_period_ns"), "tau": x.get("tau_ns"), "sigma": x.get("sigma_ns"),
           "stage": x.get("per_stage_ns"), "stage_sigma": x.get("per_stage_sigma_ns"), "ratio": x.get("ratio"),
           "intervals": x.get("intervals"), "count": x.get("count", {}), "lags": x.get("stage_lags_ns", {}),
           "high": x.get("high_ns"), "low": x.get("low_ns"),
           "nowire_period": s.get("ring_period_ns"), "nowire_stage": s.get("per_stage_ns"),
           "divider_margin": sta.get("divider"), "errors": sp.get("errors", []) + sta.get("errors", [])}
    out["x_sta"] = out["stage"] / out["sta_stage"] if out["stage"] and out["sta_stage"] else None
    out["x_nowire"] = out["stage"] / out["nowire_stage"] if out["stage"] and out["nowire_stage"] else None
    out["sta_nowire"] = out["sta_stage"] / out["nowire_stage"] if out["sta_stage"] and out["nowire_stage"] else None
    return out


def explain(r: dict, d: Design) -> list[str]:
    """What `zicel ring T --corner C` prints: every figure with its meaning."""
    out = []
    for corner in r.get("spice", {}).get("corners", {}):
        g = figures(r, corner)
        c = corners.corner(corner)
        out += [f"{d.name} at {corner} ({c.section}, {c.vdd} V, {c.temp:g} C): {d.stages} stages of {d.cell}, "
                f"{d.tokens} tokens, divider of {d.divider} toggles (2^{d.divider} = {2 ** d.divider})",
                f"  ring period on c{d.tap} (Magic R+C of the routed GDS; mean over the {MIN_PERIODS} divided periods"
                f" of eq. 4): {f(g['ring_period'], 4)} ns",
                f"  divided period on t{d.divider} (mean of those {MIN_PERIODS}): {f(g['divided_period'], 3)} ns;"
                f" / 2^{d.divider} against the ring period: {f(100 * (g['ratio'] - 1) if g['ratio'] else None, 3)} %"
                f" (must be within {RATIO_TOL:.0%})",
                f"  eq. 4 tau = mean of {g['intervals']} successive divided half periods / 2^{d.divider} = half a ring"
                f" period: {f(g['tau'], 4)} ns; eq. 5 sigma {f(g['sigma'] * 1e3 if g['sigma'] is not None else None, 2)} ps",
                f"  per-stage delay = tau x N_T / L ({d.tokens} / {d.stages}): {f(g['stage'], 4)} ns"
                f" +- {f(g['stage_sigma'] * 1e3 if g['stage_sigma'] is not None else None, 2)} ps",
                f"  first divider stage: {g['count'].get('ring_edges', '-')} ring edges in {g['count'].get('periods', '-')}"
                f" periods of t1, 2 in each: {'yes, every edge counted' if g['count'].get('ok') else 'NO'}",
                f"  STA (OpenSTA, Liberty at the routed loads, slews closed round the loops): ring period"
                f" {f(g['sta_period'])} ns, per stage {f(g['sta_stage'], 4)} ns; bounds: tokens {f(g['bounds'].get('tokens'))},"
                f" bubbles {f(g['bounds'].get('bubbles'))}, stage pair {f(g['bounds'].get('pair'))} ns",
                f"  transistor level without wires (schematic cells, routed netlist): ring period"
                f" {f(g['nowire_period'], 4)} ns, per stage {f(g['nowire_stage'], 4)} ns",
                f"  ratios of the per-stage delay: extracted / STA {f(g['x_sta'])}, extracted / no wires"
                f" {f(g['x_nowire'])}, STA / no wires {f(g['sta_nowire'])}"
                + (f"  (more than {STA_TOL:.0%} from STA: explained in reports/ring.md or a bug)"
                   if g["x_sta"] and abs(g["x_sta"] - 1) > STA_TOL else "")]
        out += [f"  FAIL {e}" for e in g["errors"]]
    return out


def block_section(r: dict, d: Design) -> list[str]:
    """The ring section of reports/ring_<t>.md (`zicel block ring_<t>`)."""
    lines = ["## Ring", "", "Figures (ns) as in reports/ring.md, which says how each is measured.", "",
             "| corner | STA period | STA per stage | ring period (R+C) | divided period | eq. 4 per stage | "
             "eq. 5 sigma (ps) | divided / 2^N vs ring | first toggle counts every edge | no wires per stage |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in r.get("sta", {}):
        g = figures(r, corner)
        lines.append(f"| {corner} | {f(g['sta_period'])} | {f(g['sta_stage'], 4)} | {f(g['ring_period'], 4)} | "
                     f"{f(g['divided_period'])} | {f(g['stage'], 4)} | "
                     f"{f(g['stage_sigma'] * 1e3 if g['stage_sigma'] is not None else None, 2)} | "
                     f"{f(100 * (g['ratio'] - 1) if g['ratio'] else None, 3)} % | "
                     f"{'yes' if g['count'].get('ok') else '-'} | {f(g['nowire_stage'], 4)} |")
    return lines


def compare_delays(path: Path = COMPARE) -> dict:
    """Mean FO4 delay (ps) of each C2_*_INV in reports/compare.md (`zicel compare`), if there."""
    if not path.exists():
        return {}
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^\| (C2_\w+_INV) \| \S+ \| [^|]+ \| ([\d.]+) / ", path.read_text(), re.M)}


def ranking(results: dict, designs: dict, key: str, corner: str) -> list[tuple[str, float]]:
    vals = [(t, figures(results[t], corner)[key]) for t in results]
    return sorted(((t, v) for t, v in vals if v is not None), key=lambda tv: tv[1])


def svg(results: dict, designs: dict, out: Path = PLOT) -> Path:
    """Grouped bars: per-stage delay (eq. 4, R+C) by topology and corner, STA as a tick on each bar."""
    cs = [c for c in ("ss", "tt", "ff")]
    ts = list(results)
    vals = {(t, c): figures(results[t], c) for t in ts for c in cs}
    top = max([v["stage"] or 0 for v in vals.values()] + [v["sta_stage"] or 0 for v in vals.values()] + [0.1])
    top = (int(top * 10) + 1) / 10
    w, h, left, bottom, plot_h = 640, 360, 60, 300, 260
    group = (w - left - 20) / len(ts)
    bar = group / (len(cs) + 1)
    y = lambda v: bottom - v / top * plot_h   # noqa: E731
    el = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif" font-size="12">',
          f'<rect width="{w}" height="{h}" fill="white"/>',
          f'<text x="{left}" y="16">Per-stage delay (ns): eq. 4 on the R+C ring (bars), STA from the Liberty (black ticks)</text>']
    for k in range(int(round(top * 10)) + 1):
        v = k / 10
        el.append(f'<line x1="{left}" y1="{y(v):.1f}" x2="{w - 20}" y2="{y(v):.1f}" stroke="#dddddd"/>')
        el.append(f'<text x="{left - 6}" y="{y(v) + 4:.1f}" text-anchor="end">{v:.1f}</text>')
    for i, t in enumerate(ts):
        x0 = left + i * group + bar / 2
        el.append(f'<text x="{x0 + bar * len(cs) / 2:.1f}" y="{bottom + 18}" text-anchor="middle">'
                  f'{designs[t].cell}</text>')
        for j, c in enumerate(cs):
            g = vals[(t, c)]
            x = x0 + j * bar
            if g["stage"]:
                el.append(f'<rect x="{x:.1f}" y="{y(g["stage"]):.1f}" width="{bar - 2:.1f}" '
                          f'height="{bottom - y(g["stage"]):.1f}" fill="{COLOURS[c]}"/>')
            if g["sta_stage"]:
                el.append(f'<line x1="{x:.1f}" y1="{y(g["sta_stage"]):.1f}" x2="{x + bar - 2:.1f}" '
                          f'y2="{y(g["sta_stage"]):.1f}" stroke="black" stroke-width="2"/>')
    for j, c in enumerate(cs):
        el.append(f'<rect x="{left + 10 + j * 70}" y="{h - 24}" width="12" height="12" fill="{COLOURS[c]}"/>')
        el.append(f'<text x="{left + 26 + j * 70}" y="{h - 14}">{c}</text>')
    el.append(f'<line x1="{left}" y1="{bottom}" x2="{w - 20}" y2="{bottom}" stroke="black"/></svg>')
    tools.write_atomic(out, "\n".join(el) + "\n")
    return out


def write(results: dict, designs: dict, path: Path = REPORT) -> Path:
    """reports/ring.md from the ring blocks' results (run_block dicts) by topology."""
    cs = ("tt", "ss", "ff")
    d0 = next(iter(designs.values()))
    comp = compare_delays()
    lines = ["# Muller rings read through a divider chain", "",
             "Regenerate with `zicel ring all` (`make ring`; zicel/ring/, the bench zicel/blocks/benches/ring.py;"
             " runs in `build/block/ring_<t>/` and `build/sim/ring/`).", ""]
    first = []
    for c in cs:
        rx = ranking(results, designs, "stage", c)
        rs = ranking(results, designs, "sta_stage", c)
        if rx:
            first.append(f"- {c}: per stage, fastest first, measured (eq. 4, R+C): "
                         + ", ".join(f"{t.upper()} {v:.3f}" for t, v in rx)
                         + " ns; the Liberty (STA): " + ", ".join(f"{t.upper()} {v:.3f}" for t, v in rs) + " ns.")
    if comp:
        order = sorted((v, t) for t in designs for k, v in comp.items() if k == designs[t].cell)
        first.append("- reports/compare.md (mean FO4 delay of the cell alone, tt, R+C): "
                     + ", ".join(f"{t.upper()} {v:.0f} ps" for v, t in order) + ".")
    lines += ["## What the rings say about the topologies", ""] + first + ["", "@VERDICT@", ""]
    lines += ["## The rings", "",
              f"Each ring: {d0.stages} stages of C2_<T>_INV (the topology's INV cell), {d0.tokens} tokens (reset state"
              f" c1..c{d0.stages} = {' '.join(map(str, d0.reset))}), reverse links through INV_1 (NAND2 / NOR2 where"
              " reset forces them), forward links wired (OR2 / AND2 at the two token boundaries, where reset forces"
              " them): " + ", ".join(f"stage {i}: {a} / {b}" for i, (a, b) in enumerate(links(d0.reset), 1))
              + f". The divider reads c{d0.tap} through one INV_1 (t0) and has {d0.divider} master-slave toggles of two"
              " LATCH cells each (zicel/ring/design.py: why these stages and tokens, why latches, why no C4).",
              "", "Each is a block (`blocks/ring_<t>/`, written by `zicel ring blocks`): OpenROAD place and route as"
              " muller8, kit DRC, kit LVS, pin deck and iverilog on the merged GDS (table below), OpenSTA at tt / ss / ff,"
              " Magic R+C extraction of the routed GDS and ngspice at each corner.", ""]
    lines += ["| block | DRC | LVS | pin access | pin deck | iverilog | instances (with taps, fillers) | wirelength um |"
              " flow time s (ngspice s) |", "|---|---|---|---|---|---|---|---|---|"]
    for t, r in results.items():
        o = r["openroad"]
        lines.append(f"| {r['name']} | {sum(r['drc']['violations'].values())} violations | "
                     f"{'match' if r['lvs']['match'] else 'FAIL'} | #stdCellPinNoAp {o['std_cell_pin_no_ap']}, "
                     f"DRT {o['drt_violations']} | {'pass' if r['pins']['pass'] else 'FAIL'} | "
                     f"{'pass' if r['iverilog']['pass'] else 'FAIL'} | {sum(n for m, n in r['cell_count'].items())} | "
                     f"{o['wirelength_um']} | {r['seconds_total']:.0f} ({r['seconds'].get('ngspice', 0):.0f}) |")
    lines += ["", "## Figures per corner", "",
              "ns unless stated. Ring period: on the ring node c4 of the extracted ring, over the same window as eq. 4."
              f" Divided period: t{d0.divider}, mean of {MIN_PERIODS} periods after {SKIP_DIVIDED} transitions"
              f" (the ring's start and the divider's free phase). Eq. 4: tau, the mean divided half period / 2^N,"
              " is half a ring period; per stage = tau x N_T / L (zicel/ring/measure.py). Eq. 5: sigma of the same"
              " intervals, scaled alike: a simulation has no noise, so sigma is the divided signal's duty: its high"
              " and low halves differ by the last toggle's rise and fall delays (column high - low; two values"
              " alternating by h give sigma of about h / 2 / 2^N), which the mean of eq. 4 cancels. STA: OpenSTA's arc delays (Liberty at"
              " the routed loads from the SPEF), slews closed round the loops, the ring's event graph run to its"
              " period (zicel/ring/sta.py); per stage = T N_T / 2L. No wires: the routed netlist with the cells'"
              " schematic SPICE, no parasitics at all, period on c4.", ""]
    for c in cs:
        cc = corners.corner(c)
        lines += [f"### {c} ({cc.section}, {cc.vdd} V, {cc.temp:g} C)", "",
                  "| topology | ring period | divided period | divided high - low | divided / 2^N vs ring | eq. 4 per stage | eq. 5 sigma ps | "
                  "first toggle: ring edges counted | STA period | STA per stage | no wires per stage | "
                  "R+C / STA | R+C / no wires | STA / no wires |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for t, r in results.items():
            g = figures(r, c)
            cnt = g["count"]
            hl = g["high"] - g["low"] if g["high"] is not None and g["low"] is not None else None
            lines.append(f"| {t.upper()} | {f(g['ring_period'], 4)} | {f(g['divided_period'], 2)} | {f(hl)} | "
                         f"{f(100 * (g['ratio'] - 1) if g['ratio'] else None, 3)} % | {f(g['stage'], 4)} | "
                         f"{f(g['stage_sigma'] * 1e3 if g['stage_sigma'] is not None else None, 2)} | "
                         f"{cnt.get('ring_edges', '-')} in {cnt.get('periods', '-')} t1 periods"
                         f"{', all 2' if cnt.get('ok') else ''} | {f(g['sta_period'])} | {f(g['sta_stage'], 4)} | "
                         f"{f(g['nowire_stage'], 4)} | {f(g['x_sta'])} | {f(g['x_nowire'])} | {f(g['sta_nowire'])} |")
        lines.append("")
    lines += ["![per-stage delay by topology and corner](ring.svg)", "",
              "## Why four stages and two tokens", "",
              "Each ring's STA stage delays at tt (a stage with the same reset gates as one of this ring's gets that"
              " stage's forward and reverse delays) put into every ring of 3 to 8 stages with an even number of"
              " tokens, the best token spacing of each; ring period from the event graph, ns, fastest first"
              " (zicel.ring.sta.candidates):", "",
              "| topology | " + " | ".join(f"{k}." for k in range(1, 6)) + " |", "|---|" + "---|" * 5]
    for t, r in results.items():
        st = r.get("sta", {}).get("tt", {}).get("stages")
        best = candidates(st)[:5] if st else []
        lines.append(f"| {t.upper()} | " + " | ".join(f"{p:.3f} ({n} stages, {k} tokens)" for p, n, k, _ in best) + " |")
    lines += ["", "## STA's loops", "",
              "The ring's period from the Liberty is the largest cycle mean of its event graph; the three kinds of"
              " loop of zicel/ring/design.py bound it from below (ns). Where the pair bound is the largest the ring"
              " runs in its fastest steady state (no choice of stages and tokens does better).", "",
              "| topology | corner | tokens | bubbles | stage pair | event graph (STA period) |", "|---|---|---|---|---|---|"]
    for t, r in results.items():
        for c in cs:
            g = figures(r, c)
            b = g["bounds"]
            lines.append(f"| {t.upper()} | {c} | {f(b.get('tokens'))} | {f(b.get('bubbles'))} | {f(b.get('pair'))} |"
                         f" {f(g['sta_period'])} |")
    lines += ["", "Per-stage lags on the R+C ring (c_i rise to c_(i+1) rise, ns; stages 1 and 3 carry the reset gates):", ""]
    lines += ["| topology | corner | " + " | ".join(f"c{i}->c{i % d0.stages + 1}" for i in range(1, d0.stages + 1)) + " |",
              "|---|---|" + "---|" * d0.stages]
    for t, r in results.items():
        for c in cs:
            lags = figures(r, c)["lags"]
            lines.append(f"| {t.upper()} | {c} | " + " | ".join(f(lags.get(i, lags.get(str(i)))) for i in range(1, d0.stages + 1)) + " |")
    every = [figures(r, c) for r in results.values() for c in cs]
    def span(key):
        v = [g[key] for g in every if g[key] is not None]
        return f"{min(v):.3f} to {max(v):.3f}" if v else "-"
    lines += ["", "## Notes", "",
              f"- R+C / STA per stage: {span('x_sta')}. STA carries the cells' own parasitics (the Liberty is"
              " characterised on their Magic R+C netlists) and the routed wire loads (SPEF); the extracted ring"
              " adds the wires' resistance and the NLDM tables' interpolation, and times the ring as it runs"
              " (each stage's output slew as it comes, both inputs' arrival).",
              f"- R+C / no wires per stage: {span('x_nowire')}; STA / no wires: {span('sta_nowire')}. The run"
              " without any parasitic (neither the cells' own nor the routing's) is the fast one; these runs do not"
              " split the two.",
              "- The first toggle counted every ring edge at every corner where the table says 'all 2': the"
              " ring's half period leaves the first latch pair its EN -> Q and inverter delay with room"
              " (STA of the first toggle, ns: "
              + "; ".join(f"{t.upper()} {c} slave {f(g['divider_margin']['slave_ns'])}, master"
                          f" {f(g['divider_margin']['master_ns'])} vs half period {f(g['sta_period'] / 2)}"
                          for t, r in results.items() for c in ("ff",)
                          for g in [figures(r, c)] if g["divider_margin"] and g["sta_period"]) + ").",
              f"- CI runs ring_cma at tt (tests/test_ring.py); `make ring` runs the four rings at tt, ss and ff."]
    fails = [f"- {t.upper()} {c}: {e}" for t, r in results.items() for c in cs for e in figures(r, c)["errors"]]
    lines += ["", "## Checks that failed", ""] + (fails or ["none"]) + [""]
    text = "\n".join(lines).replace("@VERDICT@", verdict(results, designs))
    tools.write_atomic(path, text)
    svg(results, designs)
    return path


def verdict(results: dict, designs: dict) -> str:
    """One paragraph: the fastest topology per stage, and the STA agreement."""
    cs = ("tt", "ss", "ff")
    best = {c: ranking(results, designs, "stage", c)[:1] for c in cs}
    names = {c: b[0][0].upper() for c, b in best.items() if b}
    off = [(t.upper(), c, figures(results[t], c)["x_sta"]) for t in results for c in cs
           if figures(results[t], c)["x_sta"] and abs(figures(results[t], c)["x_sta"] - 1) > STA_TOL]
    s = ("Fastest per stage in the ring: " + ", ".join(f"{names[c]} at {c}" for c in names) + ". ") if names else ""
    ring_tt = [t.upper() for t, _ in ranking(results, designs, "stage", "tt")]
    sta_tt = [t.upper() for t, _ in ranking(results, designs, "sta_stage", "tt")]
    comp = compare_delays()
    cmp_tt = [t.upper() for _, t in sorted((comp[designs[t].cell], t) for t in results if designs[t].cell in comp)]
    if len(ring_tt) > 1:
        s += (f"At tt the ring orders them {' < '.join(ring_tt)}; the Liberty (STA of the same rings) "
              f"{'the same' if sta_tt == ring_tt else ' < '.join(sta_tt)}"
              + (f"; reports/compare.md (the cell alone at FO4) {'the same' if cmp_tt == ring_tt else ' < '.join(cmp_tt)}"
                 if cmp_tt else "") + ". ")
        if cmp_tt and sta_tt == ring_tt and cmp_tt != ring_tt:
            s += ("The Liberty at the rings' own loads (two or three gate inputs and the wire per stage output)"
                  " orders them as the rings do, so where compare.md differs it is its load and input slew (FO4),"
                  " not the timing model. ")
    if off:
        s += ("Per-stage delays more than 15 % from STA: " + ", ".join(f"{t} {c} ({x:.2f}x)" for t, c, x in off)
              + " (see the note below the tables).")
    else:
        s += "Every measured per-stage delay is within 15 % of STA's."
    return s
