"""`zicel tau`: metastability resolution time constant tau and the MTBF terms of
the paper's equation (1), by bisection on the extracted (R+C) netlist.

    MTBF = exp(t_s / tau) / (t_w * f_c * f_d)

Bench (deck()): the DUT's Magic R+C netlist (build/pex/CELL/CELL_rc.spice,
made by `zicel pex` and extracted here if missing); every input is driven from
an ideal PWL source (EDGE) through two INV_1 of the library (their R+C
netlist), so the DUT sees real edges; the state output Q drives four INV_1
(FO4). The kit latch sg13g2_dlhq_1 runs on the same bench with the kit's
schematic netlist, sg13g2_inv_1 drivers / loads and the sg13_lv models.

Race (scenario()): found from the table's `logic`: a memory state (Q = q0)
and two inputs X, Y such that X alone makes Q flip (set) and Y, changing
after X, takes the set away again (preferably into a hold vector), while Y
first keeps Q = q0. For a two-input C-element: A = 0, B = 1, Q = 0; A rises
at T0, B falls at T0 + skew. Small skew: Q stays 0; large skew: Q rises.
The kit latch: D = 0, GATE = 1 (transparent), D rises, GATE closes.
A hold memory state is entered from a defining vector at T_PRE (the DC
operating point is taken there), the race starts at T0.

Balance (coarse() then bisect()): the skew at which Q balances, bracketed
by parallel batches of K probes. A coarse stage with loose options
(COARSE_OPTIONS, ~15x cheaper per probe) brackets it to COARSE_PREC; the
tight stage starts from that bracket widened by COARSE_MARGIN (both ends
re-simulated with the tight options; widened x10 if they disagree). Plain
round: K skews evenly inside the bracket narrow it K+1-fold. Below
GUIDE_BELOW the probes are placed by the resolution law instead (predict():
the s* that makes t_res of the nearest flip-side probes linear in
ln(s - s*), probes at s* +- delta, +- 3 delta ...); the bracket, not the
model, is the result, so a poor prediction costs a round, never accuracy.
Stop when the bracket is <= PREC (1e-19 s; the issue asks 1e-18 s). Each
probe's outcome is the balance node's side at the end (the run stops as soon
as it is within 5 % of the flipped rail; a probe not within 10 % of a rail at
tstop is rerun with twice the settling time). A probe whose transient ngspice
ended early ("Timestep too small": neither tstop nor a stop condition
reached) has no outcome: it raises SimFailed (its end state once read as "kept"
and failed the option check). Monotone: no kept skew above
the bracket; where the outcome is not (the simulator's noise near the
balance: C3_CSU_INV at ss kept at a skew 4.4e-19 s above one that flipped
with max step 10 ps; monotone with 5 ps), or where a probe failed, the tight
stage runs again with the maximum step halved, down to MIN_TMAX; a bench
still not monotone is reported below the acceptance, one still failing is an error.

Balance node (balance_node()): the node whose escape is timed. Q itself in
STD cells (Q is in the storage loop); in INV cells and the kit latch the
input of Q's output inverter (the paper's P): the loop is isolated from Q
there, and Q = NOT(P) need not hover near VDD/2. Measured on C2_CMA_INV at
tt: P hovers at 1.32 V for up to 2.5 ns while Q creeps from 0.5 V to 2.97 V
(its DC level for that P), so Q's VDD/2 crossing came ~0.5 ns after the race
at any d, and Q's 90 % crossing followed Q's creep, not P's escape (the
slope of that t_res fell from 96 ps to 64 ps per e-fold of d as d went from
1e-13 s to 1e-18 s; timed on P the slope is 130 ps over 1e-16 .. 3e-11 s;
measured during development with max step 20 ps).

Sweep: skews at log-spaced distances d above the balance point (on the side
where Q flips; grid points already covered by a flip-side bisection probe
reuse it); resolution time t_res = the balance node's last crossing of 90 %
of VDD (10 % when it falls) minus the later input's VDD/2 crossing (both at
the DUT pins). Not its VDD/2 crossing: the metastable level can lie on
either side of VDD/2 (P's 1.32 V above), so the last VDD/2 crossing can come
on the way into the hover. The 90 % level adds a constant (the node's last
10 % of swing) to t_res: tau is the same, the intercept (hence g_tv and t_w)
refers to the node reaching a valid level.

Fit (fit()): t_res = c - tau * ln(d / 1 s) over the widest contiguous run of
points (>= FIT_MIN points) with R^2 >= FIT_R2 and every residual <=
FIT_RESID * tau: below the numerical floor (d ~ 1e-20 s) t_res stops
growing, above ~1e-12 s the normal propagation delay takes over; both ends
fall out of the run.

Terms (terms()):
    tau   the slope (s)
    v_e   escape voltage: the paper's ~0.3 V at 1 V, i.e. 0.3 * VDD (the
          circuit's trip points and swing scale with the supply)
    g_tv  voltage-time gain of the balance node, V/s: the initial imbalance
          dV0 = g_tv * d that resolves to v_e in t_res = tau ln(v_e / dV0);
          from the fit, g_tv = v_e * exp(-c / tau)
    t_w   the window of skew (both sides of the balance point) that fails at
          t_s = 0: 2 v_e / g_tv = 2 exp(c / tau) (s). Equation (1) prints
          t_w = g_tv / (2 v_e), a time only if g_tv is read as its inverse
          (s/V); we keep g_tv in V/s as Table I does and t_w as a time.
    MTBF  for the example T_S, F_C, F_D below (t_s counted from the later
          input's VDD/2 crossing, like t_res).

Simulator options (OPTIONS): reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V,
chgtol 1e-18 C, maximum step TMAX; check_options() repeats the measurement
with TMAX / 2 and with reltol / 10 (reports/tau.md records the differences).
With a 0 V source for VSS, reltol 1e-8 or abstol 1e-17 stopped ngspice with
"timestep too small" at the first source corner (why VSS is ground: deck()).

Cache: every probe is a JSON in build/tau/points/CELL_CORNER[TAG]/KEY.json,
KEY = sha256 of the full deck text (cell, corner, netlists, skew, options,
stop time, and the content key of the kit's models and ngspice, zicel.kit.models_key); a measurement in build/tau/CELL_CORNER[TAG].json. A tagged
measurement (the option check, the tests) has its own probe cache. Decks and logs of a
probe go to build/sim/tau/CELL_CORNER[TAG]/ (concurrent measurements of one cell
run the same coarse decks) and are deleted after a clean run.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cells_mod
from . import kit, netlist, pex, spice, tools, verilog
from .cells import Cell
from .errors import ZicelError

# --- bench constants ----------------------------------------------------------------
EDGE = 100e-12          # s, ideal source edge before the two driver inverters
T_PRE = 0.1e-9          # s, defining vector -> memory state
T0 = 1.2e-9             # s, X changes (the race starts)
SETTLE = {"tt": 6e-9, "ss": 12e-9, "ff": 5e-9}   # s after T0 (doubled while a probe is unsettled)
SETTLE_MAX = 64e-9
FANOUT = 4
GND = "0"               # VSS of every instance: ground itself, no 0 V source (see deck())
RES_LEVEL = 0.9         # resolved: the balance node's last crossing of 90 % of VDD (10 % when it falls)
NOFLIP_GUARD = 1e-9     # s after Y from which the balance node back at its kept rail ends the run
OPTIONS = {"reltol": 1e-6, "abstol": 1e-15, "vntol": 1e-9, "chgtol": 1e-18}
TMAX = 10e-12           # s, maximum time step (20 ps: t_res of C2_CMA_INV tt jitters by 10-20 ps near 1e-16 s)
BRACKET = (-0.5e-9, 2.0e-9)   # s, starting skew bracket (Y - X at the sources)
PREC = 1e-19            # s, final bracket width
GUIDE_BELOW = 1e-12     # s, bracket width from which the probes are placed by predict()
MIN_TMAX = TMAX / 4     # the maximum step is halved while the outcome is not monotone, down to this
# first stage: the same bracketing with loose options (about 15x cheaper per probe)
# down to COARSE_PREC; the tight stage starts from that bracket widened by COARSE_MARGIN
COARSE_OPTIONS = {"reltol": 1e-4, "abstol": 1e-13, "vntol": 1e-7}
COARSE_PREC = 1e-12
COARSE_MARGIN = 5e-12
DECADES = (-18.0, -10.0)      # sweep: log10 of the distance from the balance point
PER_DECADE = 2
FIT_MIN = 5
FIT_R2 = 0.999
FIT_RESID = 0.1         # max |residual| in units of tau
# MTBF example (3.3 V domain handshake): settling time, sampling and data rates
T_S = 5e-9
F_C = 100e6
F_D = 10e6
V_E_FRACTION = 0.3      # the paper's ~0.3 V at 1 V

KIT_LATCH = "sg13g2_dlhq_1"
KIT_INV = "sg13g2_inv_1"
KIT_CORNERS = {"tt": spice.Corner("tt", "mos_tt", 1.2, 27.0), "ss": spice.Corner("ss", "mos_ss", 1.08, 125.0)}
NOT_PORTABLE = "not portable: SG13G2 has no low-Vt thick-oxide device"

_SLOTS = threading.BoundedSemaphore(tools.jobs())   # ngspice processes at once (one thread each)


# --- race scenario ------------------------------------------------------------------
@dataclass(frozen=True)
class Scenario:
    q: str                 # the state output observed
    q0: int                # its value in the memory state
    pre: tuple             # ((pin, value), ...) at t = 0 (defines Q = q0)
    start: tuple           # ((pin, value), ...) the memory state from T_PRE
    x: str                 # changes at T0
    y: str                 # changes at T0 + skew

    def describe(self) -> str:
        st = dict(self.start)
        arrow = lambda p: "rises" if st[p] == 0 else "falls"
        mem = ", ".join(f"{p}={v}" for p, v in self.start)
        return (f"from {mem}, {self.q}={self.q0}: {self.x} {arrow(self.x)} while {self.y} {arrow(self.y)}"
                f" ({self.q} {'rises' if self.q0 == 0 else 'falls'} if {self.y} is late enough)")


def scenario(cell: Cell) -> Scenario:
    """The race described in the module docstring, found from the table's logic."""
    funcs = {p: f for p, f in verilog.functions(cell).items() if isinstance(f, verilog.State)}
    if not funcs:
        raise ZicelError(f"{cell.name}: no state-holding output in its logic; tau is for C-elements")
    q = "Q" if "Q" in funcs else sorted(funcs)[0]
    st = funcs[q]
    ins = cell.inputs
    n = len(ins)

    def vals(v):
        return {ins[i]: (v >> (n - 1 - i)) & 1 for i in range(n)}

    def flip(v, pin):
        return v ^ (1 << (n - 1 - ins.index(pin)))

    def act(v):  # 1 set, 0 reset, None hold
        d = vals(v)
        if verilog.evaluate(st.reset, d):
            return 0
        if verilog.evaluate(st.set, d):
            return 1
        return None

    best = None
    for v0, q0 in itertools.product(range(2 ** n), (0, 1)):
        a0 = act(v0)
        if a0 is not None and a0 != q0:
            continue
        if a0 is None:   # a hold state: enter it from the nearest vector that defines q0,
            # all inputs that differ changing at once: no vector in between may flip Q
            def safe(v):
                diff = v ^ v0
                subs = [m for m in range(diff + 1) if m & diff == m]
                return all(act(v0 ^ m) != 1 - q0 for m in subs)
            cand = [v for v in range(2 ** n) if act(v) == q0 and safe(v)]
            if not cand:
                continue
            pre = min(cand, key=lambda v: (bin(v ^ v0).count("1"), v))
        else:
            pre = v0
        for x, y in itertools.permutations(ins, 2):
            v1 = flip(v0, x)
            if act(v1) != 1 - q0:
                continue
            v2 = flip(v1, y)
            if act(v2) == 1 - q0:
                continue
            vy = flip(v0, y)
            if act(vy) == 1 - q0 or act(v2) == 1 - q0:
                continue
            key = (act(v2) is not None, q0, ins.index(x), ins.index(y), bin(pre ^ v0).count("1"), v0)
            if best is None or key < best[0]:
                best = (key, Scenario(q, q0, tuple(vals(pre).items()), tuple(vals(v0).items()), x, y))
    if best is None:
        raise ZicelError(f"{cell.name}: no two-input race that can leave {q} metastable in its logic")
    return best[1]


