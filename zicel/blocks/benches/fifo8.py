"""fifo8's bench: the matched delay of every stage against its latches (OpenSTA and the
LATCH setup time by ngspice, at tt / ss / ff) and words in and out in order at transistor level.

Matched delay (sta()): per stage k, the request's rising delay DLY2 A->X (two in the input
stage) + AND2 B->X
(report_dcalc: the Liberty tables at the routed loads) must be at least the stage's
slowest LATCH D->Q (rise or fall) plus the LATCH setup time at that corner: the word is
through the open latch before the enable falls. (The stage C-element A->Q and the enable
inverter after the request add to the request's delay; they are the margin, not counted.)
Setup (latch_setup()): the LATCH's Liberty has no setup constraint (its arcs are
combinational), so it is measured here: the LATCH's Magic R+C netlist, D and EN each
driven through two INV_1 (R+C), Q into four INV_1; D changes, EN falls SETUP later (both
at the latch's pins, 50 %); the smallest SETUP at which Q ends at D's new value, found by
bisection to SETUP_PREC, D rising and D falling; the larger is the setup time.

Transistor level (spice()): the routed netlist with the cells' schematic SPICE at tt; an
open-loop sender puts WORDS on din0..3 every T_TOK (req_in rising T_DATA after the word,
falling half a period later) and a receiver that acknowledges every request
(ack_in = req_out through 2 kohm into 20 fF). Pass: every handshake on the left channel in
order within its period (the sender's assumption held), every word out on dout at
req_out's rise, in order, equal to the word sent.
"""
from __future__ import annotations

import json
from pathlib import Path

from ... import cells as cells_mod
from ... import corners, kit, spice, tools
from ...errors import ZicelError
from ...verify import extract
from ..report import fmt
from ..sim import run_deck, spice_dut
from ..sta import opensta
from . import register

STAGES, BITS = 8, 4
WORDS = (0x5, 0xA, 0x6, 0x9)              # each bit rises and falls at least once
# ns: first word, sender period, word before request (tt, one DLY2 in the input stage: ack_out rose
# 1.3 ns after req_in and fell 0.9 ns after it fell; the second DLY2 adds about 0.7 ns; a late
# acknowledge fails the order check, never passes unseen)
T_FIRST, T_TOK, T_DATA = 2.0, 5.5, 0.5
T_TAIL = 12.0                             # ns after the last word: 10 ns through the eight stages at tt
EDGE = 0.1                                # ns, sender edges
SETUP_PREC = 1e-12                        # s, bisection of the latch setup time
SETUP_WINDOW = (-1.0e-9, 2.0e-9)          # s, EN fall after D change: captured at the high end, not at the low


# --- the latch setup time -------------------------------------------------------------
def _setup_deck(corner: str, d_rise: bool, offset: float) -> str:
    c = corners.corner(corner)
    vdd = c.vdd
    t_d = 3e-9
    d0, d1 = (0, vdd) if d_rise else (vdd, 0)
    lines = [f"* LATCH setup, D {'rising' if d_rise else 'falling'}, EN falls {offset:.4e} s after D (sources)",
             spice.header(c, "reltol=1e-4"), extract.rc_path("INV_1").read_text(), extract.rc_path("LATCH").read_text(),
             f"Vd sd 0 PWL(0 {d1} 1n {d1} 1.1n {d0} {t_d:.6e} {d0} {t_d + 1e-10:.6e} {d1})",
             f"Ve se 0 PWL(0 {vdd} {t_d + offset:.6e} {vdd} {t_d + offset + 1e-10:.6e} 0)"]
    for s in ("d", "e"):       # two INV_1: the source's polarity at the pin
        lines += [f"X{s}1 s{s} m{s} VDD VSS INV_1", f"X{s}2 m{s} {s} VDD VSS INV_1"]
    lines += ["Xl d e q VDD VSS LATCH", "Xload q ld VDD VSS INV_1 m=4", f".tran 5p {t_d + 6e-9:.6e}",
              f".meas tran td when v(d)={vdd / 2} {'rise' if d_rise else 'fall'}=last",
              f".meas tran te when v(e)={vdd / 2} fall=last", f".meas tran qend find v(q) at={t_d + 6e-9 - 1e-11:.6e}"]
    return "\n".join(lines) + "\n"


