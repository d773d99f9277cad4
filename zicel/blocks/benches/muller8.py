"""muller8's transistor-level bench: self-timed environments on both channels, handshake order and cycle time (ngspice)."""
from __future__ import annotations

import re
import time
from pathlib import Path

from ... import cells as cells_mod
from ... import corners, spice
from ..config import cpu

T_STOP_NS = 20.0            # ngspice: 1 ns reset, then tokens; 5 tokens out in time for a cycle up to ~3.5 ns
PERIODS = (2, 3, 4)         # req_out periods measured: token k to k + 1; the cycle time is token 3 to 4
STEADY = 0.01               # steady state: every measured period within 1 % of the cycle time


def spice_deck(run: Path, name: str, masters: list[str], corner_name: str = "tt", t_stop: float = None) -> tuple[str, list[str]]:
    """Transistor-level deck: the routed netlist (write_cdl) with the cells'
    schematic SPICE; left environment req_in = !ack_out (released by rstn),
    right environment ack_in = req_out, both as smooth behavioural sources."""
    t_stop = t_stop or T_STOP_NS
    c = corners.corner(corner_name)
    vdd, half = c.vdd, c.vdd / 2
    top = (run / f"{name}_top.cdl").read_text()
    ports = re.search(rf"^\.SUBCKT {name} (.*?)\n(?!\+)", top, re.M | re.S).group(1).replace("\n+", " ").split()
    subs = spice.subckts([cells_mod.get(m) for m in masters])
    conn = {p: p for p in ports}
    lines = [f"* {name}: routed netlist (write_cdl) + cells' schematic SPICE; tt handshake and cycle time",
             spice.header(c, "reltol=3e-3 abstol=1e-10 vntol=1e-4 method=gear"),
             subs, top,
             f"Xdut {' '.join(conn[p] for p in ports)} {name}",
             f"Vrst rstn 0 PWL(0 0 1n 0 1.2n {vdd})",
             f"Vgo go 0 {vdd}",
             # smooth logic: s(x) = 1 / (1 + exp(-(x - vdd/2) / 50 mV))
             f"Breq req_env 0 V = {vdd} / (1 + exp(-(V(rstn) - {half}) / 0.05)) / (1 + exp((V(ack_out) - {half}) / 0.05))",
             f"Back ack_env 0 V = {vdd} / (1 + exp(-(V(req_out) - {half}) / 0.05))",
             # each environment answers through 2 kohm into 20 fF (about 30 ps to 50 %)
             "Rreq req_env req_in 2k", "Rack ack_env ack_in 2k",
             "Creq req_in 0 20f", "Cack ack_in 0 20f", "Cao ack_out 0 10f", "Cro req_out 0 10f",
             "Cth tie_hi 0 5f", "Ctl tie_lo 0 5f",
             f".tran 10p {t_stop}n"]
    meas = []
    def m(line):
        meas.append(line.split()[2])
        lines.append(line)
    # one full handshake on each channel, in order
    m(f".meas tran req_in_r1 when v(req_in)={half} rise=1")
    m(f".meas tran ack_out_r1 when v(ack_out)={half} rise=1")
    m(f".meas tran req_in_f1 when v(req_in)={half} fall=1")
    m(f".meas tran ack_out_f1 when v(ack_out)={half} fall=1")
    m(f".meas tran req_out_r1 when v(req_out)={half} rise=1")
    m(f".meas tran ack_in_r1 when v(ack_in)={half} rise=1")
    m(f".meas tran req_out_f1 when v(req_out)={half} fall=1")
    m(f".meas tran ack_in_f1 when v(ack_in)={half} fall=1")
    # cycle time: periods of req_out (2nd to 5th token) and of ack_out (3rd to 4th)
    for k in PERIODS:
        m(f".meas tran period_{k} trig v(req_out) val={half} rise={k} targ v(req_out) val={half} rise={k + 1}")
    m(f".meas tran cycle_in trig v(ack_out) val={half} rise=3 targ v(ack_out) val={half} rise=4")
    m(f".meas tran latency trig v(req_in) val={half} rise=1 targ v(req_out) val={half} rise=1")
    m(".meas tran tie_hi_v find v(tie_hi) at=1n")
    m(".meas tran tie_lo_v find v(tie_lo) at=1n")
    return "\n".join(lines), meas


def run_spice(run: Path, name: str, masters: list[str]) -> dict:
    deck, wanted = spice_deck(run, name, masters)
    folder = spice.workdir("block", name)
    t0, c0 = time.time(), cpu()
    res = spice.run(deck, name, folder, timeout=1800)
    sec, sec_cpu = time.time() - t0, cpu() - c0
    missing = [k for k in wanted if k not in res]
    order = ["req_in_r1", "ack_out_r1", "req_in_f1", "ack_out_f1"]
    order_r = ["req_out_r1", "ack_in_r1", "req_out_f1", "ack_in_f1"]
    ok_left = all(k in res for k in order) and all(res[a] < res[b] for a, b in zip(order, order[1:]))
    ok_right = all(k in res for k in order_r) and all(res[a] < res[b] for a, b in zip(order_r, order_r[1:]))
    vdd = corners.corner("tt").vdd
    ties = res.get("tie_hi_v", 0) > 0.9 * vdd and res.get("tie_lo_v", vdd) < 0.1 * vdd
    periods = [res.get(f"period_{k}") for k in PERIODS]
    cycle = res.get("period_3")
    steady = None not in periods and all(abs(p - cycle) <= STEADY * cycle for p in periods)
    ok = ok_left and ok_right and steady and ties
    why = []
    if not ok_left:
        why.append("left handshake req_in+ ack_out+ req_in- ack_out- not seen in order")
    if not ok_right:
        why.append("right handshake req_out+ ack_in+ req_out- ack_in- not seen in order")
    if None in periods:
        why.append(f"fewer than {PERIODS[-1] + 1} tokens left the pipeline in {T_STOP_NS} ns")
    elif not steady:
        why.append(f"req_out periods {[f'{p * 1e9:.3f}' for p in periods]} ns differ by more than {STEADY:.0%}")
    if not ties:
        why.append("tie outputs wrong")
    return {"pass": ok, "why": "; ".join(why) + (f" (see {folder / (name + '.log')})" if why else ""),
            "meas": res, "missing": missing, "seconds": round(sec, 1), "cpu_seconds": round(sec_cpu, 1),
            "cycle_ns": cycle * 1e9 if steady else None,
            "periods_ns": [p * 1e9 if p else None for p in periods], "deck": str(folder / f"{name}.sp")}
