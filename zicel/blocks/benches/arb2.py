"""arb2's bench: the arbitration and acknowledge paths by OpenSTA, and at transistor level
both clients requesting together, again and again, every grant exclusive.

STA (sta()): OpenSTA's arc delays (report_dcalc: the Liberty at the routed loads from the
SPEF) summed along three chains per client i (o the other): the request r_i+ -> ro+
(hx_i A->Q, MUTEX R_i->G_i, ag_i A->X, orq, u_ro), the acknowledge ai+ -> a_i+ (ck_i B->Q,
ha_i A->Q, u_a_i) and the handover, client i's release k_i- -> ro+ for the waiting client
o (hx_i B->Q falling, MUTEX R_i- -> G_o+, ag_o, orq, u_ro). Sums of arcs, not path
reports: OpenSTA breaks the loops through the MUTEX at arcs of its own choosing (as in
muller8: sta/CORNER/disabled.txt), so its path from r1 to ro can miss the MUTEX. A
contested decision adds the MUTEX's resolution time, which has no bound: tau and the MTBF
terms are in reports/mutex.md (zicel tau MUTEX); the chains are the uncontested delays.

Transistor level (spice()): the routed netlist with the cells' schematic SPICE at tt. Each
client is a behavioural four-phase client that requests at every pulse of a common `go`
(every T_GO) and holds its request until acknowledged: r_i = NOT a_i AND (go OR r_i),
through R_CLIENT into 20 fF (client 2's resistor 1 % larger: a perfectly symmetric
schematic bench would sit on the MUTEX's balance point for good; 1 % puts the requests
below a picosecond apart, measured); the resource acknowledges every request (ai = ro
through 2 kohm into 20 fF). Pass: at every pulse both clients request (within SIMUL of
each other), each is acknowledged once per pulse, the resource makes one handshake per
acknowledge, and over the whole run the two grants (MUTEX outputs) and the two
acknowledges are never both above 10 % of VDD.
"""
from __future__ import annotations

from pathlib import Path

from ... import corners, spice
from ..report import fmt
from ..sim import run_deck, spice_dut
from ..sta import opensta
from . import register



def chains() -> dict:
    """Name -> [(inst, from pin, to pin, edge in, edge out), ...] (module docstring)."""
    out = {}
    for i, o in ((1, 2), (2, 1)):
        to_ro = lambda c: [(f"ag{c}", "A", "X", "^", "^"), ("orq", "AB"[c - 1], "X", "^", "^"),  # noqa: E731
                           ("u_ro", "A", "X", "^", "^")]
        out[f"r{i}+ -> ro+"] = [(f"hx{i}", "A", "Q", "^", "^"), ("mx", f"R{i}", f"G{i}", "^", "^")] + to_ro(i)
        out[f"ai+ -> a{i}+"] = [(f"ck{i}", "B", "Q", "^", "^"), (f"ha{i}", "A", "Q", "^", "^"),
                                (f"u_a{i}", "A", "X", "^", "^")]
        out[f"k{i}- -> ro+ (handover to {o})"] = [(f"hx{i}", "B", "Q", "v", "v"),
                                                  ("mx", f"R{i}", f"G{o}", "v", "^")] + to_ro(o)
    return out
T_GO, PULSES, T_FIRST = 13.0, 3, 2.0     # ns: go pulse period (two services take ~11 ns at tt), pulses, first
R_CLIENT = (2000.0, 2020.0)             # ohm: the clients' request resistors (module docstring)
SIMUL = 5e-12                           # s: the two requests of a pulse count as simultaneous within this
EXCL = 0.10                             # both grants / both acknowledges above 10 % of VDD at once: not exclusive


def spice_deck(run: Path, name: str, masters: list[str]) -> str:
    vdd = corners.corner("tt").vdd
    half = vdd / 2
    s = lambda v: f"(1 / (1 + exp(-({v} - {half}) / 0.05)))"     # noqa: E731  smooth logic level
    lines = spice_dut(run, name, masters, "tt", f"{name}: routed netlist + cells' schematic SPICE; "
                      "clients requesting together at every go pulse, tt")
    lines.append(f"Vgo go 0 PULSE(0 {vdd} {T_FIRST}n 50p 50p 300p {T_GO}n)")
    for i, r in zip((1, 2), R_CLIENT):
        g, q = s("V(go)"), s(f"V(r{i})")
        lines += [f"Br{i} r{i}_env 0 V = {vdd} * (1 - {s(f'V(a{i})')}) * ({g} + {q} - {g} * {q})",
                  f"Rr{i} r{i}_env r{i} {r:g}", f"Cr{i} r{i} 0 20f", f"Ca{i} a{i} 0 10f"]
    lines += [f"Bai ai_env 0 V = {vdd} * {s('V(ro)')}", "Rai ai_env ai 2k", "Cai ai 0 20f", "Cro ro 0 10f",
              "Bbothg bothg 0 V = V(xdut.gr1) < V(xdut.gr2) ? V(xdut.gr1) : V(xdut.gr2)",
              "Bbotha botha 0 V = V(a1) < V(a2) ? V(a1) : V(a2)",
              f".tran 10p {T_FIRST + PULSES * T_GO}n",
              ".meas tran both_g max v(bothg)", ".meas tran both_a max v(botha)"]
    for k in range(1, PULSES + 1):
        lines += [f".meas tran r{i}_r{k} when v(r{i})={half} rise={k}" for i in (1, 2)]
        lines += [f".meas tran a{i}_r{k} when v(a{i})={half} rise={k}" for i in (1, 2)]
        lines += [f".meas tran a{i}_f{k} when v(a{i})={half} fall={k}" for i in (1, 2)]
    lines += [f".meas tran ro_r{k} when v(ro)={half} rise={k}" for k in range(1, 2 * PULSES + 1)]
    lines += [f".meas tran extra_a{i} when v(a{i})={half} rise={PULSES + 1}" for i in (1, 2)]
    lines.append(f".meas tran extra_ro when v(ro)={half} rise={2 * PULSES + 1}")
    return "\n".join(lines)


