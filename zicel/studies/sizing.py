"""Inverter and buffer figures by simulation (ngspice, kit HV models, schematic level).

The library sizes its inverters by a stated ratio, not by a threshold target:
every inverter finger is Wp = the full P row (1.41 um) and Wn = 0.60 um, at
L 0.45 um. This module measures the tables as drawn (switching threshold,
FO4 delays) and, as context only, finds the PMOS that a VDD/2 threshold
would need and the device footprint it would cost. Everything simulates the
X-form netlist of a cell table (zicel.netlist.spice), so the numbers belong
to the tables as written.

    zicel study sizing

regenerates reports/sizing.md. Decks and ngspice logs go to sim/sizing/
under $ZICEL_BUILD (default build/), run by zicel.spice at its tt corner.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import cells, corners, netlist, spice, tools
from ..cells import Cell
from ..errors import ZicelError
from ..layout import geometry
from ..template import TEMPLATE as T

TT = corners.corner("tt")
VDD = TT.vdd
PFINGER_MAX = round(T.p_activ_top - T.p_activ_bottom_min, 3)   # the full P row


# --- running ngspice -------------------------------------------------------------
def _run(name: str, body: str) -> dict[str, float]:
    """Run BODY at the tt corner as sim/sizing/NAME.sp under the build folder;
    return its .meas values."""
    deck = f"* zicel sizing: {name}\n{spice.header(TT)}{body}"
    return spice.run(deck, name, spice.workdir("sizing"), timeout=600)


def _subckt(cell: Cell, name: str) -> str:
    """The table's X-form subcircuit, renamed (several variants share one deck)."""
    return netlist.spice(dataclasses.replace(cell, name=name))


def _io(cell: Cell) -> tuple[str, str]:
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise ZicelError(f"{cell.name}: sizing handles one-input one-output cells only")
    return cell.inputs[0], cell.outputs[0]


def _inverting(cell: Cell) -> bool:
    return cell.logic.get(_io(cell)[1], "").startswith("!")


# --- what the tables say -----------------------------------------------------------
def sites(cell: Cell) -> int:
    """Width of the drawn cell in sites."""
    return round(geometry.draw(cell).width / T.site_width)


def footprint_sites(cell: Cell) -> int:
    """Sites taken by CELL's devices alone (no wiring): the area of a variant
    that is simulated but not drawn."""
    bare = dataclasses.replace(cell, wires=[], pins={})
    return round(geometry.draw(bare).width / T.site_width)


def stage_ratio(cell: Cell) -> float:
    """Gate width of the output stage over that of the input stage (buffers)."""
    a, _ = _io(cell)
    first = sum(d.w for d in cell.devices if d.g == a)
    second = sum(d.w for d in cell.devices if d.g != a)
    return second / first


# --- measurements ----------------------------------------------------------------
def thresholds(variants: list[Cell], name: str) -> list[float]:
    """Switching threshold of each cell, in one DC sweep: Vin where Vout = Vin
    for an inverter, Vin where the output crosses VDD/2 for a buffer."""
    parts, meas = [], []
    for i, c in enumerate(variants):
        _io(c)
        parts.append(_subckt(c, f"V{i}"))
        parts.append(f"XV{i} in o{i} VDD VSS V{i}")
        level = "v(in)" if _inverting(c) else f"{VDD / 2}"
        meas.append(f".meas dc vm{i} when v(o{i})={level}")
    body = "\n".join(parts) + f"\nVIN in 0 0\n.dc VIN 0 {VDD} 0.0005\n" + "\n".join(meas)
    vals = _run(f"vm_{name}", body)
    try:
        return [vals[f"vm{i}"] for i in range(len(variants))]
    except KeyError as e:
        raise ZicelError(f"threshold measurement {e} missing; see sim/sizing/vm_{name}.log in the build folder") from None