KIT_SCENARIO = Scenario("Q", 0, (("D", 0), ("GATE", 1)), (("D", 0), ("GATE", 1)), "D", "GATE")


# --- bench --------------------------------------------------------------------------
@dataclass
class Bench:
    name: str
    corner: spice.Corner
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
    tag: str = ""            # the measurement's tag: its own probe cache (independent runs share nothing)
    options: dict = field(default_factory=lambda: dict(OPTIONS))
    tmax: float = TMAX

    @property
    def vh(self) -> float:
        return self.corner.vdd / 2

    def netlist_hash(self) -> str:
        return hashlib.sha256(self.subckts.encode()).hexdigest()[:16]

    def inv(self, inst: str, a: str, y: str) -> str:
        conn = {"A": a, "Y": y, "VDD": "VDD", "VSS": GND}
        return f"{inst} {' '.join(conn[p] for p in self.drv_order)} {self.driver}"


def kit_spice() -> Path:
    p = tools.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not p.exists():
        raise ZicelError(f"{p} missing: the kit's standard-cell spice netlist")
    return p


def kit_subckt(name: str) -> str:
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", kit_spice().read_text(), re.M | re.S | re.I)
    if not m:
        raise ZicelError(f"{kit_spice()}: no .subckt {name}")
    return m.group(0)


