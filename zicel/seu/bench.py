"""The strike bench: the cell's Magic R+C netlist walked into a memory state by
ideal input sources, every output into FO4 of INV_1, a double-exponential current
source on one node; one deck per (state, node, charge), cached by its text."""
from __future__ import annotations

import hashlib
import json
import re
from dataclasses import dataclass

from .. import cells as cells_mod
from .. import corners, kit, logic, netlist, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from ..verify import extract
from . import nodes
from .config import EDGE, FANOUT, SETTINGS, RAIL_TOL, START_TOL, T_IC, T_PRE, T_SETTLE, T_STEP, TAU_A, TAU_B, WINDOW, WINDOW_MAX

LOAD = "INV_1"


@dataclass
class Bench:
    cell: Cell
    corner: Corner
    dut: str                 # the cell's R+C subcircuit text
    load: str                # INV_1's R+C subcircuit text
    nmap: dict               # table net -> extracted net
    tau_scale: float = 1.0   # TAU_A and TAU_B times this (the sensitivity run)

    @property
    def taus(self) -> tuple[float, float]:
        return TAU_A * self.tau_scale, TAU_B * self.tau_scale

    @property
    def tag(self) -> str:
        return "" if self.tau_scale == 1.0 else f"_tau{self.tau_scale:g}"


def new_bench(cell_name: str, corner_name: str, tau_scale: float = 1.0, say=print) -> Bench:
    cell = cells_mod.get(cell_name)
    nodes.memory_states(cell)           # a cell that stores nothing is an error here
    c = corners.corner(corner_name)
    extract.ensure_extracted([cell, cells_mod.get(LOAD)], say)
    dut = extract.rc_path(cell.name).read_text()
    if netlist.subckt_ports(dut, cell.name) != netlist.ports(cell):
        raise ZicelError(f"{cell.name}: R+C netlist ports {netlist.subckt_ports(dut, cell.name)}, "
                         f"table {netlist.ports(cell)}; run `zicel pex {cell.name}`")
    return Bench(cell, c, dut, extract.rc_path(LOAD).read_text(), nodes.net_map(cell, dut), tau_scale)


def vectors(cell: Cell, state: logic.State) -> list[tuple]:
    """Input vectors from one that sets or resets every state output into STATE."""
    lg = logic.Logic(cell)
    start = lg.initial()
    return [start.vec] + [s.vec for s in lg.path(start, state)]


def _t(x: float) -> str:
    return f"{x:.6e}"


def strike_line(node: str, high: bool, q: float, t0: float, taus: tuple[float, float]) -> str:
    """I(t) = Ipeak (exp(-t/tau_a) - exp(-t/tau_b)) from T0, Ipeak = Q / (tau_a - tau_b):
    ngspice's EXP(i1 i2 td1 tau1 td2 tau2) with td1 = td2 = T0 is exactly that with
    i2 = Ipeak, tau1 = tau_b (rise), tau2 = tau_a (decay). SPICE's I n+ n- drives its
    current from n+ through the source to n-: out of a node held high, into one held low."""
    tau_a, tau_b = taus
    ipeak = q / (tau_a - tau_b)
    pins = f"{node} 0" if high else f"0 {node}"
    return f"ISEU {pins} EXP(0 {ipeak:.9e} {_t(t0)} {tau_b:.6e} {_t(t0)} {tau_a:.6e})"


def _path(b: Bench, node: str) -> str:
    """Deck name of a DUT node: a port is the top-level net of that name (XDUT connects
    each port to its own name), anything else xdut.NODE."""
    return node if node in netlist.ports(b.cell) else f"xdut.{node}"


