"""muller8's transistor-level bench: self-timed environments on both channels, handshake order and cycle time (ngspice)."""
from __future__ import annotations

import time
from pathlib import Path

from ... import corners, spice
from ..config import STA_CORNERS, cpu
from ..report import fmt
from ..sim import spice_dut
from ..sta import connectivity, handshake_pairs, run_sta, stages
from . import register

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
    lines = spice_dut(run, name, masters, corner_name,
                      f"{name}: routed netlist (write_cdl) + cells' schematic SPICE; tt handshake and cycle time")
    lines += [f"Vrst rstn 0 PWL(0 0 1n 0 1.2n {vdd})",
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


@register("muller8")
class Muller8:
    about = ("An eight-stage four-phase Muller pipeline (request/acknowledge per stage, a C-element per stage, "
             "inverters and reset gates on the acknowledge path) with a fork after stage 1 into two three-stage "
             "branches and a three-input C-element join.")

    def sta(self, run: Path, name: str, src: Path, text: str, corner: str) -> dict:
        """The request path req_in -> req_out and every handshake loop (zicel.blocks.sta.run_sta)."""
        d = run_sta(run, name, src / f"{name}.sdc", handshake_pairs(stages(text)), corner, connectivity(text))
        d["errors"] = [] if d.get("cycle_ns") is not None and d["paths"]["req_in->req_out"]["arrival"] is not None \
            else ["no cycle estimate or no req_in -> req_out path"]
        d["summary"] = f"cycle estimate {fmt(d.get('cycle_ns'))} ns ({d.get('cycle_loop')})"
        return d

    def spice(self, run: Path, name: str, masters: list[str]) -> dict:
        sp = run_spice(run, name, masters)
        sp["summary"] = f"tt, cycle {fmt(sp['cycle_ns'])} ns ({sp['seconds']} s)"
        return sp

    def report(self, r: dict) -> list[str]:
        name = r["name"]
        lines: list[str] = []
        s, sta = r["spice"], r.get("sta", {})
        lines += ["## Cycle time", "",
                  "Measured: ngspice, transistor level (the cells' schematic SPICE from the tables, the block netlist "
                  "written by OpenROAD, no wire parasitics), tt corner (mos_tt, 3.3 V, 27 C); self-timed environments "
                  "(behavioural sources through 2 kohm into 20 fF, about 30 ps): req_in = NOT ack_out (held low "
                  "while rstn = 0), ack_in = req_out; go = 1. Cycle time: period of req_out from the 3rd to the 4th token; "
                  "periods from token " + ", ".join(f"{k}-{k + 1}" for k in PERIODS) + ": "
                  + ", ".join(fmt(p) for p in s.get("periods_ns", [])) + f" ns (steady state: all within {STEADY:.0%}).", "",
                  "| quantity | ngspice tt | " + " | ".join(f"STA {c}" for c in STA_CORNERS) + " |",
                  "|---|---|" + "---|" * len(STA_CORNERS)]
        def sta_v(c, key):
            d = sta.get(c)
            return fmt(d.get(key)) if d else "not run"
        meas = s.get("meas", {})
        lines.append(f"| cycle time (ns) | {fmt(s.get('cycle_ns'))} | "
                     + " | ".join(sta_v(c, "cycle_ns") for c in STA_CORNERS) + " |")
        lines.append(f"| req_in -> req_out latency, empty pipeline (ns) | {fmt(meas.get('latency', 0) * 1e9 or None)} | "
                     + " | ".join(sta_v(c, "latency_req") for c in STA_CORNERS) + " |")
        ev = [("req_in+", "req_in_r1"), ("ack_out+", "ack_out_r1"), ("req_in-", "req_in_f1"), ("ack_out-", "ack_out_f1"),
              ("req_out+", "req_out_r1"), ("ack_in+", "ack_in_r1"), ("req_out-", "req_out_f1"), ("ack_in-", "ack_in_f1")]
        if all(k in meas for _, k in ev):
            lines += ["", "First handshake at transistor level (ns; rstn rises at 1.0): left channel "
                      + ", ".join(f"{a} {meas[k] * 1e9:.3f}" for a, k in ev[:4]) + "; right channel "
                      + ", ".join(f"{a} {meas[k] * 1e9:.3f}" for a, k in ev[4:]) + "."]
        lines += ["", "STA estimate: OpenSTA with the Liberty on the routed netlist (OpenROAD write_verilog) and its "
                  "SPEF (OpenROAD extract_parasitics with the ORFS sg13g2 RCX rules), `muller8.sdc` (acknowledge arcs cut). "
                  "Every handshake loop of a stage a and its successor b is c_a+ -> c_b+ -> c_a- -> c_b- -> c_a+: "
                  "b's request arc, then the acknowledge (inverter, reset gate, a's acknowledge arc), rising and falling; "
                  "each term is OpenSTA's arc delay (report_dcalc: Liberty tables at the routed loads and slews), wires "
                  "left out. The estimate is the slowest loop. Why not one path report: OpenSTA levelises the graph "
                  "without looking at set_disable_timing and breaks the handshake loops at arcs of its own choosing "
                  f"(`build/block/{name}/sta/tt/disabled.txt`), so no single path holds every loop; the request path "
                  "req_in -> req_out is reported in full (`path_req_in_req_out.txt`; through the branch OpenSTA left uncut)."]
        for c in STA_CORNERS:
            d = sta.get(c)
            if not d:
                lines.append(f"- {c}: not run ({r.get('sta_note', '')})")
                continue
            lines.append(f"- {c}: slowest loop {d.get('cycle_loop')} {fmt(d.get('cycle_ns'))} ns; request path "
                         f"req_in -> req_out {fmt(d.get('latency_req'))} ns; OpenSTA warnings: "
                         + ("; ".join(d["warnings"]) or "none") + "; OpenSTA's own loop cuts beyond the SDC's: "
                         + ", ".join(d["sta_loop_cuts"]))
            for k, v in sorted(d["loops"].items()):
                lines.append(f"  - {k}: fwd+ {v['fwd_rise']:.3f}, ack {v['ack_after_rise']:.3f}, fwd- {v['fwd_fall']:.3f},"
                             f" ack {v['ack_after_fall']:.3f} -> {v['cycle']:.3f} ns")
        return lines
