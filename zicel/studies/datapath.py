"""Datapath cells by simulation: FO4 delays of the two-input gates, delay and
area per ns of the delay cells, and the latch's delays and write margin.

    zicel study datapath          # -> reports/datapath.md

Every bench runs the cell's Magic R+C netlist (zicel.verify.extract.rc_path; extracted
first if missing or older than the table) and, for comparison, its table
netlist (zicel.netlist.spice), in ngspice with the kit's HV models at
  tt = mos_tt 3.3 V 27 C,  ss = mos_ss 3.0 V 125 C,  ff = mos_ff 3.6 V -40 C.
Bench (as zicel.sizing's FO4): each input comes from a PULSE through two
INV_1, each of them loaded by three more INV_1 (an FO4 edge); the output
drives four INV_1, each of which drives four more (FO4 of INV_1). INV_1 is
the table netlist. Delays 50 % -> 50 % from the cell's own input pin, in ps.
A two-input gate's other input sits at its non-controlling value. Decks and
logs in sim/datapath/ under $ZICEL_BUILD (default build/). Options
reltol=1e-4 rshunt=1e12 (see OPTIONS).
"""
from __future__ import annotations

from pathlib import Path

from .. import cells, corners, netlist, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from ..layout import geometry
from ..netlist import x_form
from ..template import TEMPLATE as T
from ..verify import extract

GATES = {"NAND2": 1, "AND2": 1, "NOR2": 0, "OR2": 0}   # cell -> non-controlling value
DELAYS = ["DLY2", "DLY4"]
LATCH = "LATCH"
REF = ["INV_1", "BUF_2"]
CORNERS = ["tt", "ss", "ff"]
# write check of the latch (ratioed keeper): every model section at both
# temperature ends, at the low supply
WRITE_CORNERS = [Corner(f"{s}{t:+d}", f"mos_{s}", 3.0, float(t))
                 for s in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 125)]
PERIOD = 40e-9          # s, one input period of the gate / delay benches
EN_PULSE = 2e-9         # s, EN high time in the latch write check
# rshunt 1 TOhm from every node: without it the operating point of DLY4's R+C
# netlist at ff -40 C does not converge (gmin and source stepping fail)
OPTIONS = "reltol=1e-4 rshunt=1e12"


def _sites(cell: Cell) -> int:
    return round(geometry.draw(cell).width / T.site_width)


def _area(cell: Cell) -> float:
    return geometry.draw(cell).width * T.height


def dut_text(cell: Cell, view: str) -> str:
    """The cell's subcircuit: 'rc' (Magic R+C) or 'sch' (table)."""
    if view == "sch":
        return netlist.spice(cell)
    return x_form(extract.rc_path(cell.name).read_text())


def _driver(src: str, pin: str) -> list[str]:
    """PULSE node SRC -> two FO4-loaded INV_1 -> PIN."""
    mid = f"m_{pin}"
    lines = [f"XD1_{pin} {src} {mid} VDD VSS INV_1", f"XD2_{pin} {mid} {pin} VDD VSS INV_1"]
    lines += [f"XD1L{k}_{pin} {mid} {mid}x{k} VDD VSS INV_1" for k in range(3)]
    lines += [f"XD2L{k}_{pin} {pin} {pin}x{k} VDD VSS INV_1" for k in range(3)]
    return lines


def _load(out: str) -> list[str]:
    lines = [f"XL{k}_{out} {out} z_{out} VDD VSS INV_1" for k in range(4)]
    return lines + [f"XZ{k}_{out} z_{out} z{k}_{out} VDD VSS INV_1" for k in range(16)]


def _run(name: str, c: spice.Corner, body: list[str]) -> dict[str, float]:
    deck = f"* zicel datapath study: {name}\n{spice.header(c, OPTIONS)}" + "\n".join(body)
    return spice.run(deck, name, spice.workdir("datapath"), timeout=900)


