"""The sign-off reports, each written by one function from the per-cell results
in build/signoff/ (a result missing shows as 'not run'):
  write_signoff()     reports/signoff.md   DRC / LVS / pins per cell
  write_postlayout()  reports/pex.md       extraction, logic proof, DC tests
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import corners, kit, tools
from ..cells import get, names
from ..template import TEMPLATE as T
from . import dctest, proof


def _result(kind: str, name: str) -> dict | None:
    p = tools.BUILD / "signoff" / kind / f"{name}.json"
    return json.loads(p.read_text()) if p.exists() else None


def write_signoff() -> str:
    """reports/signoff.md from build/signoff/*/CELL.json (missing results show as 'not run')."""
    kit_area = kit.stdcell_areas()
    rows = ["| cell | devices | width (sites) | area (um^2) | DRC | LVS | pins | kit peer | kit area (um^2, 1.2 V) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name in names():
        cell = get(name)
        spec_file = tools.BUILD / "spec" / f"{name}.json"
        width = json.loads(spec_file.read_text())["width"] if spec_file.exists() else None
        d, l, p = _result("drc", name), _result("lvs", name), _result("pins", name)
        drc_s = "not run" if d is None else ("clean" if d["clean"] else "FAIL")
        lvs_s = "not run" if l is None else ("match" if l["match"] else "FAIL")
        pin_s = "not run" if p is None else (
            ("pass" if p["pass"] else "FAIL")
            + (" (" + ", ".join(f"{q['pin']} {len(q['sites'])}" for q in p["pins"]) + " sites)" if p["pins"] else ""))
        area = f"{width * T.height:.2f}" if width else "-"
        sites = f"{round(width / T.site_width)}" if width else "-"
        peer = cell.kit_peer or "-"
        peer_area = f"{kit_area[peer]:.2f}" if peer in kit_area else "-"
        rows.append(f"| {name} | {len(cell.devices)} | {sites} | {area} | {drc_s} | {lvs_s} | {pin_s} | {peer} | {peer_area} |")
    text = ("# Sign-off\n\nRegenerate: `zicel gen all && zicel drc all && zicel lvs all && zicel pins all && zicel report`.\n"
            "DRC: kit run_drc.py --no_density with the extra rules, each cell between two TAPs and in the"
            " abutment array. LVS: kit run_lvs.py against the table CDL. Pins: >= 2 on-grid Via1 sites per signal pin.\n\n"
            + "\n".join(rows) + "\n")
    tools.write_atomic(tools.REPORTS / "signoff.md", text)
    return text


# --- reports/pex.md ------------------------------------------------------------------------
REPORT_CORNERS = corners.SIGNOFF


def _json(*parts: str) -> dict | None:
    p = tools.BUILD.joinpath("signoff", *parts)
    return json.loads(p.read_text()) if p.exists() else None


def write_postlayout() -> Path:
    """reports/pex.md from build/signoff/pex (extraction) and build/signoff/hold
    (the logic proof on table and R+C netlists, the DC tests); missing results
    show as 'not run'."""
    def ps(x):
        return "-" if x is None else f"{x * 1e12:.0f}"

    L = ["# Post-layout: extraction, logic proof and DC tests", "",
         "Regenerate: `zicel gen all && zicel pex all && for c in tt ss ff; do zicel hold all --corner $c"
         " --extracted && zicel hold all --corner $c; done"
         " && zicel report`.", "",
         "- Extraction: Magic with the kit's magicrc, each cell between two TAPs: devices (netgen against the"
         " table's X-form netlist), C (`ext2spice cthresh 0`), R+C (`extresist all`, `rthresh 0`).",
         "- Logic proof (`zicel hold`, zicel/verify/proof.py): every single-input change from every reachable"
         " state, each input driven from a 100 ps PWL edge through two INV_1, outputs loaded by four INV_1"
         f" (FO4), {proof.STEP * 1e9:g} ns per vector with every node shunted by"
         f" {proof.RSHUNT / 1e6:g} MOhm to one rail, then to the other (leakage stress); output within"
         f" {proof.RAIL_TOL:.0%} of the expected rail {proof.SETTLE * 1e9:g} ns after each vector and at"
         " its end, and equal to the Verilog model (iverilog) at every step.",
         "- Worst level: the largest distance of any output sample from its expected rail (mV), over both"
         " leakage directions. Worst delay: the largest input (DUT pin, 50 %) to output (50 %) delay of any"
         " output edge of the walk on the bench (ps).",
         f"- DC tests (zicel/verify/dctest.py): TIEHI's H / TIELO's L within {dctest.TIE_TOL:.0%} of the rail while"
         f" sourcing / sinking {dctest.TIE_CURRENT * 1e6:g} uA; TAP and FILL: VDD current at most"
         f" {dctest.LEAK_MAX * 1e9:g} nA (VDD-VSS resistance at least VDD / {dctest.LEAK_MAX * 1e9:g} nA).", "",
         "## Extraction", "",
         "| cell | netgen | devices | nets | R | C total (fF) |", "|---|---|---|---|---|---|"]
    for name in names():
        r = _json("pex", f"{name}.json")
        if r is None:
            L.append(f"| {name} | not run | | | | |")
            continue
        L.append(f"| {name} | {'match' if r['netgen_match'] else 'FAIL'} | {r.get('devices', '-')} |"
                 f" {r.get('nets', '-')} | {r.get('r_count', '-')} | {r.get('c_total_fF', '-')} |")
    for corner in REPORT_CORNERS:
        c = corners.corner(corner)
        L += ["", f"## Corner {corner} ({c.section}, {c.vdd:g} V, {c.temp:g} C)", "",
              "| cell | steps | table: worst level (mV) | table: worst delay (ps) | R+C: worst level (mV) |"
              " R+C: worst delay (ps) | result |", "|---|---|---|---|---|---|---|"]
        for name in names():
            t, x = _json("hold", "table", corner, f"{name}.json"), _json("hold", "rc", corner, f"{name}.json")
            if x is not None and "levels" in x:          # a DC test
                what = "; ".join(f"{p} {v:.4f} V" for p, v in x["levels"].items() if v is not None) or \
                    f"I(VDD) {abs(x['i_vdd_A']):.2g} A"
                L.append(f"| {name} | DC | | | {what} | | {'pass' if not x['errors'] else 'FAIL'} |")
                continue

            def cols(r):
                if r is None:
                    return "not run", "not run"
                lv = "-" if r["worst_level_V"] is None else f"{r['worst_level_V'] * 1e3:.1f}"
                return lv, ps(r["worst_delay_s"])
            ok = [r for r in (t, x) if r is not None]
            verdict = "not run" if len(ok) < 2 else ("pass" if not any(r["errors"] for r in ok) else "FAIL")
            steps = (x or t or {}).get("steps", "-")
            L.append(f"| {name} | {steps} | {' | '.join(cols(t))} | {' | '.join(cols(x))} | {verdict} |")
    path = tools.REPORTS / "pex.md"
    tools.write_atomic(path, "\n".join(L) + "\n")
    return path