def _ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise ZicelError(f"no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


def bench(cell_name: str, corner_name: str, say=print) -> Bench:
    if cell_name == KIT_LATCH:
        if corner_name not in KIT_CORNERS:
            raise ZicelError(f"{KIT_LATCH}: corners {', '.join(KIT_CORNERS)} (1.2 V tt 27 C, 1.08 V ss 125 C)")
        text = kit_subckt(KIT_LATCH) + kit_subckt(KIT_INV)
        return Bench(KIT_LATCH, KIT_CORNERS[corner_name], "cornerMOSlv.lib", text, _ports(text, KIT_LATCH),
                     KIT_INV, _ports(text, KIT_INV), KIT_SCENARIO, ["D", "GATE"],
                     *balance_node(text, KIT_LATCH, "Q", ["D", "GATE"]), kind="kit")
    cell = cells_mod.get(cell_name)
    sc = scenario(cell)
    c = spice.corner(corner_name)
    pex.ensure_extracted([cells_mod.get("INV_1"), cells_mod.get(cell_name)], say)
    text = pex.rc_path("INV_1").read_text() + pex.rc_path(cell_name).read_text()
    ports = _ports(text, cell_name)
    if ports != netlist.ports(cell):
        raise ZicelError(f"{pex.rc_path(cell_name)}: ports {' '.join(ports)}, table {' '.join(netlist.ports(cell))}")
    return Bench(cell_name, c, "cornerMOShv.lib", text, ports, "INV_1", _ports(text, "INV_1"), sc,
                 cell.inputs, *balance_node(text, cell_name, sc.q, cell.inputs))


def _base(net: str) -> str:
    """Magic's R+C terminal node Q.t3 / P.n0 -> the net Q / P."""
    return re.sub(r"\.[tn]\d+$", "", net)


def balance_node(text: str, name: str, q: str, inputs: list[str]) -> tuple[str, bool]:
    """The node whose escape from the metastable level is timed: Q itself when Q
    is in the storage loop (it drives a gate in the cell: STD cells); else the
    input of the inverter that drives Q (INV cells, the kit latch: the loop is
    isolated from Q, and Q = NOT(node) can sit near a rail while the node still
    hovers, so Q's crossings do not time the escape). -> (deck path, follows Q)."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    devs = [ln.split() for ln in m.group(0).splitlines()[1:] if ln[:1] in "XxMm"]
    devs = [t for t in devs if len(t) > 5 and "mos" in t[5]]          # d g s b model
    if any(_base(t[2]) == q for t in devs):
        return q, True
    drivers = [t for t in devs if q in (_base(t[1]), _base(t[3]))]
    gates = {_base(t[2]) for t in drivers}
    if len(gates) != 1 or gates & set(inputs) or {_base(t[1]) for t in drivers} | {_base(t[3]) for t in drivers} \
            != {q, "VDD", "VSS"}:
        raise ZicelError(f"{name}: {q} is neither in the storage loop nor driven by one inverter; "
                         "no balance node to observe")
    return f"xdut.{drivers[0][2]}", False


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
    opts = " ".join(f"{k}={v:g}" for k, v in b.options.items())
    lines = [f"* tau race {b.name} corner {c.name}: {sc.describe()}; skew {skew!r}",
             f"* kit models {kit.models_key()[:16]}",   # part of the probe cache key (probe())
             f".lib {b.lib} {c.section}", f".temp {c.temp}", f".option {opts}",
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


# --- probes -------------------------------------------------------------------------
def _points_dir(b: Bench) -> Path:
    return tools.build("tau", "points", f"{b.name}_{b.corner.name}{b.tag}", ".keep").parent


def probe(b: Bench, skew: float, stats: dict | None = None) -> dict:
    """One race at SKEW -> {skew, flipped, settled, tx, ty, tn, t_res, nend, sim_s, cached}.
    Reruns with twice the settling time while the balance node has not settled."""
    s = settle(b)
    while True:
        text = deck(b, skew, s)
        key = hashlib.sha256(text.encode()).hexdigest()[:24]
        cache = _points_dir(b) / f"{key}.json"
        if cache.exists():
            res = json.loads(cache.read_text())
            res["cached"] = True
        else:
            folder = spice.workdir("tau", f"{b.name}_{b.corner.name}{b.tag}")
            name = f"p_{key}"
            t0 = time.time()
            with _SLOTS:
                try:
                    meas = spice.run(text, name, folder, timeout=7200)
                except spice.Aborted as e:
                    raise SimFailed(f"{b.name} {b.corner.name}: probe at skew {skew!r} (max step {b.tmax:g} s): {e}") from e
            dt = time.time() - t0
            vdd = b.corner.vdd
            nend, nlate = meas.get("nend"), meas.get("nlate")
            if nend is None:
                raise ZicelError(f"{b.name} {b.corner.name}: probe at skew {skew!r} measured no {b.node}; "
                                 f"see {folder / name}.log")
            _check_finished(b, skew, folder / f"{name}.log", tstop(skew, s))
            flipped = (nend > b.vh) == node_rises(b)
            stopped = min(nend, vdd - nend) <= 0.05 * vdd   # a stop condition fired
            settled = stopped or (min(nend, vdd - nend) <= 0.1 * vdd and nlate is not None
                                  and abs(nend - nlate) <= 0.01 * vdd)
            tx, ty, tn = meas.get("tx"), meas.get("ty"), meas.get("tn")
            t_res = (tn - max(tx, ty)) if (flipped and None not in (tx, ty, tn)) else None
            res = {"cell": b.name, "corner": b.corner.name, "netlist": b.netlist_hash(), "skew": skew,
                   "options": b.options, "tmax": b.tmax, "settle": s, "node": b.node, "flipped": flipped,
                   "settled": settled, "tx": tx, "ty": ty, "tn": tn, "t_res": t_res, "nend": nend,
                   "sim_s": round(dt, 2)}
            tools.write_atomic(cache, json.dumps(res, indent=1))
            for ext in (".sp", ".log"):
                (folder / f"{name}{ext}").unlink(missing_ok=True)
            res["cached"] = False
        if stats is not None:
            with _STATS_LOCK:
                stats["sims"] += 1
                stats["new"] += 0 if res["cached"] else 1
                stats["sim_s"] += res["sim_s"]
        if res["settled"] or s * 2 > SETTLE_MAX:
            return res
        s *= 2


_STATS_LOCK = threading.Lock()


class SimFailed(ZicelError):
    """ngspice ended a probe's transient early: no outcome (measure() halves the step)."""


class BracketError(ZicelError):
    """The bracket's ends do not keep / flip Q."""


def _check_finished(b: Bench, skew: float, log: Path, t_stop: float) -> None:
    """The transient ran to tstop or ended on one of the deck's stop conditions;
    else the end state is no outcome (an abort is caught by spice.run already)."""
    text = log.read_text(errors="replace")
    m = re.search(r"^tend\s*=\s*(\S+)", text, re.M)
    end = float(m.group(1)) if m else None
    if end is not None and ("condition met: stop" in text or end >= t_stop * (1 - 1e-9)):
        return
    raise SimFailed(f"{b.name} {b.corner.name}: probe at skew {skew!r} (max step {b.tmax:g} s) ended at "
                    f"{end} s of {t_stop:.4g} s (no stop condition met); see {log}")


def batch(b: Bench, skews: list[float], stats: dict) -> list[dict]:
    """Probes in parallel (bounded by _SLOTS across every bench running)."""
    if not skews:
        return []
    with ThreadPoolExecutor(max_workers=len(skews)) as ex:
        return list(ex.map(lambda s: probe(b, s, stats), skews))


def predict(flips: list[tuple[float, float]], lo: float, hi: float, prec: float) -> float | None:
    """Balance skew s* from the flip-side probes nearest to it: the s* in (lo, hi)
    that makes t_res linear in ln(s - s*) (the resolution law), found by a
    search over ln(hi - s*); None with fewer than 3 points."""
    pts = sorted(flips)[:3]
    if len(pts) < 3 or hi <= lo:
        return None
    t = [v for _, v in pts]

    def r2(lnd):
        star = hi - math.exp(lnd)
        x = [math.log(u - star) for u, _ in pts]
        a, bb, q = linfit(x, t)
        return q if bb < 0 else -1.0

    a_, z_ = math.log(prec / 10), math.log(hi - lo)
    grid = [a_ + (z_ - a_) * i / 200 for i in range(201)]
    vals = [r2(g) for g in grid]
    i = max(range(len(grid)), key=lambda j: vals[j])
    if vals[i] < 0:
        return None
    a2, z2 = grid[max(0, i - 1)], grid[min(len(grid) - 1, i + 1)]
    for _ in range(60):   # golden section on the bracketing grid cell
        m1, m2 = a2 + 0.382 * (z2 - a2), a2 + 0.618 * (z2 - a2)
        if r2(m1) >= r2(m2):
            z2 = m2
        else:
            a2 = m1
    return hi - math.exp(0.5 * (a2 + z2))


def bisect(b: Bench, bracket=BRACKET, prec: float = PREC, k: int | None = None, stats: dict | None = None,
           guided: bool = True, say=print) -> dict:
    """Balance skew by bracketing in parallel batches of K probes; -> {lo, hi,
    balance, rounds, probes, monotone}.

    The bracket [lo, hi] is always the largest skew that keeps Q and the smallest
    that flips it. Plain round: K skews evenly inside (K+1-fold narrower).
    Guided round (bracket below GUIDE_BELOW, 3 flip-side probes): the probes go
    to predict() +- delta, +- 10 delta, ... with delta = rho (hi - prediction),
    rho starting at 0.01, divided by 10 after a round that narrowed the
    bracket more than 10-fold, kept after one that halved it, multiplied by 10
    otherwise (and then the next round is a plain one). The bracket is what converges; the model only places the
    probes, so a wrong prediction costs a round, never the result."""
    k = max(1, k or min(tools.jobs(), 4))
    stats = stats if stats is not None else new_stats()
    lo, hi = bracket
    ends = batch(b, [lo, hi], stats)
    if ends[0]["flipped"] or not ends[1]["flipped"]:
        raise BracketError(f"{b.name} {b.corner.name}: skew {lo:.3g} s must keep Q and {hi:.3g} s flip it "
                           f"(got {ends[0]['flipped']}, {ends[1]['flipped']}); widen the bracket")
    flips = [(hi, ends[1]["t_res"])] if ends[1]["t_res"] is not None else []
    keeps = [lo]
    rounds, probes, rho, plain_next = 0, 2, 0.01, False
    while hi - lo > prec:
        rounds += 1
        width = hi - lo
        pred = None if (not guided or plain_next or width > GUIDE_BELOW) else predict(flips, lo, hi, prec)
        if pred is not None and lo < pred < hi:
            delta = max(0.45 * prec, rho * (hi - pred))
            pts = []
            for j in range(k):
                off = delta * 10 ** (j // 2) * (1 if j % 2 else -1)
                pts.append(min(max(pred + off, lo + 0.01 * width), hi - 0.01 * width))
            pts = sorted(set(pts))
            how = f"guided, predicted {pred:.15e}"
        else:
            n = k
            while n > 1 and width / n <= prec:
                n -= 1
            pts = [lo + width * (i + 1) / (n + 1) for i in range(n)]
            how = "plain"
        res = batch(b, pts, stats)
        probes += len(pts)
        for sk, r in zip(pts, res):
            if r["flipped"]:
                if r["t_res"] is not None:
                    flips.append((sk, r["t_res"]))
                hi = min(hi, sk)
            else:
                keeps.append(sk)
                lo = max(lo, sk) if sk < hi else lo
        plain_next = False
        if pred is not None:
            if hi - lo < 0.1 * width:
                rho = max(rho / 10, 1e-9)
            elif hi - lo < 0.5 * width:
                pass
            else:
                rho, plain_next = min(rho * 10, 0.3), True
        say(f"  {b.name} {b.corner.name}: round {rounds:2d} ({len(pts)} probes, {how}) balance in "
            f"[{lo:.15e}, {hi:.15e}] s, width {hi - lo:.2e} s")
    flip_skews = [u for u, _ in flips]
    monotone = not any(kk > hi for kk in keeps) and all(u >= hi for u in flip_skews)
    return {"lo": lo, "hi": hi, "balance": 0.5 * (lo + hi), "rounds": rounds, "probes": probes,
            "monotone": monotone, "bracket": list(bracket), "guided": guided, "flips": sorted(flips)}


def distances(decades=DECADES, per_decade: int = PER_DECADE) -> list[float]:
    a, z = decades
    n = int(round((z - a) * per_decade))
    return [10 ** (a + i / per_decade) for i in range(n + 1)]


def new_stats() -> dict:
    return {"sims": 0, "new": 0, "sim_s": 0.0}


# --- fit ----------------------------------------------------------------------------
def linfit(x: list[float], y: list[float]) -> tuple[float, float, float]:
    """Least squares y = a + b x -> (a, b, R^2)."""
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((v - mx) ** 2 for v in x)
    sxy = sum((u - mx) * (v - my) for u, v in zip(x, y))
    syy = sum((v - my) ** 2 for v in y)
    bb = sxy / sxx
    a = my - bb * mx
    r2 = 1.0 - sum((v - a - bb * u) ** 2 for u, v in zip(x, y)) / syy if syy > 0 else 0.0
    return a, bb, r2


def fit(d: list[float], t: list[float], min_pts: int = FIT_MIN, r2_min: float = FIT_R2,
        resid: float = FIT_RESID) -> dict:
    """tau = -slope of t against ln d over the widest acceptable contiguous run
    (module docstring); -> {tau, c, r2, d_min, d_max, n, used, ok}."""
    pts = sorted((u, v) for u, v in zip(d, t) if u > 0 and v is not None)
    if len(pts) < min_pts:
        raise ZicelError(f"fit: {len(pts)} points, need >= {min_pts}")
    x = [math.log(u) for u, _ in pts]
    y = [v for _, v in pts]
    best = None
    for i in range(len(pts)):
        for j in range(i + min_pts, len(pts) + 1):
            a, bb, r2 = linfit(x[i:j], y[i:j])
            tau = -bb
            if tau <= 0:
                continue
            worst = max(abs(y[m] - a - bb * x[m]) for m in range(i, j))
            ok = r2 >= r2_min and worst <= resid * tau
            key = (ok, j - i if ok else 0, r2)
            if best is None or key > best[0]:
                best = (key, {"tau": tau, "c": a, "r2": r2, "d_min": pts[i][0], "d_max": pts[j - 1][0],
                              "n": j - i, "ok": ok, "max_resid": worst})
    if best is None:
        raise ZicelError("fit: resolution time never grows as the skew nears the balance point")
    return best[1]


def terms(f: dict, vdd: float, t_s: float = T_S, f_c: float = F_C, f_d: float = F_D) -> dict:
    tau, c = f["tau"], f["c"]
    v_e = V_E_FRACTION * vdd
    g_tv = v_e * math.exp(-c / tau)
    t_w = 2 * v_e / g_tv
    expo = t_s / tau
    log10_mtbf = expo / math.log(10) - math.log10(t_w * f_c * f_d)
    return {"tau": tau, "v_e": v_e, "g_tv": g_tv, "t_w": t_w, "t_s": t_s, "f_c": f_c, "f_d": f_d,
            "log10_mtbf_s": log10_mtbf, "mtbf_years": 10 ** (log10_mtbf - math.log10(3.15576e7))}


# --- one measurement ------------------------------------------------------------------
def result_path(name: str, corner: str, tag: str = "") -> Path:
    return tools.build("tau", f"{name}_{corner}{tag}.json")


def coarse(b: Bench, bracket, k, stats, say=print) -> tuple[float, float]:
    """First stage: bracket the balance to COARSE_PREC with COARSE_OPTIONS."""
    from dataclasses import replace
    bc = replace(b, options=dict(COARSE_OPTIONS))
    r = bisect(bc, bracket, COARSE_PREC, k, stats, guided=False,
               say=lambda m: say(m.replace(": round", ": coarse round")))
    return r["lo"], r["hi"]


def measure(cell_name: str, corner: str, bracket=BRACKET, tmax: float = TMAX, k: int | None = None,
            decades=DECADES, per_decade: int = PER_DECADE, tag: str = "", prec: float = PREC,
            options: dict | None = None, say=print) -> dict:
    """Coarse stage, tight bisection, sweep, fit and terms for one cell at one
    corner; saved to build/tau/CELL_CORNER[TAG].json.

    Sweep: the log grid of distances (PER_DECADE per decade over DECADES) above
    the balance; a grid point that a flip-side bisection probe already covers
    (within a quarter of the grid step, in log) is not simulated again, the
    probe is used instead (its d measured from the final balance)."""
    t_start = time.time()
    b = bench(cell_name, corner, say)
    b.tmax = tmax
    b.options = dict(options or OPTIONS)
    b.tag = tag
    stats = new_stats()
    say(f"{b.name} {corner}: {b.sc.describe()}; bracket [{bracket[0]:.3g}, {bracket[1]:.3g}] s, "
        f"{k or min(tools.jobs(), 4)} probes per round")
    cstats = new_stats()
    lo, hi = coarse(b, bracket, k, cstats, say)
    while True:
        # the tight stage again with the maximum step halved (down to MIN_TMAX) where the
        # outcome is not monotone in the skew (the simulator's noise) or ngspice aborted a probe
        try:
            bis = tight(b, (lo, hi), bracket, prec, k, stats, say)
            if bis["monotone"] or b.tmax / 2 < MIN_TMAX:
                break
            why = "outcome not monotone in the skew near the balance"
        except SimFailed as e:
            if b.tmax / 2 < MIN_TMAX:
                raise
            why = str(e)
        b.tmax /= 2
        say(f"  {b.name} {corner}: {why}; again with maximum step {b.tmax * 1e12:g} ps")
    bal = bis["balance"]
    step = 1.0 / per_decade
    have = [(u - bal, t) for u, t in bis["flips"]
            if u - bal >= 10 ** decades[0] * 0.5 and u - bal <= 10 ** decades[1] * 2]
    ds = [d for d in distances(decades, per_decade)
          if not any(abs(math.log10(h / d)) <= 0.25 * step for h, _ in have)]
    sw = batch(b, [bal + d for d in ds], stats)
    pts = [{"d": d, "t_res": r["t_res"], "settled": r["settled"], "from": "sweep"} for d, r in zip(ds, sw)]
    pts += [{"d": d, "t_res": t, "settled": True, "from": "bisection"} for d, t in have]
    pts.sort(key=lambda p: p["d"])
    good = [(p["d"], p["t_res"]) for p in pts if p["t_res"] is not None and p["settled"]]
    f = fit([u for u, _ in good], [v for _, v in good])
    res = {"cell": b.name, "corner": corner, "kind": b.kind, "vdd": b.corner.vdd, "temp": b.corner.temp, "node": b.node,
           "scenario": b.sc.describe(), "netlist": b.netlist_hash(), "options": b.options, "tmax": b.tmax,
           "bisection": bis, "sweep": pts, "fit": f, "terms": terms(f, b.corner.vdd),
           "coarse_sims": cstats["sims"], "sims": stats["sims"], "new_sims": stats["new"] + cstats["new"],
           "sim_s": round(stats["sim_s"] + cstats["sim_s"], 1)}
    path = result_path(b.name, corner, tag)
    wall = time.time() - t_start
    old = json.loads(path.read_text()) if path.exists() else {}
    # wall time of the run that simulated (a fully cached rerun keeps the first figure)
    res["wall_s"] = round(wall, 1) if res["new_sims"] or "wall_s" not in old else old["wall_s"]
    tools.write_atomic(path, json.dumps(res, indent=1))
    return res


def tight(b: Bench, coarse_bracket, bracket, prec, k, stats, say) -> dict:
    """The tight-option bisection from the coarse bracket widened by COARSE_MARGIN
    (x10 while its ends do not keep / flip), from BRACKET at last."""
    lo, hi = coarse_bracket
    margin = COARSE_MARGIN
    for _ in range(3):
        try:
            bis = bisect(b, (lo - margin, hi + margin), prec, k, stats, say=say)
            break
        except BracketError as e:
            say(f"  {b.name} {b.corner.name}: {e}; margin x10")
            margin *= 10
    else:
        bis = bisect(b, bracket, prec, k, stats, say=say)
    bis["coarse"] = [lo, hi]
    return bis


def _fmt_s(x: float) -> str:
    for unit, f in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15), ("as", 1e-18)):
        if abs(x) >= f:
            return f"{x / f:.4g} {unit}"
    return f"{x:.3g} s"