def arc_delays(cell: Cell, pin: str, corner: str, view: str) -> dict[str, float]:
    """Delay pin -> output, output rising and falling (ps), other inputs at GATES's value."""
    c = corners.corner(corner)
    out = cell.outputs[0]
    inv = cells.get("INV_1")
    body = [netlist.spice(inv), dut_text(cell, view),
            f"VIN src 0 PULSE(0 {c.vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})"]
    body += _driver("src", pin)
    conn = []
    for p in netlist.ports(cell):
        if p in cell.inputs and p != pin:
            conn.append("VDD" if GATES.get(cell.name, 1) else "VSS")
        else:
            conn.append(p)
    body.append(f"XDUT {' '.join(conn)} {cell.name}")
    body += _load(out)
    h = c.vdd / 2
    inverting = cell.name in ("NAND2", "NOR2") or cell.name.startswith("INV")
    o_r, o_f = ("fall", "rise") if inverting else ("rise", "fall")
    # the two drivers keep the phase: PIN rises with src; second period, settled
    body += [f".tran 2p {2 * PERIOD + 2e-9:.4e}",
             f".meas tran t_inr trig v({pin}) val={h} rise=2 targ v({out}) val={h} {o_r}=2",
             f".meas tran t_inf trig v({pin}) val={h} fall=2 targ v({out}) val={h} {o_f}=2",
             f".meas tran tr_o trig v({out}) val={0.1 * c.vdd} rise=2 targ v({out}) val={0.9 * c.vdd} rise=2",
             f".meas tran tf_o trig v({out}) val={0.9 * c.vdd} fall=2 targ v({out}) val={0.1 * c.vdd} fall=2"]
    name = f"{cell.name}_{pin}_{corner}_{view}"
    r = _run(name, c, body)
    try:
        ps = {k: r[k] * 1e12 for k in ("t_inr", "t_inf", "tr_o", "tf_o")}
    except KeyError as e:
        raise ZicelError(f"{name}: measurement {e} missing; see sim/datapath/{name}.log in the build folder") from None
    rise, fall = (ps["t_inf"], ps["t_inr"]) if inverting else (ps["t_inr"], ps["t_inf"])
    return {"rise": rise, "fall": fall, "trise": ps["tr_o"], "tfall": ps["tf_o"]}


# --- the latch -----------------------------------------------------------------------
# (time ns, D, EN): write 0, hold while D rises, EN opens (Q rises: EN->Q),
# EN closes, D falls (hold 1), EN opens (Q falls: EN->Q), D rises (D->Q),
# D falls (D->Q), EN closes
LATCH_SEQ = [(0, 0, 1), (10, 0, 0), (20, 1, 0), (30, 1, 1), (40, 1, 0), (50, 0, 0),
             (60, 0, 1), (70, 1, 1), (80, 0, 1), (90, 0, 0)]
LATCH_END = 100e-9


def _pwl(values: list[tuple[float, int]], vdd: float) -> str:
    pts = [f"0 {values[0][1] * vdd:g}"]
    for (t, v), (_, v0) in zip(values[1:], values):
        if v != v0:
            pts += [f"{t:.4e} {v0 * vdd:g}", f"{t + 100e-12:.4e} {v * vdd:g}"]
    return "PWL(" + " ".join(pts) + ")"