def fo4(cell: Cell, tag: str = "") -> dict[str, float]:
    """FO4 delay of CELL: driven by a FO4-loaded copy of itself, loading four
    copies of itself, each of which drives four more. Returns tplh/tphl of the
    output edges (50 % to 50 %) and the 10-90 % slews, in ps."""
    _io(cell)
    inverting = _inverting(cell)
    dut = "DUT"
    lines = [_subckt(cell, dut),
             f"VIN in 0 PULSE(0 {VDD} 0.2n 50p 50p 1.95n 4n)"]
    # two shaping stages, each loaded FO4, give the DUT a realistic input edge
    lines.append(f"XS1 in s1 VDD VSS {dut}")
    lines += [f"XS1L{k} s1 s1x{k} VDD VSS {dut}" for k in range(3)]
    lines.append(f"XS2 s1 a VDD VSS {dut}")
    lines += [f"XS2L{k} a a_x{k} VDD VSS {dut}" for k in range(3)]
    lines.append(f"XDUT a y VDD VSS {dut}")
    lines += [f"XL{k} y z VDD VSS {dut}" for k in range(4)]
    lines += [f"XZ{k} z z{k} VDD VSS {dut}" for k in range(16)]
    # either way the two shaping stages leave 'a' in phase with 'in';
    # with an inverting DUT a rising input gives a falling output (tphl)
    h = VDD / 2
    rise_out, fall_out = ("fall", "rise") if inverting else ("rise", "fall")
    lines += [".tran 1p 8n",
              f".meas tran tp_ar trig v(a) val={h} rise=2 targ v(y) val={h} {rise_out}=2",
              f".meas tran tp_af trig v(a) val={h} fall=2 targ v(y) val={h} {fall_out}=2",
              f".meas tran tr_y trig v(y) val={0.1 * VDD} rise=2 targ v(y) val={0.9 * VDD} rise=2",
              f".meas tran tf_y trig v(y) val={0.9 * VDD} fall=2 targ v(y) val={0.1 * VDD} fall=2",
              f".meas tran tr_a trig v(a) val={0.1 * VDD} rise=2 targ v(a) val={0.9 * VDD} rise=2"]
    name = f"fo4_{cell.name}{tag}"
    vals = _run(name, "\n".join(lines))
    try:
        ps = {k: vals[k] * 1e12 for k in ("tp_ar", "tp_af", "tr_y", "tf_y", "tr_a")}
    except KeyError as e:
        raise ZicelError(f"FO4 measurement {e} missing; see sim/sizing/{name}.log in the build folder") from None
    tplh, tphl = (ps["tp_af"], ps["tp_ar"]) if inverting else (ps["tp_ar"], ps["tp_af"])
    return {"tplh": tplh, "tphl": tphl, "tpd": (tplh + tphl) / 2,
            "trise": ps["tr_y"], "tfall": ps["tf_y"], "tin": ps["tr_a"]}


# --- context: what a VDD/2 threshold would need -----------------------------------------
def _pn(cell: Cell):
    p = [d for d in cell.devices if d.type == "pmos"]
    n = [d for d in cell.devices if d.type == "nmos"]
    if len(p) != 1 or len(n) != 1:
        raise ZicelError(f"{cell.name}: a VDD/2 variant needs one PMOS and one NMOS")
    return p[0], n[0]


def p_variant(cell: Cell, per_n: int, pfinger: float) -> Cell:
    """Inverter CELL with its NMOS as drawn and PER_N PMOS fingers of PFINGER um
    for each NMOS finger."""
    p, n = _pn(cell)
    ng = per_n * n.ng
    devs = [dataclasses.replace(d, ng=ng, w=round(ng * pfinger, 4)) if d is p else d
            for d in cell.devices]
    return dataclasses.replace(cell, devices=devs)


def size_for_half_vdd(cell: Cell, target: float = VDD / 2) -> dict:
    """PMOS that puts inverter CELL's threshold nearest TARGET, its NMOS kept as drawn.

    Takes the fewest PMOS fingers per NMOS finger (each at most the full P row)
    that can reach TARGET, then searches the P finger width in 0.05 um steps
    and on the 5 nm grid around the best step."""
    _, n = _pn(cell)
    per_n = 1
    while thresholds([p_variant(cell, per_n, PFINGER_MAX)], f"{cell.name}_max{per_n}")[0] < target:
        per_n += 1
        if per_n > 4:
            raise ZicelError(f"{cell.name}: no PMOS of up to 4 row-wide fingers per NMOS finger reaches {target} V")
    tag = f"{cell.name}_p{per_n}"
    steps = int((PFINGER_MAX - 0.30) / 0.05 + 1e-9)
    coarse = [round(0.30 + 0.05 * i, 3) for i in range(steps + 1)]
    if coarse[-1] < PFINGER_MAX:
        coarse.append(PFINGER_MAX)
    vms = thresholds([p_variant(cell, per_n, f) for f in coarse], f"{tag}_coarse")
    k = min(range(len(vms)), key=lambda i: abs(vms[i] - target))
    a, b = coarse[max(k - 1, 0)], coarse[min(k + 1, len(coarse) - 1)]
    fine = [round(a + 0.005 * i, 3) for i in range(int(round((b - a) / 0.005)) + 1)]
    vfs = thresholds([p_variant(cell, per_n, f) for f in fine], f"{tag}_fine")
    j = min(range(len(vfs)), key=lambda i: abs(vfs[i] - target))
    var = p_variant(cell, per_n, fine[j])
    vp, _ = _pn(var)
    return {"cell": var, "per_n": per_n, "pfinger": fine[j], "wp": vp.w, "wn": n.w,
            "ratio": vp.w / n.w, "vm": vfs[j],
            "sweep": [(round(f * per_n * n.ng, 4), v) for f, v in zip(coarse, vms)]}


# --- the report --------------------------------------------------------------------
INVERTERS = ["INV_1", "INV_2", "INV_4"]
BUFFERS = ["BUF_2", "BUF_4"]


def _devs(cell: Cell) -> str:
    return ", ".join(f"{d.name} {d.w:.2f}/{d.ng}" for d in cell.devices)