TERMS = {  # one line per printed term: what it is
    "balance": "skew (Y after X, at the sources) at which Q balances; the bracket is the precision",
    "fit": "distances d from the balance used for the fit (linear range), points, R^2, worst residual",
    "tau": "resolution time constant: -slope of t_res against ln d (t_res = c - tau ln d)",
    "c": "fit intercept, t_res at d = 1 s (t_res from the later input's VDD/2 to the balance node's 90 %)",
    "v_e": f"escape voltage: the paper's ~0.3 V at 1 V as {V_E_FRACTION} VDD (trip points and swing scale with VDD)",
    "g_tv": "voltage-time gain of the balance node, v_e exp(-c/tau): initial imbalance dV0 = g_tv d",
    "t_w": "failing skew window at t_s = 0: 2 v_e / g_tv = 2 exp(c/tau) (eq. (1) writes g_tv/(2 v_e), g_tv as s/V)",
    "MTBF": "exp(t_s/tau) / (t_w f_c f_d): t_s settling time after the later input, f_c, f_d input rates",
    "cost": "simulations (tight options + coarse stage; how many run now, not cached) and wall time",
}


def lines(res: dict) -> list[str]:
    f, t, bis = res["fit"], res["terms"], res["bisection"]
    ok = "" if f["ok"] else f"; BELOW the acceptance R^2 >= {FIT_R2}, residual <= {FIT_RESID} tau"
    val = {
        "balance": f"{bis['balance']:.15e} s (bracket {bis['hi'] - bis['lo']:.1e} s, {bis['rounds']} rounds"
                   f"{'' if bis['monotone'] else ', NOT monotone'})",
        "fit": f"d = {f['d_min']:.1e} .. {f['d_max']:.1e} s, {f['n']} points, R^2 = {f['r2']:.6f}, "
               f"max residual {f['max_resid'] / f['tau']:.3f} tau{ok}",
        "tau": _fmt_s(t["tau"]),
        "c": _fmt_s(f["c"]),
        "v_e": f"{t['v_e']:.3g} V",
        "g_tv": f"{t['g_tv']:.4g} V/s",
        "t_w": _fmt_s(t["t_w"]),
        "MTBF": f"{t['mtbf_years']:.3g} years (t_s = {_fmt_s(t['t_s'])}, f_c = {t['f_c'] / 1e6:g} MHz, "
                f"f_d = {t['f_d'] / 1e6:g} MHz)",
        "cost": f"{res['sims']} tight + {res['coarse_sims']} coarse simulations ({res['new_sims']} new), "
                f"{res['sim_s']:.0f} s of ngspice, wall {res['wall_s']:.0f} s",
    }
    return [f"{res['cell']} {res['corner']} ({res['vdd']:g} V, {res['temp']:g} C): {res['scenario']}; "
            f"balance node {res['node']}"] + [f"  {k:8s} {v:<44s} -- {TERMS[k]}" for k, v in val.items()]