def run_spice(run: Path, name: str, masters: list[str]) -> dict:
    m, ran = run_deck(spice_deck(run, name, masters), name)
    vdd = corners.corner("tt").vdd
    why, pulses = [], []
    for k in range(1, PULSES + 1):
        r1, r2 = m.get(f"r1_r{k}"), m.get(f"r2_r{k}")
        a1, a2 = m.get(f"a1_r{k}"), m.get(f"a2_r{k}")
        skew = None if None in (r1, r2) else r2 - r1
        first = None if None in (a1, a2) else (1 if a1 < a2 else 2)
        pulses.append({"skew_ps": None if skew is None else skew * 1e12, "first": first,
                       "a1_ns": a1 and a1 * 1e9, "a2_ns": a2 and a2 * 1e9})
        if skew is None or abs(skew) > SIMUL:
            why.append(f"pulse {k}: requests not within {SIMUL * 1e12:g} ps of each other ({skew})")
        if first is None:
            why.append(f"pulse {k}: a client was not acknowledged")
    ro = [m.get(f"ro_r{k}") for k in range(1, 2 * PULSES + 1)]
    if None in ro or any(f"extra_{x}" in m for x in ("a1", "a2", "ro")):
        why.append(f"resource handshakes {sum(v is not None for v in ro)}+ for {2 * PULSES} acknowledges")
    for key, what in (("both_g", "grants"), ("both_a", "acknowledges")):
        if m.get(key) is None or m[key] > EXCL * vdd:
            why.append(f"exclusive: both {what} reached {m.get(key)} V (limit {EXCL * vdd:.2f} V)")
    return {"pass": not why, "why": "; ".join(why) + (f" (see {ran['log']})" if why else ""),
            "pulses": pulses, "both_g": m.get("both_g"), "both_a": m.get("both_a"), **ran}


@register("arb2")
class Arb2:
    about = ("A two-client arbiter for a shared resource around the MUTEX: four-phase handshakes on both client "
             "channels and the resource channel; each MUTEX request held until the resource has returned to zero, "
             "each client's acknowledge released only after its grant.")

    def sta(self, run: Path, name: str, src: Path, text: str, corner: str) -> dict:
        ch = chains()
        o = opensta(run, name, src / f"{name}.sdc", corner, [a[:3] for c in ch.values() for a in c])
        d = {"corner": corner, "warnings": o["warnings"], "errors": [], "chains": {}}
        for k, steps in ch.items():
            try:
                d["chains"][k] = sum(o["delays"][(i, p)][(ei, eo)] for i, p, _, ei, eo in steps)
            except KeyError as e:
                d["errors"].append(f"{k}: no arc delay for {e}; see {o['log']}")
        d["summary"] = ", ".join(f"{k} {v:.3f} ns" for k, v in d["chains"].items() if "handover" not in k)
        return d

    def spice(self, run: Path, name: str, masters: list[str]) -> dict:
        sp = run_spice(run, name, masters)
        sp["summary"] = (f"tt, {PULSES} pulses of simultaneous requests, both grants at once <= "
                         f"{fmt(sp['both_g'])} V ({sp['seconds']} s)")
        return sp

    def report(self, r: dict) -> list[str]:
        s, sta = r["spice"], r.get("sta", {})
        names = list(chains())
        L = ["## Delays (OpenSTA)", "",
             "Uncontested delays through the arbiter, OpenSTA's arc delays (report_dcalc: the Liberty at the routed "
             "loads from the SPEF) summed along each chain (zicel/blocks/benches/arb2.py: why not a path report). A "
             "contested decision adds the MUTEX's resolution time: tau and the MTBF terms in reports/mutex.md.", "",
             "| corner | " + " | ".join(f"{k} (ns)" for k in names) + " |", "|---|" + "---|" * len(names)]
        for c, d in sta.items():
            L.append(f"| {c} | " + " | ".join(fmt(d["chains"].get(k)) for k in names) + " |")
        L += ["", "## Simultaneous requests at transistor level", "",
              f"ngspice, tt, the routed netlist with the cells' schematic SPICE (no wire parasitics). Both clients "
              f"request at every pulse of a common go (every {T_GO:g} ns, {PULSES} pulses) and hold the request "
              "until acknowledged; the resource acknowledges every request. Largest value of the lower of the two "
              f"grants at any time: {fmt(s.get('both_g'))} V; of the two acknowledges: {fmt(s.get('both_a'))} V "
              f"(exclusive: below {EXCL:.0%} of VDD).", "",
              "| pulse | r2 - r1 at the pins (ps) | first acknowledged | a1+ (ns) | a2+ (ns) |", "|---|---|---|---|---|"]
        for k, p in enumerate(s.get("pulses", []), 1):
            L.append(f"| {k} | {fmt(p['skew_ps'], '{:.2f}')} | client {p['first'] or '-'} | {fmt(p['a1_ns'])} | "
                     f"{fmt(p['a2_ns'])} |")
        return L