def _deck(b: Bench, title: str, sources: list[str], ic: dict, strike: tuple | None,
          t_strike: float, t_end: float, watch: list[str], settings: tuple[str, float]) -> str:
    """Header, load and DUT (with the strike source inside it), SOURCES, .ic of IC
    {R+C node: V}, the run to T_END; pre_/end_ of every output, nK_pre of WATCH (the
    pre values T_PRE before the strike: the step that ends at the strike already
    carries its current)."""
    cell, c = b.cell, b.corner
    options, tmax = settings
    dut = b.dut
    if strike:
        line = strike_line(*strike, t_strike, b.taus)
        dut = re.sub(r"(^\.ends\b)", line + r"\n\1", dut, count=1, flags=re.M | re.I)
    lines = [f"* seu {cell.name} corner {c.name}: {title}", f"* kit models {kit.models_key()[:16]}, {tools.version('ngspice')}",
             spice.header(c, options), b.load.rstrip(), dut.rstrip(), *sources,
             f"XDUT {' '.join(netlist.ports(cell))} {cell.name}"]
    lines += [f"XL_{o} {o} load_{o} VDD VSS {LOAD} m={FANOUT}" for o in cell.outputs]
    if ic:
        lines.append(".ic " + " ".join(f"v({_path(b, n)})={v:.6g}" for n, v in sorted(ic.items())))
    lines.append(".save " + " ".join([f"v({o})" for o in cell.outputs] + [f"v({_path(b, n)})" for n in watch]))
    lines.append(f".tran 1p {_t(t_end)} 0 {tmax:.3e}")
    for o in cell.outputs:
        lines.append(f".meas tran pre_{o} find v({o}) at={_t(t_strike - T_PRE)}")
        lines.append(f".meas tran end_{o} find v({o}) at={_t(t_end - 1e-12)}")
    lines += [f".meas tran n{k}_pre find v({_path(b, n)}) at={_t(t_strike - T_PRE)}" for k, n in enumerate(watch)]
    if strike:
        lines.append(f".meas tran nmin min v({_path(b, strike[0])}) from={_t(t_strike)} to={_t(t_end)}")
        lines.append(f".meas tran nmax max v({_path(b, strike[0])}) from={_t(t_strike)} to={_t(t_end)}")
    return "\n".join(lines) + "\n"


def _simulate(b: Bench, deck_of, watch: list[str]) -> dict:
    """Run the deck DECK_OF((options, maximum step)) (cached by its text) with the first of
    SETTINGS that ngspice finishes -> {pre, end: {output: V}, watch: [V], nmin, nmax, settings}."""
    for settings in SETTINGS:
        text = deck_of(settings)
        key = hashlib.sha256(text.encode()).hexdigest()[:24]
        cache = tools.build("seu", "points", f"{b.cell.name}_{b.corner.name}", f"{key}.json")
        if cache.exists():
            return json.loads(cache.read_text())
        folder = spice.workdir("seu", f"{b.cell.name}_{b.corner.name}")
        try:
            meas = spice.run(text, f"p_{key}", folder, timeout=1800)
            break
        except spice.Aborted:
            if settings == SETTINGS[-1]:
                raise
    want = [f"{x}_{o}".lower() for x in ("pre", "end") for o in b.cell.outputs] + [f"n{k}_pre" for k in range(len(watch))]
    missing = [m for m in want if m not in meas]
    if missing:
        raise ZicelError(f"{b.cell.name} {b.corner.name}: no {', '.join(missing)} in {folder}/p_{key}.log")
    res = {"pre": {o: meas[f"pre_{o}".lower()] for o in b.cell.outputs},
           "end": {o: meas[f"end_{o}".lower()] for o in b.cell.outputs},
           "watch": [meas[f"n{k}_pre"] for k in range(len(watch))],
           "nmin": meas.get("nmin"), "nmax": meas.get("nmax"), "settings": f"{settings[0]}, max step {settings[1]:g} s"}
    tools.write_atomic(cache, json.dumps(res))
    for ext in (".sp", ".log"):
        (folder / f"p_{key}{ext}").unlink(missing_ok=True)
    return res