def tau_cmd(cell_name: str, corners: list[str], say=print) -> list[str]:
    """`zicel tau CELL --corner C[,C]`: measure (cached), print the terms; `zicel tau all`:
    every C-element and the kit latch, reports/tau.md. Returns error lines."""
    if cell_name == "all":
        res = write_report(corners=[*CORNERS_REPORT, *(c for c in corners if c not in CORNERS_REPORT)], say=say)
        return [f"{n} {c}: {r.get('error', 'fit or bisection below acceptance')}"
                for (n, c), r in sorted(res.items()) if not accepted(r)]
    errs = []
    for corner in corners:
        try:
            res = measure(cell_name, corner, say=say)
        except ZicelError as e:
            errs.append(f"{cell_name} {corner}: {e}")
            continue
        for line in lines(res):
            say(line)
        if not accepted(res):
            errs.append(f"{cell_name} {corner}: fit or bisection below acceptance (see above)")
    return errs


def accepted(res: dict) -> bool:
    return "error" not in res and res["fit"]["ok"] and res["bisection"]["monotone"]


# --- option check -------------------------------------------------------------------
def check_options(cell_name: str = "C2_CMA_INV", corner: str = "tt", say=print) -> list[dict]:
    """The measurement again with the maximum step halved and with reltol / 10:
    balance, tau and t_w must not move (recorded in reports/tau.md)."""
    variants = [("reference", {}), (f"max step {TMAX / 2 * 1e12:g} ps", {"tmax": TMAX / 2, "tag": "_halfstep"}),
                (f"reltol {OPTIONS['reltol'] / 10:g}",
                 {"options": {**OPTIONS, "reltol": OPTIONS["reltol"] / 10}, "tag": "_reltol"})]
    with ThreadPoolExecutor(len(variants)) as ex:
        runs = list(ex.map(lambda v: measure(cell_name, corner, say=say, **v[1]), variants))
    out = [{"variant": name, "cell": cell_name, "corner": corner, "tmax": r["tmax"], "options": r["options"],
            "balance": r["bisection"]["balance"], "tau": r["terms"]["tau"], "t_w": r["terms"]["t_w"],
            "fit_ok": r["fit"]["ok"], "sims": r["sims"] + r["coarse_sims"], "sim_s": r["sim_s"]}
           for (name, _), r in zip(variants, runs)]
    tools.write_atomic(tools.build("tau", "check_options.json"), json.dumps(out, indent=1))
    return out


