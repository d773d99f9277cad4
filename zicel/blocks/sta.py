"""OpenSTA of the routed block at the library corners: the request path and every handshake loop."""
from __future__ import annotations

import re
import shutil
from pathlib import Path


from .. import kit, tools
from .config import _KEYWORDS, liberty


# --- STA ---------------------------------------------------------------------


def stages(verilog_text: str) -> dict:
    """Stage C-elements: instance -> (cell, request net, ack net(s), output net),
    recognised as C-element instances whose output is a stage net c*."""
    text = re.sub(r"//.*", "", verilog_text)
    out = {}
    for m in re.finditer(r"^\s*(C[23]_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        conns = dict(re.findall(r"\.(\w+)\(\s*(\w+)\s*\)", m.group(3)))
        if "RN" in conns or not conns.get("Q", "").startswith("c"):
            continue
        out[m.group(2)] = (m.group(1), conns)
    return out


def request_pins(cell: str) -> tuple[str, ...]:
    """Request inputs of a stage C-element: A (two-input), A and B (the C3 join)."""
    return ("A", "B") if cell.startswith("C3") else ("A",)


def handshake_pairs(st: dict) -> list[tuple[str, str]]:
    """(stage, successor stage): the stage's output is a request input of the successor."""
    pairs = []
    for a, (_, ca) in st.items():
        for b, (cell_b, cb) in st.items():
            if any(cb.get(p) == ca["Q"] for p in request_pins(cell_b)):
                pairs.append((a, b))
    return sorted(pairs)


def connectivity(verilog_text: str) -> dict:
    """inst -> (cell, {pin: net}) for every cell instance of a flat structural netlist."""
    text = re.sub(r"//.*", "", verilog_text)
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(([^;]*)\)\s*;", text, re.M):
        if m.group(1) in _KEYWORDS:
            continue
        out[m.group(2)] = (m.group(1), dict(re.findall(r"\.(\w+)\(\s*(\w+)\s*\)", m.group(3))))
    return out


def loop_arcs(conn: dict, a: str, b: str) -> dict:
    """The cell arcs of the handshake loop of stage A and its successor B:
    fwd  = B's request pin (fed by c_a) -> Q;
    ack  = inverter on c_b, the reset gate input it feeds -> Q, A's acknowledge pin -> Q."""
    qa, qb = conn[a][1]["Q"], conn[b][1]["Q"]
    req_pin = next(p for p in request_pins(conn[b][0]) if conn[b][1].get(p) == qa)
    inv = next(i for i, (c, pc) in conn.items() if pc.get("A") == qb and "Y" in pc)
    n = conn[inv][1]["Y"]
    ack_pin_a = "C" if conn[a][0].startswith("C3") else "B"
    ack_net = conn[a][1][ack_pin_a]
    gate = next(i for i, (c, pc) in conn.items() if pc.get("Q") == ack_net)
    gate_pin = next(p for p in ("A", "B") if conn[gate][1].get(p) == n)
    return {"fwd": (b, req_pin, "Q"), "inv": (inv, "A", "Y"), "gate": (gate, gate_pin, "Q"), "ack": (a, ack_pin_a, "Q")}


_DCALC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\n(?:.*\n)*?Delay = (-?[\d.]+)", re.M)


def opensta(run: Path, name: str, sdc: Path, corner: str, arcs=(), paths=()) -> dict:
    """OpenSTA with CORNER's Liberty on the routed netlist (NAME_routed.v) and its SPEF, SDC:
    each of PATHS (from port, to port) reported in full (report_checks -unconstrained) into
    sta/CORNER/path_FROM_TO.txt, the delays of ARCS ((inst, from pin, to pin): report_dcalc,
    the Liberty tables at the routed loads and slews), report_disabled_edges into
    disabled.txt. -> {"dir", "log", "text", "warnings" (Warning / Error lines, a non-zero exit),
    "delays": {(inst, pin): {(edge in, edge out): ns}}, "paths": {"FROM->TO": {"arrival",
    "report", "endpoint"}}}"""
    d = run / "sta" / corner
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    cmds = [f"read_liberty {liberty(corner)}", f"read_verilog {run / (name + '_routed.v')}", f"link_design {name}",
            f"read_sdc {sdc}", f"read_spef {run / (name + '.spef')}"]
    for a, b in paths:
        cmds.append("report_checks -unconstrained -format full -digits 3 -fields {slew cap}"
                    f" -from [get_ports {a}] -to [get_ports {b}] > {d / f'path_{a}_{b}.txt'}")
    cmds.append(f"report_disabled_edges > {d / 'disabled.txt'}")
    for inst, pin, out in sorted(set(arcs)):
        cmds += [f'puts "### {inst} {pin}"',
                 f"report_dcalc -from [get_pins {inst}/{pin}] -to [get_pins {inst}/{out}] -digits 4"]
    script = d / "sta.tcl"
    script.write_text("\n".join(cmds + ["exit"]) + "\n")
    log = d / "sta.log"
    rc = kit.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], log)
    text = log.read_text(errors="replace")
    res = {"dir": d, "log": log, "text": text, "warnings": re.findall(r"^(?:Warning|Error).*", text, re.M),
           "delays": {}, "paths": {}}
    if rc != 0:
        res["warnings"].append(f"sta exit {rc}; see {log}")
    for a, b in paths:
        rep = d / f"path_{a}_{b}.txt"
        ptxt = rep.read_text() if rep.exists() else ""
        m = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", ptxt, re.M)
        ep = re.search(r"^Endpoint: (\S+)", ptxt, re.M)
        res["paths"][f"{a}->{b}"] = {"arrival": float(m.group(1)) if m else None, "report": str(rep),
                                     "endpoint": ep.group(1) if ep else None}
    for m in re.finditer(r"^### (\S+) (\S+)\n(.*?)(?=^### |\Z)", text, re.S | re.M):
        inst, pin, body = m.groups()
        for a_pin, e_in, q_pin, e_out, dl in _DCALC.findall(body):
            res["delays"].setdefault((inst, pin), {})[(e_in, e_out)] = float(dl)
    return res


