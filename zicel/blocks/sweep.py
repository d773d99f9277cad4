"""`zicel sweep NAME U1,U2,...`: where a block's density limit comes from.

OpenROAD alone (the block's flow: floorplan, taps, placement, fillers, global route, pin access,
detailed route; no GDS, DRC or LVS) at each target utilisation of the logic cells, each in
build/block/NAME/sweep/uU/, with the placement density DENSITY_MARGIN above the target (at most 1).
reports/density.md: per target the utilisation with the taps, whether placement, pin access and
detailed routing came through, the violations left per routing iteration, and their CPU and wall times.
"""
from __future__ import annotations

import re
import time
from pathlib import Path

from .. import cells as cells_mod
from .. import tools
from ..errors import ZicelError
from .config import cpu, instances, settings, source
from .flow import ensure_drawn, route, views
from .openroad import parse_openroad, route_times

DENSITY_MARGIN = 0.12       # placement density above the target: 0.80 -> 0.92 routed clean (hs1k, measured)


def point(name: str, src: Path, run: Path, u: float, say=print) -> dict:
    lib_cells = [cells_mod.get(n) for n in cells_mod.names()]
    area = views(run, lib_cells)
    cell_area = sum(area[c][0] * area[c][1] for c, _ in instances((src / f"{name}.v").read_text()))
    flow = {**settings(name), "utilisation": u, "density": min(1.0, round(u + DENSITY_MARGIN, 2))}
    row = {"target": u, "density": flow["density"], "error": ""}
    t0, c0 = time.time(), cpu()
    try:
        fp, o, row["wall"], row["cpu"] = route(name, src, run, cell_area, flow, say=lambda *_: None)
    except ZicelError as e:
        o, fp = parse_openroad((run / "openroad.log").read_text(errors="replace")), {}
        row.update(wall=time.time() - t0, cpu=cpu() - c0, error=str(e).split("; see")[0])
    log = (run / "openroad.log").read_text(errors="replace")
    row.update(o=o, rows_sites=f"{fp.get('rows', '-')} x {fp.get('sites', '-')}", times=route_times(log),
               unplaced=re.findall(r"DPL-0035\]\s+(\S+)", log))
    say(f"  {u:.2f}: utilisation {o['utilisation']} %, DRT {o['drt_violations']}, #stdCellPinNoAp"
        f" {o['std_cell_pin_no_ap']}{', ' + row['error'] if row['error'] else ''} ({row['wall']:.0f} s)")
    return row


def sweep(name: str, targets: list[float], say=print) -> Path:
    if not targets or not all(0 < u <= 1 for u in targets):
        raise ZicelError(f"sweep targets {targets}: want utilisations in (0, 1], e.g. 0.80,0.85,0.90")
    src = source(name)
    ensure_drawn([cells_mod.get(n) for n in cells_mod.names()], say)
    t0 = time.time()
    say(f"sweep {name}: {len(targets)} targets, OpenROAD only, in {tools.BUILD / 'block' / name / 'sweep'}")
    rows = [point(name, src, tools.build("block", name, "sweep", f"u{u:.2f}", ".keep").parent, u, say) for u in targets]
    lines = [f"# Density sweep of `{name}`", "",
             f"Regenerate: `zicel sweep {name} {','.join(f'{u:.2f}' for u in targets)}` (about {time.time() - t0:.0f} s"
             " here; the machine is shared, CPU times are the steadier figure). OpenROAD alone with the block's flow "
             f"(floorplan, taps, placement, fillers, global and detailed routing; no sign-off), placement density "
             f"{DENSITY_MARGIN} above the target (at most 1). Target: logic cells / core; utilisation: OpenROAD's, "
             "taps included, before fillers.", "",
             "| target | density | utilisation with taps | rows x sites | #stdCellPinNoAp | DRT violations per iteration |"
             " pin access CPU / wall s | detailed route CPU / wall s | OpenROAD CPU / wall s | came through |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        o, t = r["o"], r["times"]
        ok = not r["error"] and o["drt_violations"] == 0 and not any(o["std_cell_pin_no_ap"]) and not o["no_access"]
        verdict = r["verdict"] = "yes, clean" if ok else "no: " + (r["error"] or f"{o['drt_violations']} violations left")
        lines.append(f"| {r['target']:.2f} | {r['density']:.2f} | {o['utilisation'] if o['utilisation'] is not None else '-'} % | "
                     f"{r['rows_sites']} | {o['std_cell_pin_no_ap'] or '-'} | {' -> '.join(map(str, t['violations'])) or '-'} | "
                     f"{t['pin_access']['cpu']} / {t['pin_access']['wall']} | {t['detailed_route']['cpu']} / "
                     f"{t['detailed_route']['wall']} | {r['cpu']:.0f} / {r['wall']:.0f} | {verdict} |")
    clean = [r for r in rows if r["verdict"] == "yes, clean"]
    failed = [r for r in rows if r["verdict"] != "yes, clean" and (not clean or r["target"] > clean[-1]["target"])]
    if clean:
        lines += ["", f"Highest target that came through clean: {clean[-1]['target']:.2f}, "
                  f"{clean[-1]['o']['utilisation']} % of the core with the taps."]
    if failed:
        f = failed[0]
        lines.append(f"The next, {f['target']:.2f}, stopped at: {f['verdict'][4:]}"
                     + (f" ({len(f['unplaced'])} instances left without a legal site: {', '.join(f['unplaced'][:8])})"
                        if f["unplaced"] else "") + ".")
    routed = [r for r in rows if not r["error"]]
    if routed and all(r["verdict"] == "yes, clean" for r in routed):
        if failed:
            lines.append("Every target that placed also routed clean (no pin without access, no violation left): the "
                         "limit comes from placement legalisation (the last cells find no free run of sites as wide "
                         "as they are), not from pin access or routing; denser targets cost more routing iterations "
                         "and CPU.")
        else:
            lines.append("Every target placed and routed clean (no pin without access, no violation left): the limit "
                         "lies above this sweep's highest target; denser targets cost more routing iterations and CPU.")
    out = tools.REPORTS / "density.md"
    tools.write_atomic(out, "\n".join(lines) + "\n")
    return out