def latch_delays(corner: spice.Corner, view: str, tag: str = "") -> dict:
    """Q at the end of every step (must follow the latch), and the four arcs (ps)."""
    cell = cells.get(LATCH)
    inv = cells.get("INV_1")
    body = [netlist.spice(inv), dut_text(cell, view)]
    for k, pin in ((1, "D"), (2, "EN")):
        body.append(f"V{pin} src_{pin} 0 {_pwl([(step[0] * 1e-9, step[k]) for step in LATCH_SEQ], corner.vdd)}")
        body += _driver(f"src_{pin}", pin)
    body.append(f"XDUT {' '.join(netlist.ports(cell))} {LATCH}")
    body += _load("Q")
    h = corner.vdd / 2
    body.append(f".tran 5p {LATCH_END:.4e}")
    for k, (t, _, _) in enumerate(LATCH_SEQ):
        end = (LATCH_SEQ[k + 1][0] * 1e-9 if k + 1 < len(LATCH_SEQ) else LATCH_END) - 0.5e-9
        body.append(f".meas tran q{k} find v(Q) at={end:.4e}")
    arcs = {"en_q_rise": ("EN", "rise", 30, "rise"), "en_q_fall": ("EN", "rise", 60, "fall"),
            "d_q_rise": ("D", "rise", 70, "rise"), "d_q_fall": ("D", "fall", 80, "fall")}
    for name, (pin, e_in, t, e_out) in arcs.items():
        body.append(f".meas tran {name} trig v({pin}) val={h} td={t * 1e-9 - 1e-9:.4e} {e_in}=1"
                    f" targ v(Q) val={h} td={t * 1e-9 - 1e-9:.4e} {e_out}=1")
    r = _run(f"{LATCH}_{corner.name}_{view}{tag}", corner, body)
    expect = [0, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    qs = [r.get(f"q{k}") for k in range(len(LATCH_SEQ))]
    ok = all(q is not None and (q > 0.9 * corner.vdd if e else q < 0.1 * corner.vdd) for q, e in zip(qs, expect))
    return {"ok": ok, "q": qs, **{k: (r[k] * 1e12 if k in r else None) for k in arcs}}


def latch_write(corner: spice.Corner, view: str = "rc") -> dict:
    """Write 1 then 0 with an EN pulse of EN_PULSE, and hold each for 20 ns with D
    flipped: Q must reach and keep its rail (within 10 %)."""
    cell = cells.get(LATCH)
    inv = cells.get("INV_1")
    w = EN_PULSE * 1e9
    seq_en = [(0, 0), (5, 1), (5 + w, 0), (30, 1), (30 + w, 0)]
    seq_d = [(0, 1), (17, 0), (25, 0), (42, 1)]
    body = [netlist.spice(inv), dut_text(cell, view),
            f"VD src_D 0 {_pwl([(t * 1e-9, v) for t, v in seq_d], corner.vdd)}",
            f"VEN src_EN 0 {_pwl([(t * 1e-9, v) for t, v in seq_en], corner.vdd)}"]
    body += _driver("src_D", "D") + _driver("src_EN", "EN")
    body.append(f"XDUT {' '.join(netlist.ports(cell))} {LATCH}")
    body += _load("Q")
    body += [".tran 5p 55n", ".meas tran q1 find v(Q) at=16n", ".meas tran q1h find v(Q) at=29n",
             ".meas tran q0 find v(Q) at=41n", ".meas tran q0h find v(Q) at=54n"]
    r = _run(f"{LATCH}_write_{corner.name}_{view}", corner, body)
    v = corner.vdd
    ok = (r.get("q1", 0) > 0.9 * v and r.get("q1h", 0) > 0.9 * v
          and r.get("q0", v) < 0.1 * v and r.get("q0h", v) < 0.1 * v)
    return {"ok": ok, **{k: r.get(k) for k in ("q1", "q1h", "q0", "q0h")}}


# --- the report ------------------------------------------------------------------------
def measure(say=print) -> dict:
    names = list(GATES) + DELAYS + [LATCH] + REF
    extract.ensure_extracted([cells.get(n) for n in names], say=say)
    jobs = []
    for n in list(GATES) + DELAYS + REF:
        cell = cells.get(n)
        for pin in cell.inputs:
            for c in CORNERS:
                for view in ("rc", "sch"):
                    if view == "rc" or c == "tt" or n in DELAYS:   # gates: table netlist at tt only
                        jobs.append(("arc", n, pin, c, view))
    for c in CORNERS:
        for view in ("rc", "sch"):
            jobs.append(("latch", c, view))
    for wc in WRITE_CORNERS:
        jobs.append(("write", wc))

    def one(job):
        if job[0] == "arc":
            _, n, pin, c, view = job
            return arc_delays(cells.get(n), pin, c, view)
        if job[0] == "latch":
            return latch_delays(corners.corner(job[1]), job[2])
        return latch_write(job[1])

    res = tools.parallel(one, jobs, progress=lambda j, r: say(f"  {' '.join(str(x) if not isinstance(x, spice.Corner) else x.name for x in j)}: "
                                                            + ", ".join(f"{k} {v:.0f}" if isinstance(v, float) else f"{k} {v}"
                                                                        for k, v in r.items() if k != 'q')))
    return dict(zip([tuple(x.name if isinstance(x, spice.Corner) else x for x in j) for j in jobs], res))


def _worst(m: dict, n: str, c: str, view: str) -> dict:
    """Worst input of cell N: max rise, max fall over its inputs."""
    cell = cells.get(n)
    arcs = [m[("arc", n, p, c, view)] for p in cell.inputs]
    return {k: max(a[k] for a in arcs) for k in ("rise", "fall", "trise", "tfall")}


def write_report(path: Path | None = None, say=print) -> Path:
    path = path or tools.REPORTS / "datapath.md"
    m = measure(say)
    gate_rows = []
    for n in list(GATES) + REF:
        cell = cells.get(n)
        for p in cell.inputs:
            cols = []
            for c in CORNERS:
                a = m[("arc", n, p, c, "rc")]
                cols.append(f"{a['rise']:.0f} / {a['fall']:.0f}")
            s = m[("arc", n, p, "tt", "sch")]
            t = m[("arc", n, p, "tt", "rc")]
            gate_rows.append(f"| {n} | {_sites(cell)} | {p} | {' | '.join(cols)} | {s['rise']:.0f} / {s['fall']:.0f} "
                             f"| {t['trise']:.0f} / {t['tfall']:.0f} |")
    dly_rows, per_ns = [], []
    for n in DELAYS:
        cell = cells.get(n)
        cols, cols_s = [], []
        for c in CORNERS:
            a, s = m[("arc", n, "A", c, "rc")], m[("arc", n, "A", c, "sch")]
            cols.append(f"{a['rise']:.0f} / {a['fall']:.0f}")
            cols_s.append(f"{s['rise']:.0f} / {s['fall']:.0f}")
        dly_rows.append(f"| {n} | {_sites(cell)} | {_area(cell):.2f} | {' | '.join(cols)} | {' | '.join(cols_s)} |")
        cols = []
        for c in CORNERS:
            a = m[("arc", n, "A", c, "rc")]
            worst = max(a["rise"], a["fall"]) / 1e3
            cols.append(f"{_area(cell) / worst:.1f} ({_sites(cell) / worst:.1f})")
        a = m[("arc", n, "A", "tt", "rc")]
        ratio = [max(m[("arc", n, "A", c, "rc")]["rise"], m[("arc", n, "A", c, "rc")]["fall"])
                 / max(a["rise"], a["fall"]) for c in ("ss", "ff")]
        per_ns.append(f"| {n} | {' | '.join(cols)} | {ratio[0]:.2f} / {ratio[1]:.2f} |")
    inv_ratio = []
    for n in REF[:1]:
        a = m[("arc", n, "A", "tt", "rc")]
        inv_ratio = [max(m[("arc", n, "A", c, "rc")]["rise"], m[("arc", n, "A", c, "rc")]["fall"])
                     / max(a["rise"], a["fall"]) for c in ("ss", "ff")]
    latch_rows = []
    for c in CORNERS:
        for view in ("rc", "sch"):
            r = m[("latch", c, view)]
            latch_rows.append(f"| {c} | {view} | {'yes' if r['ok'] else 'NO'} | {r['d_q_rise']:.0f} / {r['d_q_fall']:.0f} "
                              f"| {r['en_q_rise']:.0f} / {r['en_q_fall']:.0f} |")
    wr = [(wc, m[("write", wc.name)]) for wc in WRITE_CORNERS]
    write_fail = [wc.name for wc, r in wr if not r["ok"]]
    worst_q1 = min(r["q1h"] or 0 for _, r in wr)
    worst_q0 = max(r["q0h"] if r["q0h"] is not None else 9 for _, r in wr)
    lat = cells.get(LATCH)
    text = f"""# Datapath cells: gates, delay cells, latch

Regenerate with `zicel study datapath` (module `zicel/studies/datapath.py`;
decks and logs in `sim/datapath/` under `$ZICEL_BUILD`, default `build/`).
ngspice, kit HV models; corners tt = mos_tt 3.3 V 27 C, ss = mos_ss 3.0 V
125 C, ff = mos_ff 3.6 V -40 C. R+C: the cell's Magic R+C netlist (`zicel pex`);
sch: its table netlist. Bench: input from a pulse through two INV_1 (each
loaded by three more INV_1), output into four INV_1 that each drive four
more (FO4 of INV_1); delays 50 % -> 50 % from the cell's input pin, ps,
output rising / falling. A gate's other input sits at its non-controlling
value. INV_1 and BUF_2 on the same bench for scale.

## Gates (FO4 of INV_1)

| cell | sites | input | tt R+C | ss R+C | ff R+C | tt sch | tt R+C slew 10-90 % |
|---|---|---|---|---|---|---|---|
{chr(10).join(gate_rows)}

## Delay cells

Stacked-inverter chain at L = 0.45 um (no long gates): each delay stage is six
PMOS (0.60 um) and six NMOS (0.30 um) in series with one gate net; stages
separated by an empty column; an INV_1 finger drives X. DLY2 = one stage +
output inverter, DLY4 = three stages + output inverter. A -> X, ps, X rising / falling.

| cell | sites | area um2 | tt R+C | ss R+C | ff R+C | tt sch | ss sch | ff sch |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(dly_rows)}

Area per ns of the slower edge, um2/ns (sites/ns in brackets), R+C; last
column: slower edge at ss and ff over tt (INV_1 on the same bench:
{inv_ratio[0]:.2f} / {inv_ratio[1]:.2f}).

| cell | tt | ss | ff | ss/tt / ff/tt |
|---|---|---|---|---|
{chr(10).join(per_ns)}

## Latch ({LATCH}, {_sites(lat)} sites)

Sequence (D, EN through two INV_1 each, Q into FO4 of INV_1): write 0, hold
while D rises, EN opens (EN -> Q rise), closes, D falls (hold), EN opens
(EN -> Q fall), D rises and falls with EN open (D -> Q), EN closes. 'follows':
Q within 10 % of the expected rail at the end of every 10 ns step.

| corner | netlist | follows | D -> Q rise / fall | EN -> Q rise / fall |
|---|---|---|---|---|
{chr(10).join(latch_rows)}

Write check of the ratioed keeper (R+C, 3.0 V, every model section tt ss ff sf fs
at -40 C and 125 C): EN pulses of {EN_PULSE * 1e9:.0f} ns write 1 then 0, each
held 12 ns with D flipped. {len(wr) - len(write_fail)}/{len(wr)} corners pass{'' if not write_fail else ' (fail: ' + ', '.join(write_fail) + ')'};
worst held levels: Q = 1 at {worst_q1:.3f} V, Q = 0 at {worst_q0 * 1e3:.2f} mV.
Static hold under leakage stress: `zicel hold {LATCH} --corner ss --extracted`.
"""
    tools.write_atomic(path, text)
    say(f"datapath: wrote {path}")
    return path