# --- report -------------------------------------------------------------------------
PAPER_TABLE_I = {  # 65 nm, Moreira et al., Table I: (tau ps, g_tv as printed)
    ("CMA", "STD"): (25.71, 12.0), ("CMA", "INV"): (14.83, 23.0), ("CMA", "LVT"): (12.36, 15.0),
    ("CMA", "2XW"): (11.49, 20.0), ("CMA", "ALL"): (9.63, 21.5),
    ("CSU", "STD"): (28.99, 22.0), ("CSU", "INV"): (18.70, 26.0), ("CSU", "LVT"): (15.57, 26.0),
    ("CSU", "2XW"): (14.23, 21.0), ("CSU", "ALL"): (12.06, 24.0),
    ("CVB", "STD"): (30.07, 11.0), ("CVB", "INV"): (21.19, 22.0), ("CVB", "LVT"): (17.86, 29.0),
    ("CVB", "2XW"): (17.80, 20.0), ("CVB", "ALL"): (16.68, 15.0),
    ("CMO", "STD"): (40.86, 13.0), ("CMO", "INV"): (18.20, 8.9), ("CMO", "LVT"): (15.01, 15.0),
    ("CMO", "2XW"): (11.94, 12.0), ("CMO", "ALL"): (9.96, 14.0),
}
MODS = ("STD", "INV", "2XW")
PAPER_TOPOS = ("C2_CMA", "C2_CSU", "C2_CVB", "C2_CMO")
CORNERS_REPORT = ("tt", "ss")
REPORT_CMD = "zicel tau all"