def latch_setup(corner: str) -> dict:
    """{'rise': ns, 'fall': ns, 'setup': the larger}: module docstring. D rising and falling
    in parallel; cached in build/block/latch_setup_CORNER.json by the content of the decks."""
    extract.ensure_extracted([cells_mod.get("INV_1"), cells_mod.get("LATCH")], lambda *_: None)
    vdd = corners.corner(corner).vdd
    key = tools.digest(_setup_deck(corner, True, 0.0), _setup_deck(corner, False, 0.0), SETUP_PREC, SETUP_WINDOW,
                       kit.models_key())
    cache = tools.build("block", f"latch_setup_{corner}.json")
    if cache.exists() and json.loads(cache.read_text()).get("key") == key:
        return json.loads(cache.read_text())["result"]
    folder = spice.workdir("block", "fifo8", f"setup_{corner}")

    def edge(d_rise):
        def probe(off):
            m = spice.run(_setup_deck(corner, d_rise, off), f"setup_{int(d_rise)}", folder, timeout=300)
            if None in (m.get("td"), m.get("te"), m.get("qend")):
                raise ZicelError(f"LATCH setup bench at {corner}: a measurement missing; see {folder}")
            return abs(m["qend"] - (vdd if d_rise else 0)) < 0.1 * vdd, m["te"] - m["td"]
        lo, hi = SETUP_WINDOW
        if probe(lo)[0] or not probe(hi)[0]:
            raise ZicelError(f"LATCH setup bench at {corner}: EN {lo:g} s after D must lose the new value and "
                             f"{hi:g} s after keep it; see {folder}")
        while hi - lo > SETUP_PREC:
            mid = 0.5 * (lo + hi)
            lo, hi = (lo, mid) if probe(mid)[0] else (mid, hi)
        return probe(hi)[1] * 1e9
    rise, fall = tools.parallel(edge, [True, False])
    out = {"rise": rise, "fall": fall, "setup": max(rise, fall)}
    tools.write_atomic(cache, json.dumps({"key": key, "result": out}))
    return out


# --- matched delay --------------------------------------------------------------------
def delay_cells(k: int) -> list[str]:
    """The DLY2 instances in stage K's request (fifo8.v: two in the input stage)."""
    return [f"dly{k}", f"dly{k}b"] if k == 1 else [f"dly{k}"]


def arcs() -> list[tuple[str, str, str]]:
    out = []
    for k in range(1, STAGES + 1):
        out += [(d, "A", "X") for d in delay_cells(k)] + [(f"and{k}", "B", "X")]
        out += [(f"l{k}_{i}", "D", "Q") for i in range(BITS)]
    return out


def matched(delays: dict, setup: float) -> dict:
    """Stage k -> {matched, dq, need, margin} (ns) from report_dcalc DELAYS and the SETUP time."""
    out = {}
    for k in range(1, STAGES + 1):
        try:
            m = sum(delays[(d, "A")][("^", "^")] for d in delay_cells(k)) + delays[(f"and{k}", "B")][("^", "^")]
            dq = max(v for i in range(BITS) for e, v in delays[(f"l{k}_{i}", "D")].items() if e in (("^", "^"), ("v", "v")))
        except (KeyError, ValueError) as e:
            raise ZicelError(f"fifo8 stage {k}: no arc delay for {e}") from None
        out[k] = {"matched": m, "dq": dq, "need": dq + setup, "margin": m - dq - setup}
    return out


