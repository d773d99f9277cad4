"""The race bench: the DUT's R+C netlist between INV_1 drivers and an FO4 load, one deck per skew."""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field

from .. import cells as cells_mod
from .. import corners, kit, netlist
from ..cells import Cell
from ..errors import ZicelError
from ..verify import extract
from .config import EDGE, FANOUT, GND, KIT_INV, KIT_LATCH, NOFLIP_GUARD, OPTIONS, RES_LEVEL, SETTLE, T0, TMAX, T_PRE
from .scenario import KIT_SCENARIO, scenario


# --- bench --------------------------------------------------------------------------
@dataclass
class Bench:
    name: str
    corner: corners.Corner
    lib: str                 # cornerMOShv.lib / cornerMOSlv.lib
    subckts: str             # text of DUT + driver subcircuits
    dut_ports: list
    driver: str              # subckt name
    drv_order: list          # its port list
    sc: Scenario
    inputs: list
    node: str                # the balance node observed (deck path), see balance_node()
    node_follows: bool       # it moves with Q (Q itself) or against it (the output inverter's input)
    kind: str = "cell"       # cell / kit
    others: list = field(default_factory=list)   # the cell's other outputs, loaded as Q is (a MUTEX's G2)
    tag: str = ""            # the measurement's tag: its own probe cache (independent runs share nothing)
    options: dict = field(default_factory=lambda: dict(OPTIONS))
    tmax: float = TMAX
    seed: int | None = None  # a mismatch sample: the corner's mismatch models with this random seed

    @property
    def vh(self) -> float:
        return self.corner.vdd / 2

    def netlist_hash(self) -> str:
        return hashlib.sha256(self.subckts.encode()).hexdigest()[:16]

    def inv(self, inst: str, a: str, y: str) -> str:
        conn = {"A": a, "Y": y, "VDD": "VDD", "VSS": GND}
        return f"{inst} {' '.join(conn[p] for p in self.drv_order)} {self.driver}"