def run_sta(run: Path, name: str, sdc: Path, pairs, corner: str, conn: dict) -> dict:
    """OpenSTA with CORNER's Liberty on the routed netlist and its SPEF.

    Path: the request path req_in -> req_out with the SDC's acknowledge arcs
    cut, reported in full. Cycle estimate: OpenSTA 3.1.0 breaks combinational
    loops while levelising the graph without looking at set_disable_timing
    (Levelize::searchThru), so it also cuts arcs of its own (listed in
    sta/CORNER/disabled.txt, e.g. a branch's A -> Q) and no path report holds
    every loop; each handshake loop a -> b is therefore summed from OpenSTA's
    arc delays (report_dcalc: the Liberty tables at the routed loads from the SPEF):
      c_a+ -[b req->Q]-> c_b+ -[inv, gate, a ack->Q]-> c_a- -[..]-> c_b- -[..]-> c_a+
    (wire delays, a few ps here, are left out). Every loop's acknowledge arc
    must be cut by the SDC ('constraint' in report_disabled_edges)."""
    arcs = {pair: loop_arcs(conn, *pair) for pair in pairs}
    o = opensta(run, name, sdc, corner, [v for pair in pairs for v in arcs[pair].values()], [("req_in", "req_out")])
    res = {"corner": corner, "liberty": str(liberty(corner)), "loops": {}, "warnings": o["warnings"],
           "paths": o["paths"]}
    log, dis, delays = o["log"], o["dir"] / "disabled.txt", o["delays"]
    edges = [line.split() for line in (dis.read_text().splitlines() if dis.exists() else [])]
    sdc_cuts = {(e[0], e[1]) for e in edges if len(e) > 3 and "constraint" in " ".join(e[3:])}
    res["sta_loop_cuts"] = sorted(" ".join(e[:3]) for e in edges if e[-1:] == ["loop"] and (e[0], e[1]) not in sdc_cuts)
    for a, b in pairs:
        if arcs[(a, b)]["ack"][:2] not in sdc_cuts:
            res["warnings"].append(f"loop {a}-{b}: {sdc} does not cut {'/'.join(arcs[(a, b)]['ack'][:2])} -> Q")
    def dl(step, e_in, e_out):
        return delays[step[:2]][(e_in, e_out)]
    for a, b in pairs:
        s = arcs[(a, b)]
        try:
            fr = dl(s["fwd"], "^", "^")
            ff = dl(s["fwd"], "v", "v")
            ack_r = dl(s["inv"], "^", "v") + dl(s["gate"], "v", "v") + dl(s["ack"], "v", "v")   # c_b+ -> c_a-
            ack_f = dl(s["inv"], "v", "^") + dl(s["gate"], "^", "^") + dl(s["ack"], "^", "^")   # c_b- -> c_a+
        except KeyError as e:
            res["warnings"].append(f"loop {a}-{b}: no arc delay for {e}; see {log}")
            continue
        res["loops"][f"{a}-{b}"] = {"fwd_rise": fr, "ack_after_rise": ack_r, "fwd_fall": ff,
                                    "ack_after_fall": ack_f, "cycle": fr + ack_r + ff + ack_f,
                                    "arcs": {k: "/".join(v[:2]) + "->" + v[2] for k, v in s.items()}}
    if res["loops"]:
        worst = max(res["loops"].items(), key=lambda kv: kv[1]["cycle"])
        res["cycle_ns"] = round(worst[1]["cycle"], 4)
        res["cycle_loop"] = worst[0]
    res["latency_req"] = res["paths"]["req_in->req_out"]["arrival"]
    return res