# --- transistor level ------------------------------------------------------------------
def spice_deck(run: Path, name: str, masters: list[str]) -> str:
    c = corners.corner("tt")
    vdd, half = c.vdd, c.vdd / 2
    lines = spice_dut(run, name, masters, "tt", f"{name}: routed netlist + cells' schematic SPICE; words in and out at tt")
    def pwl(points):
        return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"
    for i in range(BITS):
        pts, v = [(0, 0)], 0
        for k, w in enumerate(WORDS):
            b = (w >> i) & 1
            t = T_FIRST + k * T_TOK
            if b != v:
                pts += [(t, v * vdd), (t + EDGE, b * vdd)]
                v = b
        lines.append(f"Vd{i} din{i} 0 {pwl(pts)}")
    req = [(0, 0)]
    for k in range(len(WORDS)):
        t = T_FIRST + k * T_TOK + T_DATA
        req += [(t, 0), (t + EDGE, vdd), (t + T_TOK / 2, vdd), (t + T_TOK / 2 + EDGE, 0)]
    t_end = T_FIRST + len(WORDS) * T_TOK + T_TAIL
    lines += [f"Vreq req_in 0 {pwl(req)}", f"Vrst rstn 0 PWL(0 0 1n 0 1.2n {vdd})",
              f"Back ack_env 0 V = {vdd} / (1 + exp(-(V(req_out) - {half}) / 0.05))",
              "Rack ack_env ack_in 2k", "Cack ack_in 0 20f", "Cao ack_out 0 10f", "Cro req_out 0 10f"]
    lines += [f"Co{i} dout{i} 0 10f" for i in range(BITS)] + [f".tran 10p {t_end}n"]
    for k in range(1, len(WORDS) + 1):
        for sig in ("req_in", "ack_out", "req_out", "ack_in"):
            for e in ("rise", "fall"):
                lines.append(f".meas tran {sig}_{e[0]}{k} when v({sig})={half} {e}={k}")
        lines += [f".meas tran w{k}_{i} find v(dout{i}) when v(req_out)={half} rise={k}" for i in range(BITS)]
    return "\n".join(lines)


def run_spice(run: Path, name: str, masters: list[str]) -> dict:
    m, ran = run_deck(spice_deck(run, name, masters), name)
    vdd = corners.corner("tt").vdd
    why, words = [], []
    for k in range(1, len(WORDS) + 1):
        g = lambda s: m.get(s.lower())    # noqa: E731
        left = [g(f"req_in_r{k}"), g(f"ack_out_r{k}"), g(f"req_in_f{k}"), g(f"ack_out_f{k}")]
        nxt = g(f"req_in_r{k + 1}")
        if None in left or sorted(left) != left or (nxt is not None and left[-1] >= nxt):
            why.append(f"word {k}: left handshake req_in+ ack_out+ req_in- ack_out- not in order within its period")
        right = [g(f"req_out_r{k}"), g(f"ack_in_r{k}"), g(f"req_out_f{k}"), g(f"ack_in_f{k}")]
        if None in right or sorted(right) != right:
            why.append(f"word {k}: right handshake req_out+ ack_in+ req_out- ack_in- not in order")
        bits = [g(f"w{k}_{i}") for i in range(BITS)]
        got = None if None in bits or any(0.1 * vdd < b < 0.9 * vdd for b in bits) else \
            sum(1 << i for i, b in enumerate(bits) if b > vdd / 2)
        words.append({"sent": WORDS[k - 1], "received": got, "bits_V": bits,
                      "req_out": g(f"req_out_r{k}"), "req_in": g(f"req_in_r{k}")})
        if got != WORDS[k - 1]:
            why.append(f"word {k}: sent {WORDS[k - 1]:04b}, dout at req_out+ {bits}")
    lat = m.get("req_out_r1", 0) - m.get("req_in_r1", 0) if "req_out_r1" in m and "req_in_r1" in m else None
    return {"pass": not why, "why": "; ".join(why) + (f" (see {ran['log']})" if why else ""),
            "words": words, "latency_ns": lat * 1e9 if lat else None, **ran}