def _check_pre(b: Bench, state: logic.State, res: dict, how: str) -> None:
    lg = logic.Logic(b.cell)
    vdd = b.corner.vdd
    for o, e in lg.outputs(state).items():
        if abs(res["pre"][o] - e * vdd) > RAIL_TOL * vdd:
            raise ZicelError(f"{b.cell.name} {b.corner.name}: {o} = {res['pre'][o]:.3f} V before the strike in "
                             f"state {lg.when(state)} (want {e}, {how}): the bench did not hold the state")


def levels(b: Bench, state: logic.State) -> dict:
    """The level run: the inputs walk from a vector that sets or resets every state
    output into STATE (each vector T_STEP), no strike; -> {table net: (R+C node, V)}
    for every net of the cell, T_SETTLE after the last vector."""
    seq = vectors(b.cell, state)
    t_strike = len(seq) * T_STEP + T_SETTLE
    srcs = []
    for i, pin in enumerate(b.cell.inputs):
        pts = [(0.0, seq[0][i])]
        for k in range(1, len(seq)):
            if seq[k][i] != seq[k - 1][i]:
                pts += [(k * T_STEP, seq[k - 1][i]), (k * T_STEP + EDGE, seq[k][i])]
        srcs.append(f"V_{pin} {pin} 0 PWL({' '.join(f'{_t(t)} {v * b.corner.vdd:g}' for t, v in pts)})")
    nets = [n for n in b.cell.nets if n not in b.cell.inputs and n not in ("VDD", "VSS")]
    watch = [nodes.terminals(b.dut, b.cell.name, b.nmap[n])[0] for n in nets]
    title = f"level run, state {logic.Logic(b.cell).when(state)}"
    res = _simulate(b, lambda o: _deck(b, title, srcs, {}, None, t_strike, t_strike + 2e-12, watch, o), watch)
    _check_pre(b, state, res, "walked in")
    return {n: (node, v) for n, node, v in zip(nets, watch, res["watch"])}


def probe(b: Bench, state: logic.State, lv: dict, net: str, high: bool, q: float) -> dict:
    """A strike of charge Q on NET (its R+C node from nodes.strike_terminal) in STATE,
    started from the levels LV by .ic (the DC solution with every net of the cell held
    at its level, then released): T_IC later the strike; -> {flipped, settled, window,
    pre, end, nmin, nmax}. The window doubles (to WINDOW_MAX) while an output has not
    settled within RAIL_TOL of a rail. A flip: an output ends more than VDD/2 from the
    rail it held."""
    vdd = b.corner.vdd
    node, _ = nodes.strike_terminal(b.cell, b.dut, net, high, b.nmap)
    srcs = [f"V_{p} {p} 0 {v * vdd:g}" for p, v in zip(b.cell.inputs, state.vec)]
    ic = {nd: v for nd, v in lv.values()}
    expect = logic.Logic(b.cell).outputs(state)
    window = WINDOW * max(1.0, b.tau_scale)
    while True:
        title = f"state {logic.Logic(b.cell).when(state)}, {q:.6e} C on {net} ({node}, held {'high' if high else 'low'})"
        watch = sorted(ic)
        res = _simulate(b, lambda o: _deck(b, title, srcs, ic, (node, high, q), T_IC, T_IC + window, watch, o), watch)
        _check_pre(b, state, res, "started from the levels")
        off = max(abs(v - ic[n]) for n, v in zip(watch, res["watch"]))
        if off > START_TOL * vdd:   # the .ic start is not the state the walk left
            raise ZicelError(f"{b.cell.name} {b.corner.name}: started from the levels of state "
                             f"{logic.Logic(b.cell).when(state)}, a net is {off:.3f} V off its level at the strike")
        res["flipped"] = any(abs(res["end"][o] - expect[o] * vdd) > vdd / 2 for o in b.cell.outputs)
        res["settled"] = all(min(v, vdd - v) <= RAIL_TOL * vdd for v in res["end"].values())
        res["window"] = window
        if res["settled"] or window * 2 > WINDOW_MAX:
            return res
        window *= 2