def _ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise ZicelError(f"no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


def bench(cell_name: str, corner_name: str, say=print, variant: Cell | None = None) -> Bench:
    """The race bench of CELL_NAME (its Magic R+C netlist), the kit latch, or VARIANT:
    a cell of a design study, named CELL_NAME, on its table netlist."""
    if cell_name == KIT_LATCH:
        if corner_name not in corners.KIT:
            raise ZicelError(f"{KIT_LATCH}: corners {', '.join(corners.KIT)} (1.2 V tt 25 C, 1.08 V ss 125 C, "
                             "1.32 V ff -40 C)")
        text = kit.stdcell_subckt(KIT_LATCH) + kit.stdcell_subckt(KIT_INV)
        return Bench(KIT_LATCH, corners.KIT[corner_name], "cornerMOSlv.lib", text, _ports(text, KIT_LATCH),
                     KIT_INV, _ports(text, KIT_INV), KIT_SCENARIO, ["D", "GATE"],
                     *balance_node(text, KIT_LATCH, "Q", ["D", "GATE"]), kind="kit")
    sc_cell = variant or cells_mod.get(cell_name)
    sc = scenario(sc_cell)
    c = corners.corner(corner_name)
    extract.ensure_extracted([cells_mod.get("INV_1")] + ([] if variant else [sc_cell]), say)
    dut = netlist.spice(variant) if variant else extract.rc_path(cell_name).read_text()
    text = extract.rc_path("INV_1").read_text() + dut
    ports = _ports(text, cell_name)
    if ports != netlist.ports(sc_cell):
        raise ZicelError(f"{cell_name}: netlist ports {' '.join(ports)}, table {' '.join(netlist.ports(sc_cell))}")
    return Bench(cell_name, c, "cornerMOShv.lib", text, ports, "INV_1", _ports(text, "INV_1"), sc,
                 sc_cell.inputs, *balance_node(text, cell_name, sc.q, sc_cell.inputs),
                 others=[o for o in sc_cell.outputs if o != sc.q])


def _base(net: str) -> str:
    """Magic's R+C terminal node Q.t3 / P.n0 -> the net Q / P."""
    return re.sub(r"\.[tn]\d+$", "", net)


def balance_node(text: str, name: str, q: str, inputs: list[str]) -> tuple[str, bool]:
    """The node whose escape from the metastable level is timed: Q itself when Q
    is in the storage loop (it drives a gate in the cell: STD cells); else the
    input of the inverter that drives Q (INV cells, the kit latch: the loop is
    isolated from Q, and Q = NOT(node) can sit near a rail while the node still
    hovers, so Q's crossings do not time the escape); through a buffer chain
    (drive 2 / 4 cells) back to the storage node. -> (deck path, follows Q)."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    devs = [ln.split() for ln in m.group(0).splitlines()[1:] if ln[:1] in "XxMm"]
    devs = [t for t in devs if len(t) > 5 and "mos" in t[5]]          # d g s b model
    if any(_base(t[2]) == q for t in devs):
        return q, True
    node, follows, path = q, True, None
    while True:   # back through the inverters that drive Q, while each one's input feeds only it
        drivers = [t for t in devs if node in (_base(t[1]), _base(t[3]))]
        gates = {_base(t[2]) for t in drivers}
        rails = {_base(t[1]) for t in drivers} | {_base(t[3]) for t in drivers}
        # a metastability filter (MUTEX) is an inverter whose PMOS source is the other node of
        # the storage pair instead of VDD: its gate is the balance node as an inverter's is
        pair = rails - {node, "VSS"}
        filt = "VDD" not in rails and len(pair) == 1 and any(_base(t[2]) in pair for t in devs)
        if len(gates) != 1 or gates & set(inputs) or not (rails == {node, "VDD", "VSS"} or filt):
            break
        node, follows, path = gates.pop(), not follows, f"xdut.{drivers[0][2]}"
        # a node that feeds only the inverter just passed is a buffer (drive 2 / 4 cells), not storage
        if [t for t in devs if _base(t[2]) == node] != drivers:
            break
    if path is None:
        raise ZicelError(f"{name}: {q} is neither in the storage loop nor driven by one inverter; "
                         "no balance node to observe")
    return path, follows


def node_rises(b: Bench) -> bool:
    """Direction of the balance node when Q flips."""
    return (b.sc.q0 == 0) == b.node_follows


def settle(b: Bench) -> float:
    return SETTLE.get(b.corner.name, 8e-9)


def _t(x: float) -> str:
    return f"{x:.17e}"


def tstop(skew: float, settle_s: float) -> float:
    return T0 + max(skew, 0.0) + settle_s


def deck(b: Bench, skew: float, settle_s: float) -> str:
    """The race with Y changing SKEW after X (at the ideal sources).

    VSS is the ground node itself: a 0 V source "VSS VSS 0 0" adds its branch
    current (the sum of every device's, near zero while the circuit is static)
    as a Newton unknown, and at a source corner that current's convergence test
    failed at reltol 1e-7 until the step fell below ngspice's minimum ("Timestep
    too small ... trouble with node vss#branch"; C2_CMA_INV tt: every probe at
    max step 5 ps, one at 10 ps). Measured with VSS grounded: no such abort in
    C2_CMA_INV tt and C3_CSU_INV ss at reltol 1e-6 .. 1e-8, max step 2.5 .. 10 ps."""
    c, sc = b.corner, b.sc
    pre, start = dict(sc.pre), dict(sc.start)
    t_stop = tstop(skew, settle_s)
    opts = " ".join(f"{k}={v:g}" for k, v in b.options.items()) + ("" if b.seed is None else f" seed={b.seed}")
    section = c.section if b.seed is None else corners.mismatch(c).section
    lines = [f"* tau race {b.name} corner {c.name}: {sc.describe()}; skew {skew!r}",
             f"* kit models {kit.models_key()[:16]}",   # part of the probe cache key (probe())
             f".lib {b.lib} {section}", f".temp {c.temp}", f".option {opts}",
             f"VDD VDD 0 {c.vdd}", b.subckts.rstrip()]
    for p in b.inputs:
        pts = [(0.0, pre[p])]
        if start[p] != pre[p]:
            pts += [(T_PRE, pre[p]), (T_PRE + EDGE, start[p])]
        t_sw = {sc.x: T0, sc.y: T0 + skew}.get(p)
        if t_sw is not None:
            pts += [(t_sw, start[p]), (t_sw + EDGE, 1 - start[p])]
        pwl = " ".join(f"{_t(t)} {v * c.vdd:g}" for t, v in pts)
        lines.append(f"V_{p} src_{p} 0 PWL({pwl})")
        lines.append(b.inv(f"XD1_{p}", f"src_{p}", f"mid_{p}"))
        lines.append(b.inv(f"XD2_{p}", f"mid_{p}", p))
    lines.append(f"XDUT {' '.join(GND if p == 'VSS' else p for p in b.dut_ports)} {b.name}")
    # FO4: four INV_1 in parallel as one instance with m=4 (their outputs are
    # unloaded, so this is the same circuit with fewer device evaluations)
    lines.append(b.inv("XL", sc.q, "load") + f" m={FANOUT}")
    lines += [b.inv(f"XL_{o}", o, f"load_{o}") + f" m={FANOUT}" for o in b.others]
    n = f"v({b.node})"
    lines.append(f".save v({sc.x}) v({sc.y}) {n}")
    hi, lo = 0.95 * c.vdd, 0.05 * c.vdd
    rises = node_rises(b)
    v_res = (RES_LEVEL if rises else 1 - RES_LEVEL) * c.vdd
    lines.append(f".meas tran tx when v({sc.x})={b.vh:g} cross=last")
    lines.append(f".meas tran ty when v({sc.y})={b.vh:g} cross=last")
    lines.append(f".meas tran tn when {n}={v_res:g} cross=last")
    lines.append(f".meas tran nlate find {n} at={_t(t_stop - 0.1 * settle_s)}")
    # nend: the node's last value; this .meas only names it for spice.run (it fails when a
    # stop fires before tstop), the `print nend` below gives the value in either case
    lines.append(f".meas tran nend find {n} at={_t(t_stop - 1e-12)}")
    # stop once the node is within 5 % of a rail for good: the flipped rail at any
    # time, the kept rail from NOFLIP_GUARD after Y (it has left that rail by then
    # if it is going to hover: a metastable node sits between the rails)
    t_guard = T0 + max(skew, 0.0) + NOFLIP_GUARD
    flip_c, keep_c = (f"gt {hi:g}", f"lt {lo:g}") if rises else (f"lt {lo:g}", f"gt {hi:g}")
    lines += [".control", f"stop when {n} {flip_c}", f"stop when time gt {_t(t_guard)} when {n} {keep_c}",
              # `tran` here, no .tran card: `ngspice -b` runs a deck's .tran again after the
              # .control block, from the first run's end state (measured: a second, different
              # transient per probe, whose .meas results were the ones read)
              f"tran 1p {_t(t_stop)} 0 {b.tmax:g}", f"let nend = {n}[length({n})-1]", "print nend",
              "let tend = time[length(time)-1]", "print tend", ".endc"]
    return "\n".join(lines) + "\n"