def write_report(path: Path | None = None, say=print) -> Path:
    """Measure every inverter/buffer table, size the VDD/2 context, write reports/sizing.md."""
    path = path or tools.REPORTS / "sizing.md"
    drawn = [cells.get(n) for n in INVERTERS + BUFFERS]
    vms = thresholds(drawn, "drawn")
    p1, n1 = _pn(drawn[0])
    rows, delay_rows = [], []
    for c, vm in zip(drawn, vms):
        r = fo4(c)
        ratio = f"{stage_ratio(c):.2f}" if c.name in BUFFERS else "-"
        rows.append(f"| {c.name} | {sites(c)} | {_devs(c)} | {ratio} | {vm:.4f} | {100 * vm / VDD:.1f} |")
        delay_rows.append(f"| {c.name} | {r['tplh']:.1f} | {r['tphl']:.1f} | {r['tpd']:.1f} "
                          f"| {r['trise']:.1f} | {r['tfall']:.1f} | {r['tin']:.1f} |")
        say(f"  {c.name:6s} {sites(c)} sites  threshold {vm:.4f} V  FO4 tplh {r['tplh']:.1f} tphl {r['tphl']:.1f} ps")
    half = []
    for c in drawn[:len(INVERTERS)]:
        s = size_for_half_vdd(c)
        d = fo4(s["cell"], "_half")
        half.append((c, s, d))
        say(f"  {c.name:6s} VDD/2 would need Wp {s['wp']:.3f} um ({s['per_n']} P fingers per N finger)"
            f" -> {s['vm']:.4f} V, {footprint_sites(s['cell'])} sites")
    s1 = half[0][1]
    half_rows = "\n".join(
        f"| {c.name} | {sites(c)} | {s['wn']:.2f} | {s['per_n'] * _pn(c)[1].ng} x {s['pfinger']:.3f} = {s['wp']:.3f} "
        f"| {s['ratio']:.2f} | {s['vm']:.4f} | {footprint_sites(s['cell'])} | {d['tplh']:.1f} | {d['tphl']:.1f} | {d['tpd']:.1f} |"
        for c, s, d in half)
    sweep = "\n".join(f"| {wp:.3f} | {vm:.4f} |" for wp, vm in s1["sweep"])
    text = f"""# Inverter sizing

Regenerate with `zicel study sizing`
(module `zicel/studies/sizing.py`; decks and logs in `sim/sizing/` under `$ZICEL_BUILD`,
default `build/`). Schematic-level ngspice simulation of the tables' netlists
(`zicel.netlist.spice`), kit models `cornerMOShv.lib {TT.section}`, VDD {VDD} V,
{TT.temp:.0f} C, L 0.45 um, no layout parasitics.

## Stated ratio

Every inverter finger is Wp = {p1.finger_w:.2f} um (the full P row of the
template) and Wn = {n1.finger_w:.2f} um (one N finger), L = 0.45 um: INV_1 is one
finger of each, INV_2 two, INV_4 four. The buffers' first stage is one such
finger, their output stage INV_2 or INV_4. The switching threshold and the
FO4 delays below are measured on these tables, not targeted.

Why not VDD/2: the thick-oxide PMOS is weak; with Wn = {s1['wn']:.2f} um a VDD/2
threshold needs Wp = {s1['wp']:.3f} um (Wp/Wn {s1['ratio']:.2f}), more than one
P row holds, so {s1['per_n']} P fingers per N finger, and INV_1 would take
{footprint_sites(s1['cell'])} sites instead of {sites(drawn[0])}. The stated ratio keeps the PMOS
as wide as the row allows and the cell at its smallest.

## Cells as drawn

Threshold: Vin where Vout = Vin (inverters), Vin where the output crosses
VDD/2 (buffers). Stage ratio: gate width of the output stage over that of
the first stage.

| cell | sites | devices (W um / fingers) | stage ratio | threshold (V) | % of VDD |
|---|---|---|---|---|---|
{chr(10).join(rows)}

## FO4 delay

Each cell drives four copies of itself, each of which drives four more; its
input comes through two FO4-loaded copies of itself (input 10-90 % rise time in
the last column). Delays 50 % to 50 %, output slews 10-90 %, in ps.

| cell | tplh | tphl | tpd | output rise | output fall | input rise |
|---|---|---|---|---|---|---|
{chr(10).join(delay_rows)}

## Context: what a VDD/2 threshold would cost (not drawn)

Each inverter with its NMOS as drawn and the PMOS that puts the threshold
nearest VDD/2 = {VDD / 2:.3f} V: the fewest row-wide P fingers per N finger that
reach it, then the P finger width searched in 0.05 um steps and on the 5 nm
grid. Sites of the variant: its devices' footprint alone (no wiring), so a
lower bound. FO4 of the variant loading copies of itself.

| cell | sites drawn | Wn (um) | Wp for VDD/2 (um) | Wp/Wn | threshold there (V) | sites (footprint) | FO4 tplh | FO4 tphl | FO4 tpd |
|---|---|---|---|---|---|---|---|---|---|
{half_rows}

INV_1 sweep of that variant (Wn = {s1['wn']:.2f} um, {s1['per_n']} P fingers, Wp total):

| Wp (um) | threshold (V) |
|---|---|
{sweep}
"""
    tools.write_atomic(path, text)
    say(f"sizing: wrote {path}")
    return path