def c_elements() -> list[str]:
    """Every cell whose table has a state-holding (set/reset) output."""
    return [n for n in cells_mod.names() if verilog.is_state_holding(cells_mod.get(n))]


def topology(name: str) -> tuple[str, str]:
    """C2_CMA_INV -> ('C2_CMA', 'INV'); the modification is the last part when it is one of MODS."""
    parts = name.split("_")
    if parts[-1].upper() in MODS:
        return "_".join(parts[:-1]), parts[-1].upper()
    return name, ""


def measure_all(names: list[str], corners, say=print) -> dict:
    """Every (cell, corner) and the kit latch: jobs() benches at a time, 2 probes
    per bisection round each, the probes bounded by jobs() ngspice processes
    (so the slots stay busy while a bench waits for its round)."""
    jobs = [(n, c) for c in corners for n in names] + [(KIT_LATCH, c) for c in corners if c in KIT_CORNERS]
    out: dict = {}

    def one(job):
        n, c = job
        try:
            out[job] = measure(n, c, k=2, say=say)
            r = out[job]
            say(f"{n} {c}: tau {_ps(r['terms']['tau'])} ps, t_w {r['terms']['t_w'] * 1e12:.3g} ps, "
                f"R^2 {r['fit']['r2']:.5f} ({len(out)}/{len(jobs)} benches done)")
        except ZicelError as e:
            out[job] = {"cell": n, "corner": c, "error": str(e)}
            say(f"  {n} {c}: FAIL {e}")

    with ThreadPoolExecutor(max_workers=tools.jobs()) as ex:
        list(ex.map(one, jobs))
    return out


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _row(res: dict, topo: str, mod: str) -> str:
    if "error" in res:
        return f"| {res['cell']} | {topo} | {mod} | {res['corner']} | FAIL: {res['error']} |" + " - |" * 9
    f, t = res["fit"], res["terms"]
    flag = "" if accepted(res) else " (!)"
    node = res["node"].removeprefix("xdut.")
    if res["tmax"] != TMAX:
        node += f" (max step {res['tmax'] * 1e12:g} ps)"
    return (f"| {res['cell']} | {topo} | {mod} | {res['corner']} {res['vdd']:g} V {res['temp']:g} C | {node} | "
            f"{_ps(t['tau'])}{flag} | {f['d_min']:.1e} .. {f['d_max']:.1e} ({f['n']}) | {f['r2']:.5f} | "
            f"{t['g_tv']:.3g} | {t['t_w'] * 1e12:.3g} | {t['mtbf_years']:.2g} | "
            f"{res['sims']} + {res['coarse_sims']} | {res['sim_s'] / 60:.1f} | {res['wall_s'] / 60:.1f} |")