@register("fifo8")
class Fifo8:
    about = ("An eight-stage bundled-data FIFO of 4-bit words: a four-phase Muller pipeline of C-elements with "
             "reset, four LATCHes per stage enabled by NOT c_k, each stage's request delayed by DLY2 (two in the "
             "input stage) and AND2 (rising after the matched delay, falling at once).")
    sta_corners = ("tt", "ss", "ff")    # the matched delay holds at every corner of the Liberty

    def sta(self, run: Path, name: str, src: Path, text: str, corner: str) -> dict:
        o = opensta(run, name, src / f"{name}.sdc", corner, arcs(), [("req_in", "req_out"), ("din0", "dout0")])
        d = {"corner": corner, "warnings": o["warnings"], "errors": [], "paths": o["paths"]}
        try:
            d["setup"] = latch_setup(corner)
            d["stages"] = matched(o["delays"], d["setup"]["setup"])
        except ZicelError as e:
            d["errors"].append(str(e))
            d["summary"] = "no matched-delay figures"
            return d
        worst = min(d["stages"], key=lambda k: d["stages"][k]["margin"])
        d["worst_stage"], d["worst_margin"] = worst, d["stages"][worst]["margin"]
        d["errors"] += [f"stage {k}: matched delay {v['matched']:.3f} ns < LATCH D->Q {v['dq']:.3f} + setup "
                        f"{d['setup']['setup']:.3f} ns" for k, v in d["stages"].items() if v["margin"] < 0]
        d["latency_req"] = o["paths"]["req_in->req_out"]["arrival"]
        d["summary"] = f"matched-delay margin >= {d['worst_margin']:.3f} ns (stage {worst})"
        return d

    def spice(self, run: Path, name: str, masters: list[str]) -> dict:
        sp = run_spice(run, name, masters)
        sp["summary"] = f"tt, {len(sp['words'])} words, latency {fmt(sp['latency_ns'])} ns ({sp['seconds']} s)"
        return sp

    def report(self, r: dict) -> list[str]:
        sta, s = r.get("sta", {}), r["spice"]
        L = ["## Matched delay", "",
             "Per stage: the request's rising delay DLY2 A->X (two in the input stage) + AND2 B->X (OpenSTA report_dcalc, the Liberty at the "
             "routed loads from the SPEF) against the stage's slowest LATCH D->Q plus the LATCH setup time (ngspice on "
             "the LATCH's R+C netlist, D and EN through two INV_1, smallest D-to-EN-fall interval that still captures, "
             f"bisection to {SETUP_PREC * 1e12:g} ps, D rising and falling). The C-element and the enable inverter after "
             "the request are further margin, not counted. Worst stage per corner:", "",
             "| corner | LATCH setup rise / fall (ns) | worst stage | DLY2 + AND2 (ns) | LATCH D->Q (ns) | D->Q + setup (ns) |"
             " margin (ns) | req_in -> req_out (ns) | din0 -> dout0 (ns) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
        for c, d in sta.items():
            if "stages" not in d:
                L.append(f"| {c} | - | - | - | - | - | - | - | - | FAIL: {'; '.join(d['errors'])} |")
                continue
            v = d["stages"][d["worst_stage"]]
            L.append(f"| {c} | {d['setup']['rise']:.3f} / {d['setup']['fall']:.3f} | {d['worst_stage']} | {v['matched']:.3f} | "
                     f"{v['dq']:.3f} | {v['need']:.3f} | {v['margin']:.3f} | {fmt(d['paths']['req_in->req_out']['arrival'])} | "
                     f"{fmt(d['paths']['din0->dout0']['arrival'])} | {'pass' if not d['errors'] else 'FAIL'} |")
        L += ["", "Margins of every stage (ns): " + "; ".join(
            f"{c} " + ", ".join(f"{k}: {v['margin']:.3f}" for k, v in d["stages"].items()) for c, d in sta.items()
            if "stages" in d) + ".", "",
            "## Words at transistor level", "",
            f"ngspice, tt, the routed netlist with the cells' schematic SPICE (no wire parasitics). Sender: a word on "
            f"din0..3 every {T_TOK:g} ns from {T_FIRST:g} ns, req_in rising {T_DATA:g} ns after it and falling half a "
            "period later (open loop: each handshake checked to complete within its period); receiver: ack_in = "
            "req_out through 2 kohm into 20 fF. dout sampled at each rise of req_out. Latency of the first word, "
            f"req_in+ to req_out+ (empty FIFO): {fmt(s.get('latency_ns'))} ns.", "",
            "| word | sent | received | dout at req_out+ (V) | req_in+ (ns) | req_out+ (ns) |", "|---|---|---|---|---|---|"]
        for k, w in enumerate(s.get("words", []), 1):
            got = "-" if w["received"] is None else f"{w['received']:04b}"
            L.append(f"| {k} | {w['sent']:04b} | {got} | {', '.join(fmt(b, '{:.2f}') for b in w['bits_V'])} | "
                     f"{fmt(w['req_in'] and w['req_in'] * 1e9)} | {fmt(w['req_out'] and w['req_out'] * 1e9)} |")
        return L