def write_report(corners=CORNERS_REPORT, cells=None, path: Path | None = None, say=print) -> dict:
    """Measure every C-element (or CELLS) at CORNERS beside the kit latch, check
    the options on C2_CMA_INV, write reports/tau.md; -> the results."""
    t0 = time.time()
    names = cells or c_elements()
    res = measure_all(names, corners, say)
    check = check_options(say=say) if "tt" in corners and "C2_CMA_INV" in names else None
    wall = time.time() - t0
    done = [r for r in res.values() if "error" not in r] + (check[1:] if check else [])
    n_sims = sum(r["sims"] + r.get("coarse_sims", 0) for r in done)
    sim_h = sum(r["sim_s"] for r in done) / 3600
    path = path or tools.REPORTS / "tau.md"
    L = ["# Metastability: tau and the MTBF terms of equation (1)", "",
         f"Regenerate: `{REPORT_CMD}`. Cost: {n_sims} simulations, {sim_h:.1f} h of ngspice summed over "
         f"processes; finished probes are cached in build/tau/points, "
         f"so a rerun simulates only what changed (this one: {wall / 60:.0f} min). "
         "One cell: `zicel tau CELL --corner tt` prints every term with a one-line explanation. "
         "Method, bench and options in detail: zicel/tau.py (docstring).", "",
         "## Method", "",
         "- Bench: the cell's Magic R+C netlist (`zicel pex`); every input from an ideal PWL source "
         f"({EDGE * 1e12:.0f} ps edge) through two INV_1 (their R+C netlist); Q loaded by four INV_1 (FO4). "
         "Kit latch: the kit's own spice netlist of sg13g2_dlhq_1 (schematic: the kit ships no parasitics), "
         "driven and loaded by sg13g2_inv_1, sg13_lv models (`cornerMOSlv.lib`, mos_tt 1.2 V 27 C, "
         "mos_ss 1.08 V 125 C).",
         "- Race: from a memory state input X changes at T0 and input Y, which takes X's set away, at T0 + skew "
         "(C-elements: A = 0, B = 1, Q = 0, A rises while B falls; kit latch: D rises while GATE closes).",
         "- Balance node (where the escape is timed): Q in STD cells (Q is in the storage loop); in INV cells and "
         "the kit latch the input of Q's output inverter (P; qint_b in the latch). Q is not timed there: it is "
         "a static function of P, and while P hovers Q can sit or creep anywhere between the rails (see the "
         "docstring of zicel/tau.py).",
         f"- Balance: the skew bracketed in parallel batches, a coarse stage (reltol 1e-4) to {COARSE_PREC:.0e} s, "
         f"then the tight options from that bracket +- {COARSE_MARGIN * 1e12:g} ps (ends re-simulated); below "
         f"{GUIDE_BELOW:.0e} s the probes are placed around the balance that the resolution law predicts from the "
         f"nearest flip-side probes; stop at a bracket <= {PREC:.0e} s. The bracket, not the prediction, is the "
         "result. Where the outcome is not monotone in the skew near the balance (the simulator's noise), the "
         f"bench is measured again with the maximum step halved (down to {MIN_TMAX * 1e12:g} ps; marked in the balance "
         "node column).",
         f"- Sweep: d = 1e{DECADES[0]:.0f} .. 1e{DECADES[1]:.0f} s above the balance, {PER_DECADE} per decade "
         "(a flip-side bisection probe near a grid point replaces it); t_res = the later input's VDD/2 crossing "
         f"to the balance node's last crossing of {RES_LEVEL:.0%} of its swing.",
         f"- Fit: t_res = c - tau ln(d / 1 s) over the widest contiguous run of >= {FIT_MIN} points with "
         f"R^2 >= {FIT_R2} and every residual <= {FIT_RESID} tau: this drops the numerical floor at small d "
         "(near the balance t_res jitters, by up to ~50 ps below 1e-16 s in C3_CSU_INV tt) and the plain propagation delay at large d. (!) marks a fit or "
         "bisection below that acceptance.",
         f"- Terms: v_e = {V_E_FRACTION} VDD (the paper's ~0.3 V at 1 V; trip points and swing scale with the "
         "supply: 0.99 V at 3.3 V, 0.9 V at 3.0 V); g_tv = v_e exp(-c / tau) in V/s (initial imbalance "
         "dV0 = g_tv d); t_w = 2 v_e / g_tv = 2 exp(c / tau), the failing skew window at t_s = 0, independent of "
         "v_e. Equation (1) prints t_w = g_tv / (2 v_e), a time only with g_tv read as s/V.",
         f"- MTBF example: t_s = {T_S * 1e9:g} ns after the later input's VDD/2 crossing, f_c = {F_C / 1e6:g} MHz, "
         f"f_d = {F_D / 1e6:g} MHz.",
         f"- ngspice: {', '.join(f'{k} {v:g}' for k, v in OPTIONS.items())}, maximum step {TMAX * 1e12:g} ps; "
         "a probe whose node is not within 10 % "
         "of a rail at the end is rerun with twice the settling time. VSS is the ground node (a 0 V source's "
         "branch current failed ngspice's convergence test at source corners: \"Timestep too small\"); a probe "
         "that ngspice ends early is an error, never an outcome, and the tight stage is run again with the "
         "maximum step halved.", ""]
    if check:
        ref = check[0]
        L += ["## Option check (C2_CMA_INV tt, full measurement per variant)", "",
              "| variant | balance (s) | balance shift (s) | tau (ps) | tau change | t_w (ps) | t_w change | sims |",
              "|---|---|---|---|---|---|---|---|"]
        for v in check:
            L.append(f"| {v['variant']} | {v['balance']:.15e} | {v['balance'] - ref['balance']:+.1e} | "
                     f"{_ps(v['tau'])}{'' if v['fit_ok'] else ' (!)'} | {v['tau'] / ref['tau'] - 1:+.2%} | "
                     f"{v['t_w'] * 1e12:.4g} | {v['t_w'] / ref['t_w'] - 1:+.2%} | {v['sims']} |")
        L += ["", "The balance itself moves with the options by more than the bracket (the numerical model's "
              "balance point is what is bracketed); tau and t_w are the results that must not move.", ""]
    L += ["## Results", "",
          "| cell | topology | mod | corner | balance node | tau (ps) | fit range d (s) (points) | R^2 | "
          "g_tv (V/s) | t_w (ps) | MTBF (years) | sims (tight + coarse) | ngspice (min) | wall (min) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = {m: i for i, m in enumerate(MODS)}
    key = lambda n: (topology(n)[0] not in PAPER_TOPOS, topology(n)[0], order.get(topology(n)[1], 9), n)
    for n in sorted(names, key=key):
        topo, mod = topology(n)
        L += [_row(res[(n, c)], topo, mod) for c in corners]
    topos = sorted({topology(n)[0] for n in names})
    L += [f"| {topo}_{mod.upper()} | {topo} | {mod} | - | {NOT_PORTABLE} |" + " - |" * 9
          for topo in topos if topo in PAPER_TOPOS for mod in ("LVt", "ALL")]
    L += [_row(res[(KIT_LATCH, c)], "kit latch", "-") for c in corners if (KIT_LATCH, c) in res]
    L += ["", f"Wall time: the run that simulated the bench, {tools.jobs()} benches sharing {tools.jobs()} ngspice "
          "processes (so it includes waiting); ngspice: the summed run time of its simulations; sims count every "
          "probe including reruns with a longer settling time.", "",
          "## Improvement per topology (tau ratio, lower is better)", "",
          "| topology | corner | tau STD (ps) | tau INV (ps) | tau 2XW (ps) | INV/STD | 2XW/INV |",
          "|---|---|---|---|---|---|---|"]
    for topo in [t for t in topos if t in PAPER_TOPOS]:
        for c in corners:
            taus = {m: r["terms"]["tau"] for m in MODS
                    if (r := res.get((f"{topo}_{m}", c))) and accepted(r)}
            cell = lambda m: _ps(taus[m]) if m in taus else "-"
            ratio = lambda a, b: f"{taus[a] / taus[b]:.2f}" if a in taus and b in taus else "-"
            L.append(f"| {topo} | {c} | {cell('STD')} | {cell('INV')} | {cell('2XW')} | "
                     f"{ratio('INV', 'STD')} | {ratio('2XW', 'INV')} |")
    L += ["", "## Context only: the paper's 65 nm Table I (1 V, MetaACE on post-layout netlists)", "",
          "Not a pass mark: another process, supply and tool. tau in ps, g_tv (V/s) as printed there.", "",
          "| topology | STD | INV | LVt | 2xW | ALL |", "|---|---|---|---|---|---|"]
    for topo in ("CMA", "CSU", "CVB", "CMO"):
        L.append(f"| {topo} | " + " | ".join(f"{PAPER_TABLE_I[(topo, m)][0]:.2f} ({PAPER_TABLE_I[(topo, m)][1]:g})"
                                           for m in ("STD", "INV", "LVT", "2XW", "ALL")) + " |")
    L += ["", "## Sweeps", ""]
    for (n, c), r in sorted(res.items()):
        if "error" in r:
            continue
        pts = ", ".join(f"{p['d']:.1e}: {p['t_res'] * 1e12:.0f}" if p["t_res"] is not None else f"{p['d']:.1e}: -"
                        for p in r["sweep"])
        L.append(f"- {n} {c}: balance {r['bisection']['balance']:.15e} s ({r['bisection']['rounds']} rounds); "
                 f"fit c = {r['fit']['c'] * 1e12:.0f} ps; t_res (ps) at d (s): {pts}.")
    tools.write_atomic(path, "\n".join(L) + "\n")
    say(f"tau: {path} ({len(res)} benches, {wall / 60:.1f} min)")
    return res
