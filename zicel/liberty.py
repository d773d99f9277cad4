"""`zicel lib`: NLDM Liberty of every cell from ngspice runs on the extracted
(Magic R+C) netlists; `zicel sta`: OpenSTA reads the result.

    write_lib(corner)          -> lib/zicel_hv_<corner name>.lib (committed)
    resim_check(corner, seed)  -> error lines (one arc per cell re-simulated off-grid)
    sta()                      -> error lines (OpenSTA on each lib + tests/cases/muller_ring.v)

Layout of this module:
  1. CONFIG: corners, slew / load axes, thresholds, settling windows, precision.
  2. Logic: arcs, sensitising states and leakage states DERIVED from the table's
     `logic` (zicel.verilog.functions: combinational expressions or
     {set, reset} state outputs), so a new C-element variant needs no code.
  3. Benches: one deck per (cell, load) that walks the cell through every
     arc at every slew in one transient (PWL sources, shortest paths between
     the sensitising states); a leakage walk + DC deck; one pin-capacitance deck.
     Each bench kind registers itself in BENCHES; characterise() runs the
     whole set of decks of all cells in one pool (tools.parallel, one ngspice
     thread per deck).
  4. Writer: deterministic text, numbers to SIGFIG significant digits.
  5. resim_check, sta.

Measurement conventions (also in each lib's header comment):
  delay 50 % in -> 50 % out; transition 20-80 %, input slews given 20-80 %
  (the ideal PWL ramp runs 0-100 % in slew / 0.6); internal energy from the
  VDD source over the step window, minus C_load * VDD^2 on a rising output
  (the energy that ends up in / passes through the load, which the tool books
  as switching power); pin capacitance = charge drawn from an ideal source
  during a slow (1 ns) edge / VDD, cross-checked by the charge through PINCAP_R
  from a fast step (a second copy, the same states); leakage = VDD *
  the DC supply current in each reachable state (C-only netlist).

Simulator settings (SPICE_OPTIONS, TSTEP) are checked against a tight
reference by accuracy() (reports/characterisation.md): chgtol 1e-16 lets the
truncation-error control see the fF nodes of these cells (the default 1e-14 C
hides them), after which reltol 1e-3 suffices.
"""
from __future__ import annotations

import itertools
import json
import math
import os
import random
import re
import resource
import subprocess
import time
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from . import cells as cells_mod
from . import geometry, pex, spice, tools, verilog
from .cells import Cell
from .errors import ZicelError
from .netlist import ports
from .spice import Corner
from .template import TEMPLATE

# --- 1. CONFIG -------------------------------------------------------------------
LIB_DIR = tools.ROOT / "lib"
LIBRARY = "zicel_hv"
# name used in the file name -> simulated corner. tt is simulated at 25 C (the
# file name's temperature and the kit's nominal), not zicel.spice's 27 C.
CORNERS = {
    "tt": ("tt_3p30V_25C", Corner("tt", "mos_tt", 3.3, 25.0)),
    "ss": ("ss_3p00V_125C", Corner("ss", "mos_ss", 3.0, 125.0)),
    "ff": ("ff_3p60V_m40C", Corner("ff", "mos_ff", 3.6, -40.0)),
}
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)          # ns, 20-80 %, every cell
LOADS_X1 = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)  # pF for drive 1; x drive for stronger cells
X1_PMOS_W = 1.41          # um of output PMOS that counts as drive 1 (INV_1's full P row)
MAX_TRANSITION = 2.0      # ns, every output: the largest slew of the table axis
SLEW_LO, SLEW_HI, MID = 0.2, 0.8, 0.5
SPICE_OPTIONS = "reltol=1e-3 trtol=1 chgtol=1e-16"   # see the module docstring: measured against a reference
TSTEP = 0.2e-9            # s, maximum time step of the timing and pin-capacitance decks
T0 = 0.2e-9               # s before the first step
WALK_SETTLE = 1.0e-9      # s after an unmeasured step that switches no output
SETTLE0 = 1.0e-9          # s after the ramp, plus SETTLE_PER_PF * load / drive
SETTLE_PER_PF = 40e-9     # s per pF per drive unit (x3, x9 windows on retry)
SETTLED = 0.02            # output within 2 % of its rail at the end of each step
PINCAP_SLEW = 1.0         # ns, slow edge of the charge method
PINCAP_LOAD = 0.01        # pF on each output during the pin-capacitance bench
PINCAP_R = 20e3           # ohm, the cross-check drives the pin through this
PINCAP_EDGE = 0.01        # ns, the cross-check's step
# Both methods integrate the charge of the same full transition (gate and Miller charge
# do not depend on the edge rate once the output has switched): they differ by the
# integration error of the simulator settings alone, at most the library settings'
# worst energy (charge) error against the reference, 1.97 % (lib --accuracy,
# reports/characterisation.md), in each of the two runs: 2 x 1.97 % -> 4 %.
PINCAP_AGREE = 0.04
# leakage DC: tight tolerances; itl1 lets Newton converge from the nodesets, not via
# gmin stepping, which forgets them (and then found the other state of C2_CVB_STD)
DC_ABSTOL = 1e-15         # A: DC currents are resolved to this; a smaller supply current is written as 0
DC_OPTIONS = f"reltol=1e-6 abstol={DC_ABSTOL:g} itl1=1000"
LEAK_WALK = 10e-9         # s per state of the leakage bench's walk (its nodes seed the DC states)
SIGFIG = 5
# A re-simulated point against the table: the table's bilinear interpolation error
# (worst 5.65 % at the grid-cell centres) plus the library settings' error against
# the reference (worst 7.46 %: a 38.5 ps delay of INV_1 off by 2.9 ps at a 2 ns slew;
# the two benches' time grids need not share it), both measured by
# `zicel lib --accuracy` (reports/characterisation.md): 13.11 % -> 13.5 %.
RESIM_TOL = 0.135


def lib_corner(name: str) -> tuple[str, Corner]:
    if name not in CORNERS:
        raise ZicelError(f"unknown corner {name!r}; use one of {', '.join(CORNERS)}")
    return CORNERS[name]


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"{LIBRARY}_{lib_corner(corner)[0]}.lib"


# --- 2. Logic --------------------------------------------------------------------
@dataclass(frozen=True)
class State:
    vec: tuple      # input values, in cell.inputs order
    qs: tuple       # state-output values, in Logic.state_outs order (None = unknown)


@dataclass(frozen=True)
class Arc:
    pin: str
    out: str
    in_rise: bool
    out_rise: bool
    pre: State      # state just before the input edge

    @property
    def key(self) -> str:
        return f"{self.pin}{'r' if self.in_rise else 'f'}_{self.out}{'r' if self.out_rise else 'f'}"


class Logic:
    """The table's logic as a state machine over single-input changes."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.inputs = cell.inputs
        self.funcs = verilog.functions(cell) if cell.outputs else {}
        self.state_outs = [o for o, f in self.funcs.items() if isinstance(f, verilog.State)]

    def env(self, vec) -> dict:
        return dict(zip(self.inputs, vec))

    def step(self, vec, qs) -> tuple:
        e = self.env(vec)
        return tuple(verilog.next_state(self.funcs[o], e, q) for o, q in zip(self.state_outs, qs))

    def outputs(self, s: State) -> dict:
        e = self.env(s.vec)
        out = {}
        for o, f in self.funcs.items():
            out[o] = s.qs[self.state_outs.index(o)] if isinstance(f, verilog.State) else verilog.evaluate(f, e)
        return out

    def initial(self) -> State:
        """First input vector (all 0 first) that determines every state output."""
        for vec in itertools.product((0, 1), repeat=len(self.inputs)):
            qs = self.step(vec, (None,) * len(self.state_outs))
            if None not in qs:
                return State(vec, qs)
        raise ZicelError(f"{self.cell.name}: no input vector sets or resets every state output")

    def flip(self, s: State, i: int) -> State:
        vec = list(s.vec)
        vec[i] ^= 1
        vec = tuple(vec)
        return State(vec, self.step(vec, s.qs))

    def reachable(self) -> list[State]:
        start = self.initial()
        seen, todo = {start}, deque([start])
        while todo:
            s = todo.popleft()
            for i in range(len(self.inputs)):
                n = self.flip(s, i)
                if n not in seen:
                    seen.add(n)
                    todo.append(n)
        return sorted(seen, key=lambda s: (s.vec, s.qs))

    def path(self, a: State, b: State) -> list[State]:
        """Shortest list of states after each single-input change from a to b."""
        if a == b:
            return []
        prev, todo = {a: None}, deque([a])
        while todo:
            s = todo.popleft()
            for i in range(len(self.inputs)):
                n = self.flip(s, i)
                if n not in prev:
                    prev[n] = s
                    if n == b:
                        out = [n]
                        while prev[out[-1]] != a:
                            out.append(prev[out[-1]])
                        return out[::-1]
                    todo.append(n)
        raise ZicelError(f"{self.cell.name}: state {b} unreachable from {a}")

    def arcs(self) -> list[Arc]:
        """One arc per (input, output, input edge, output edge) that exists. Of the
        sensitising states, the one with the most other inputs already at the
        input's new value (B high for A rising in a C-element), then the first."""
        cands: dict = {}
        for s in self.reachable():
            before = self.outputs(s)
            for i, pin in enumerate(self.inputs):
                n = self.flip(s, i)
                after = self.outputs(n)
                for o in self.funcs:
                    if before[o] != after[o] and after[o] is not None and before[o] is not None:
                        new = n.vec[i]
                        score = sum(1 for j, v in enumerate(s.vec) if j != i and v == new)
                        k = (pin, o, bool(new), bool(after[o]))
                        cands.setdefault(k, []).append((-score, s.vec, s.qs, s))
        arcs = []
        for (pin, o, ir, orise), lst in cands.items():
            arcs.append(Arc(pin, o, ir, orise, min(lst)[3]))
        order = {p: i for i, p in enumerate(self.cell.pins)}
        return sorted(arcs, key=lambda a: (order[a.out], order[a.pin], not a.out_rise, a.in_rise))

    def sense(self, pin: str, out: str) -> str:
        kinds = {a.in_rise == a.out_rise for a in self.arcs() if a.pin == pin and a.out == out}
        if kinds == {True}:
            return "positive_unate"
        if kinds == {False}:
            return "negative_unate"
        raise ZicelError(f"{self.cell.name}: {pin}->{out} is non-unate; the writer does not model that yet")

    def when(self, s: State) -> str:
        terms = [p if v else f"!{p}" for p, v in zip(self.inputs, s.vec)]
        terms += [o if q else f"!{o}" for o, q in zip(self.state_outs, s.qs)]
        return "&".join(terms)


def drive(cell: Cell) -> int:
    """Drive unit: output PMOS width / INV_1's, rounded to a power of two (>= 1)."""
    w = sum(d.w for d in cell.devices if d.type == "pmos" and (d.d in cell.outputs or d.s in cell.outputs))
    x = max(1.0, w / X1_PMOS_W)
    return 2 ** round(math.log2(x))


def loads(cell: Cell) -> tuple:
    k = drive(cell)
    return tuple(round(c * k, 6) for c in LOADS_X1)


# --- 3. Benches ------------------------------------------------------------------
# Cells from outside the library that the benches also run (zicel.compare: the
# kit's sg13g2_stdcell cells): name -> (netlist file, model file of the kit)
EXTERNAL: dict[str, tuple[Path, str]] = {}
MODELS = "cornerMOShv.lib"


def netlist_path(cell: Cell) -> Path:
    if cell.name in EXTERNAL:
        return EXTERNAL[cell.name][0]
    return pex.rc_path(cell.name)


def leak_netlist(cell: Cell) -> Path:
    if cell.name in EXTERNAL:
        return EXTERNAL[cell.name][0]
    return tools.BUILD / "pex" / cell.name / f"{cell.name}_c.spice"


def header(cell: Cell, c: Corner, options: str) -> str:
    """zicel.spice's header (models, temperature, options, supplies) for CELL's models."""
    h = spice.header(c, options)
    return h.replace(MODELS, EXTERNAL[cell.name][1], 1) if cell.name in EXTERNAL else h


def ensure_extracted(cell_list: list[Cell], say=print) -> None:
    """pex.ensure_extracted for our cells; an EXTERNAL cell brings its own netlist."""
    pex.ensure_extracted([c for c in cell_list if c.name not in EXTERNAL], say)


def node(pin: str) -> str:
    return f"n_{pin.lower()}"


def pwl(times_vals: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in times_vals) + ")"


def schedule(logic: Logic, targets: list[tuple[State, str | None, object]], start: State) -> list[tuple[State, object]]:
    """Steps (state after the step, tag or None) visiting each (pre-state, pin, tag):
    walk to the pre-state, then take the tagged step (with a pin: that input's
    edge; without: the visit itself is the tagged step)."""
    steps, cur = [], start
    for pre, pin, tag in targets:
        if pin is not None:
            for s in logic.path(cur, pre):
                steps.append((s, None))
            nxt = logic.flip(pre, logic.inputs.index(pin))
            steps.append((nxt, tag))
            cur = nxt
        else:
            p = logic.path(cur, pre)
            if not p:  # already there: leave and come back, so every visit is a step
                p = logic.path(cur, logic.flip(cur, 0)) + logic.path(logic.flip(cur, 0), pre)
            for s in p[:-1]:
                steps.append((s, None))
            steps.append((p[-1], tag))
            cur = p[-1]
    return steps


def sources(logic: Logic, start: State, steps, times, vdd: float, prefix: str = "V", nodes=node) -> list[str]:
    """One PWL source per input: step k starts at times[k][0] and ramps in times[k][1] (s)."""
    lines = []
    for i, pin in enumerate(logic.inputs):
        v = start.vec[i]
        pts = [(0.0, v * vdd)]
        for (s, _), (t, ramp) in zip(steps, times):
            if s.vec[i] != v:
                pts += [(t, v * vdd), (t + ramp, s.vec[i] * vdd)]
                v = s.vec[i]
        lines.append(f"{prefix}{pin} {nodes(pin)} 0 {pwl(pts)}")
    return lines


def uniform(n: int, t0: float, period: float, ramp: float) -> list[tuple[float, float]]:
    return [(t0 + k * period, ramp) for k in range(n)]


def deck_head(cell: Cell, c: Corner, options: str | None = None) -> str:
    return (f"* zicel lib: {cell.name}\n" + header(cell, c, options or SPICE_OPTIONS)
            + f".include {netlist_path(cell)}\n")


def dut(cell: Cell, name: str = "XDUT", nodes=node) -> str:
    return f"{name} " + " ".join(p if p in ("VDD", "VSS") else nodes(p) for p in ports(cell)) + f" {cell.name}"


BENCHES = {}


def bench(name):
    def deco(cls):
        BENCHES[name] = cls
        return cls
    return deco


@dataclass
class Job:
    """One ngspice deck: its text, where it runs, how to read its results."""
    cell: str
    kind: str
    name: str
    deck: str
    parse: object           # (meas dict) -> list of records, or the next Job to run (a second deck)
    retry: object = None    # () -> Job with longer windows, when settling failed


def settle(load_pf: float, k: int) -> float:
    """Time (s) an output driving LOAD_PF at drive K gets after its input ramp."""
    return SETTLE0 + SETTLE_PER_PF * load_pf / k


def ramp_of(slew_ns: float) -> float:
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


@bench("timing")
class TimingBench:
    """One transient per (cell, load): for each slew, every arc of the cell in
    turn. A measured step ramps its input in the slew and lasts the ramp +
    settle(load); the unmeasured steps that walk the cell to the next arc's
    state use the fastest ramp and, when no output switches, only WALK_SETTLE.
    Per arc: delay, output transition, energy from VDD, output at the step's end."""

    @staticmethod
    def job(cell: Cell, c: Corner, load: float, slews=SLEWS, scale: float = 1.0, tag: str = "",
            sim: tuple[str, float] | None = None) -> Job:
        """SIM: (ngspice options, maximum step) instead of (SPICE_OPTIONS, TSTEP)."""
        options, tstep = sim or (SPICE_OPTIONS, TSTEP)
        logic = Logic(cell)
        arcs = logic.arcs()
        vdd = c.vdd
        start = logic.initial()
        steps = schedule(logic, [(a.pre, a.pin, (i, a)) for i in range(len(slews)) for a in arcs], start)
        times, t, prev = [], T0, start
        for s, tg in steps:
            if tg is not None:
                r = ramp_of(slews[tg[0]])
                w = r + settle(load, drive(cell)) * scale
            else:
                r = ramp_of(SLEWS[0])
                w = r + (settle(load, drive(cell)) * scale if logic.outputs(s) != logic.outputs(prev) else WALK_SETTLE)
            times.append((t, r, w))
            t += w
            prev = s
        lines = [deck_head(cell, c, options).rstrip(), dut(cell)]
        lines += sources(logic, start, steps, [x[:2] for x in times], vdd)
        for o in cell.outputs:
            lines.append(f"CL_{o} {node(o)} 0 {load * 1e-12:.6e}")
        lines.append(f".tran {tstep:.3e} {t:.6e}")
        for (s, tg), (t, r, w) in zip(steps, times):
            if tg is None:
                continue
            i, a = tg
            ie, oe = ("rise" if a.in_rise else "fall"), ("rise" if a.out_rise else "fall")
            lo, hi = (SLEW_LO, SLEW_HI) if a.out_rise else (SLEW_HI, SLEW_LO)
            n = f"{a.key.lower()}_{i}"
            lines += [
                f".meas tran d_{n} trig v({node(a.pin)}) val={MID * vdd} td={t:.6e} {ie}=1"
                f" targ v({node(a.out)}) val={MID * vdd} td={t:.6e} {oe}=1",
                f".meas tran t_{n} trig v({node(a.out)}) val={lo * vdd} td={t:.6e} {oe}=1"
                f" targ v({node(a.out)}) val={hi * vdd} td={t:.6e} {oe}=1",
                f".meas tran e_{n} integ i(VDD) from={t:.6e} to={t + w:.6e}",
                f".meas tran s_{n} find v({node(a.out)}) at={t + w * 0.999:.6e}",
            ]

        def parse(m: dict) -> list:
            out = []
            for i, slew in enumerate(slews):
                res = {}
                for a in arcs:
                    n = f"{a.key.lower()}_{i}"
                    if any(f"{x}_{n}" not in m for x in "dtes"):
                        return [{"error": f"measurement {n} missing"}]
                    if abs(m[f"s_{n}"] - (vdd if a.out_rise else 0.0)) > SETTLED * vdd:
                        return [{"error": "unsettled"}]
                    e = -vdd * m[f"e_{n}"]
                    if a.out_rise:
                        e -= load * 1e-12 * vdd * vdd
                    res[a.key] = {"delay": m[f"d_{n}"] * 1e9, "trans": m[f"t_{n}"] * 1e9, "energy": e * 1e12}
                out.append({"slew": slew, "load": load, "arcs": res})
            return out

        name = f"t_{load:g}{tag}".replace(".", "p")
        deck = "\n".join(lines) + "\n"
        retry = (lambda: TimingBench.job(cell, c, load, slews, scale * 3, tag, sim)) if scale < 9 else None
        return Job(cell.name, "timing", name, deck, parse, retry)

    @staticmethod
    def jobs(cell: Cell, c: Corner) -> list[Job]:
        if not Logic(cell).arcs():
            return []
        return [TimingBench.job(cell, c, l) for l in loads(cell)]


def internal_nets(path: Path, name: str) -> list[str]:
    """Nets of subcircuit NAME in PATH that are not its ports (device and C terminals)."""
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ZicelError(f"{path}: no .subckt {name}")
    ports = set(m.group(1).split())
    nets = set()
    for ln in m.group(2).splitlines():
        t = ln.split()
        if t and t[0][0] in "XxCcRr":
            nets.update(t[1:5] if t[0][0] in "Xx" else t[1:3])
    return sorted(nets - ports - {"0"})


@bench("leakage")
class LeakageBench:
    """Leakage = VDD x the DC supply current in each reachable state, on the
    C-only netlist (CELL_c.spice): DC currents do not depend on wire
    resistance, and the milliohm wire resistors of the R+C netlist bury
    sub-pA currents in float rounding (KCL over the sources then misses by
    ~0.4 pA). The DC solution is the infinite-time limit of a hold; a
    transient hold is not (at tt high-impedance nodes still move after 20 us).
    Two runs: a transient walks the cell through every state (LEAK_WALK per
    state) and records every node; then one DC deck holds one copy of the cell
    per state, each with its own supply, its nodes .nodeset to those records
    (selecting the stored state of a C-element), and checks that every
    output settled at its logic value."""

    @staticmethod
    def jobs(cell: Cell, c: Corner) -> list[Job]:
        if cell.kind in ("fill", "tap"):   # no devices in the extracted netlist
            return []
        logic = Logic(cell)
        states = logic.reachable()
        start = logic.initial()
        net = leak_netlist(cell)
        internal = internal_nets(net, cell.name)

        def head(options: str) -> str:
            return (f"* zicel lib: {cell.name} leakage\n" + header(cell, c, options) + f".include {net}\n").rstrip()
        if logic.inputs:
            steps = schedule(logic, [(s, None, i) for i, s in enumerate(states)], start)
        else:
            steps = [(start, 0)]
        lines = [head(SPICE_OPTIONS), dut(cell)]
        lines += sources(logic, start, steps, uniform(len(steps), T0, LEAK_WALK, ramp_of(SLEWS[0])), c.vdd)
        lines.append(f".tran {LEAK_WALK / 10:.3e} {T0 + len(steps) * LEAK_WALK:.6e}")
        probes = [node(o) for o in cell.outputs] + [f"xdut.{n}" for n in internal]
        for k, (s, i) in enumerate(steps):
            if i is not None:
                lines += [f".meas tran w{i}_{j} find v({p}) at={T0 + (k + 1) * LEAK_WALK * 0.999:.6e}"
                          for j, p in enumerate(probes)]

        def dc_job(m: dict) -> Job:
            dl = [head(DC_OPTIONS)]
            for i, s in enumerate(states):
                names = {"VDD": f"vdd_{i}", "VSS": "VSS"}
                dl.append(f"VDD_{i} vdd_{i} 0 {c.vdd}")
                dl += [f"V{p}_{i} {node(p)}_{i} 0 {v * c.vdd}" for p, v in zip(logic.inputs, s.vec)]
                dl.append(f"X{i} " + " ".join(names.get(p, f"{node(p)}_{i}") for p in ports(cell)) + f" {cell.name}")
                for j, p in enumerate(probes):
                    where = f"{p}_{i}" if j < len(cell.outputs) else f"x{i}.{p[5:]}"
                    dl.append(f".nodeset v({where})={m[f'w{i}_{j}']:.6g}")
            # the DC point: a two-point sweep of an unconnected source (.meas needs a sweep)
            dl += ["VSWEEP n_sweep 0 0", ".dc VSWEEP 0 1 1"]
            for i in range(len(states)):
                dl.append(f".meas dc l{i} find i(VDD_{i}) at=0")
                dl += [f".meas dc o{i}_{o.lower()} find v({node(o)}_{i}) at=0" for o in cell.outputs]

            def parse_dc(md: dict) -> list:
                out = []
                for i, s in enumerate(states):
                    want = logic.outputs(s)
                    for o in cell.outputs:
                        v = md.get(f"o{i}_{o.lower()}")
                        if v is None or abs(v - want[o] * c.vdd) > SETTLED * c.vdd:
                            return [{"error": f"DC state {logic.when(s) or 'tie'}: {o} = {v} V, logic says {want[o]}"}]
                    i_vdd = -md[f"l{i}"]
                    p_w = i_vdd * c.vdd if abs(i_vdd) > DC_ABSTOL else 0.0
                    out.append({"when": logic.when(s), "power": p_w * 1e12})
                return [{"states": out}]
            return Job(cell.name, "leakage", "leak_dc", "\n".join(dl) + "\n", parse_dc)

        def parse(m: dict):
            missing = [k for k in (f"w{i}_{j}" for i in range(len(states)) for j in range(len(probes))) if k not in m]
            return [{"error": f"walk measurement {missing[0]} missing"}] if missing else dc_job(m)
        return [Job(cell.name, "leakage", "leak_walk", "\n".join(lines) + "\n", parse)]


@bench("pincap")
class PinCapBench:
    """Two copies of the cell walked through the same states. Copy 1: ideal
    sources with PINCAP_SLEW edges, C = |charge drawn by the pin| / VDD over the
    edge's window. Copy 2: each input through PINCAP_R from a PINCAP_EDGE step,
    C = |charge through R| / VDD. Per input a rising and a falling edge, each in the state
    of that input's timing arc (else the first state that allows it)."""

    @staticmethod
    def jobs(cell: Cell, c: Corner) -> list[Job]:
        logic = Logic(cell)
        if not logic.inputs:
            return []
        arcs = logic.arcs()
        states = logic.reachable()
        targets = []
        for i, pin in enumerate(logic.inputs):
            for rise in (True, False):
                a = next((a for a in arcs if a.pin == pin and a.in_rise == rise), None)
                if a is None:
                    pre = next(s for s in states if s.vec[i] == (0 if rise else 1))
                    a = Arc(pin, "", rise, False, pre)
                targets.append((a.pre, a.pin, a))
        start = logic.initial()
        steps = schedule(logic, targets, start)
        k = drive(cell)
        per = ramp_of(PINCAP_SLEW) + settle(PINCAP_LOAD, k)
        t0 = 0.2e-9
        vdd = c.vdd
        n2 = lambda p: f"r_{p.lower()}"  # noqa: E731
        lines = [deck_head(cell, c).rstrip(), dut(cell),
                 dut(cell, "XRC", lambda p: n2(p) if p in logic.inputs else f"o2_{p.lower()}")]
        lines += sources(logic, start, steps, uniform(len(steps), t0, per, ramp_of(PINCAP_SLEW)), vdd)
        lines += sources(logic, start, steps, uniform(len(steps), t0, per, PINCAP_EDGE * 1e-9), vdd, "VF",
                         lambda p: f"f_{p.lower()}")
        for pin in logic.inputs:
            lines.append(f"R_{pin} f_{pin.lower()} {n2(pin)} {PINCAP_R:g}")
        for o in cell.outputs:
            lines.append(f"CL_{o} {node(o)} 0 {PINCAP_LOAD * 1e-12:.6e}")
            lines.append(f"CL2_{o} o2_{o.lower()} 0 {PINCAP_LOAD * 1e-12:.6e}")
        lines.append(f".tran {TSTEP:.3e} {t0 + len(steps) * per:.6e}")
        names = []
        for kk, (s, a) in enumerate(steps):
            if a is None:
                continue
            t = t0 + kk * per
            e = "rise" if a.in_rise else "fall"
            n = f"{a.pin.lower()}_{e[0]}"
            names.append((a.pin, e, n))
            lines += [f".meas tran q_{n} integ i(V{a.pin}) from={t:.6e} to={t + per:.6e}",
                      f".meas tran r_{n} integ i(VF{a.pin}) from={t:.6e} to={t + per:.6e}"]

        def parse(m: dict) -> list:
            out = {}
            for pin, e, n in names:
                if f"q_{n}" not in m or f"r_{n}" not in m:
                    return [{"error": f"pin capacitance {n} missing"}]
                out.setdefault(pin, {})[e] = {"charge": abs(m[f"q_{n}"]) / vdd * 1e12,
                                              "rc": abs(m[f"r_{n}"]) / vdd * 1e12}
            return [{"pins": out}]
        return [Job(cell.name, "pincap", "pincap", "\n".join(lines) + "\n", parse)]


def run_job(job: Job, c: Corner, folder_tag: str) -> tuple[list, int]:
    """Run JOB (and its longer-window retries while an output has not
    settled); return (its records, simulations run)."""
    runs = 0
    while True:
        folder = spice.workdir("lib", folder_tag, job.cell)
        runs += 1
        res = job.parse(spice.run(job.deck, job.name, folder))
        if isinstance(res, Job):  # a bench's second run
            job = res
            continue
        err = res[0].get("error") if res else None
        if err == "unsettled" and job.retry:
            job = job.retry()
            continue
        if err:
            raise ZicelError(f"{job.cell} {job.kind} {job.name}: {err} (corner {c.name});"
                             f" see {folder / (job.name + '.log')}")
        return res, runs


def characterise(cell_list: list[Cell], corner: str, say=print) -> dict:
    """All benches of all cells at CORNER in one pool -> {cell: {bench: [results]}, '_stats': ...}."""
    _, c = lib_corner(corner)
    ensure_extracted(cell_list, say)
    by_name = {x.name: x for x in cell_list}
    jobs = [j for cell in cell_list for b in BENCHES.values() for j in b.jobs(cell, c)]
    jobs.sort(key=lambda j: -len(j.deck) * len(by_name[j.cell].devices))  # longest first: no lone tail
    t = time.time()
    out: dict = {cell.name: {b: [] for b in BENCHES} for cell in cell_list}
    runs = [0]

    def work(job):
        return run_job(job, c, corner)

    def progress(job, res):
        out[job.cell][job.kind] += res[0]
        runs[0] += res[1]

    load0 = os.getloadavg()[0]
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    tools.parallel(work, jobs, progress)
    dt = time.time() - t
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["_stats"] = {"corner": corner, "cells": len(cell_list), "simulations": runs[0],
                     "timed_cells": sum(1 for x in cell_list if Logic(x).arcs()),
                     "seconds": round(dt, 1), "cpu_seconds": round(cpu1.ru_utime + cpu1.ru_stime
                                                                   - cpu0.ru_utime - cpu0.ru_stime, 1),
                     "jobs": tools.jobs(), "cpus": os.cpu_count(),
                     "loadavg": [round(load0, 1), round(os.getloadavg()[0], 1)]}
    say(f"lib {corner}: {len(cell_list)} cells, {runs[0]} simulations in {dt:.0f} s on {tools.jobs()} threads")
    return out


# --- 4. Writer -------------------------------------------------------------------
def num(x: float) -> str:
    """SIGFIG significant digits, fixed notation for 1e-4 <= |x| < 1e6."""
    if x == 0 or abs(x) < 1e-30:
        return "0"
    s = f"{x:.{SIGFIG}g}"
    if "e" in s:
        v = float(s)
        e = int(math.floor(math.log10(abs(v))))
        if -5 <= e < 6:
            s = f"{v:.{max(0, SIGFIG - 1 - e)}f}"
        if "." in s and "e" not in s:
            s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "0") else s


def nums(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def liberty_expr(expr: str) -> str:
    return re.sub(r"\s+", "", expr.replace("&&", "&").replace("||", "|").replace("~", "!"))


def statetable(logic: Logic, out: str) -> tuple[str, list[str]]:
    """(input list, rows) for the statetable of state output OUT, all 2^n input rows."""
    st = logic.funcs[out]
    rows = []
    for vec in itertools.product((0, 1), repeat=len(logic.inputs)):
        e = logic.env(vec)
        nxt = "L" if verilog.evaluate(st.reset, e) else "H" if verilog.evaluate(st.set, e) else "N"
        rows.append(" ".join("LH"[v] for v in vec) + f" : - : {nxt}")
    return " ".join(logic.inputs), rows


def interp_max_cap(caps, slews, trans_tables) -> float:
    """Largest load at which no output transition (any slew row) exceeds
    MAX_TRANSITION, linearly between table loads; the last load if never."""
    worst = [max(t[i][j] for t in trans_tables for i in range(len(slews))) for j in range(len(caps))]
    for j in range(1, len(caps)):
        if worst[j] > MAX_TRANSITION:
            if worst[j - 1] >= MAX_TRANSITION:
                return caps[j - 1]
            f = (MAX_TRANSITION - worst[j - 1]) / (worst[j] - worst[j - 1])
            return caps[j - 1] + f * (caps[j] - caps[j - 1])
    return caps[-1]


def tables(res: dict, cell: Cell) -> dict:
    """arc key -> {delay, trans, energy: 7x7 list (slew rows, load columns)}."""
    pts = {(r["slew"], r["load"]): r["arcs"] for r in res["timing"]}
    out = {}
    for a in Logic(cell).arcs():
        out[a.key] = {q: [[pts[(s, l)][a.key][q] for l in loads(cell)] for s in SLEWS]
                      for q in ("delay", "trans", "energy")}
    return out


def table_block(ind: str, kind: str, tmpl: str, rows) -> list[str]:
    lines = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  values ( \\"]
    for i, r in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        lines.append(f"{ind}    {nums(r)}{end}")
    lines += [f"{ind}  );", f"{ind}}}"]
    return lines


def templates_for(cell_list) -> list[int]:
    return sorted({drive(c) for c in cell_list if Logic(c).arcs()})


def area(cell: Cell) -> float:
    """um2 from the layout: the cell's width (its drawing spec) x the row height."""
    return geometry.spec(cell)["width"] * TEMPLATE.height


def cell_text(cell: Cell, res: dict, corner: Corner) -> list[str]:
    logic = Logic(cell)
    width = geometry.spec(cell)["width"]
    L = [f"  cell ({cell.name}) {{", f"    area : {num(area(cell))};"]
    L.append(f"    /* {width:.2f} x {TEMPLATE.height:.2f} um; table cells/{cell.name}.yaml */")
    if cell.kind in ("fill", "tap"):
        L += ["    /* no devices in the extracted netlist: leakage 0 (well diodes not modelled) */",
              "    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if cell.kind == "fill":
            L.append("    is_filler_cell : true;")
        L.append("  }")
        return L
    leak = res["leakage"][0]["states"]
    L.append(f"    cell_leakage_power : {num(sum(x['power'] for x in leak) / len(leak))};")
    if logic.inputs:
        for x in leak:
            L += ["    leakage_power () {", f"      value : {num(x['power'])};",
                  f"      when : \"{x['when']}\";", "    }"]
    for out in logic.state_outs:
        ins, rows = statetable(logic, out)
        L += [f"    statetable (\"{ins}\", \"I{out}\") {{",
              "      table : \"" + ", \\\n               ".join(rows) + "\";", "    }"]
    caps = loads(cell)
    tmpl = f"delay_7x7_x{drive(cell)}"
    etmpl = f"energy_7x7_x{drive(cell)}"
    pincap = res["pincap"][0]["pins"] if logic.inputs else {}
    for pin in cell.pins:
        L += [f"    pin ({pin}) {{", f"      direction : {cell.pins[pin]};"]
        if cell.pins[pin] == "input":
            r, f = pincap[pin]["rise"]["charge"], pincap[pin]["fall"]["charge"]
            L += [f"      capacitance : {num((r + f) / 2)};", f"      rise_capacitance : {num(r)};",
                  f"      fall_capacitance : {num(f)};", "    }"]
            continue
        fn = logic.funcs[pin]
        if pin in logic.state_outs:
            L += [f"      function : \"I{pin}\";", f"      internal_node : \"I{pin}\";"]
        else:
            L.append(f"      function : \"{liberty_expr(fn)}\";")
        arcs = [a for a in logic.arcs() if a.out == pin]
        tab = tables(res, cell) if arcs else {}
        maxcap = interp_max_cap(caps, SLEWS, [tab[a.key]["trans"] for a in arcs]) if arcs else caps[-1]
        L += [f"      max_capacitance : {num(maxcap)};", f"      max_transition : {num(MAX_TRANSITION)};"]
        for rel in [p for p in logic.inputs if any(a.pin == p for a in arcs)]:
            rel_arcs = [a for a in arcs if a.pin == rel]
            L += ["      timing () {", f"        related_pin : \"{rel}\";",
                  f"        timing_sense : {logic.sense(rel, pin)};", "        timing_type : combinational;"]
            for a in sorted(rel_arcs, key=lambda a: not a.out_rise):
                d = "rise" if a.out_rise else "fall"
                L += table_block("        ", f"cell_{d}", tmpl, tab[a.key]["delay"])
                L += table_block("        ", f"{d}_transition", tmpl, tab[a.key]["trans"])
            L.append("      }")
            L += ["      internal_power () {", f"        related_pin : \"{rel}\";"]
            for a in sorted(rel_arcs, key=lambda a: not a.out_rise):
                d = "rise" if a.out_rise else "fall"
                L += table_block("        ", f"{d}_power", etmpl, tab[a.key]["energy"])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def lib_text(cell_list: list[Cell], res: dict, corner: str) -> str:
    name, c = lib_corner(corner)
    lib = f"{LIBRARY}_{name}"
    axes = "; ".join(f"x{k}: " + ", ".join(num(x * k) for x in LOADS_X1) for k in templates_for(cell_list))
    head = [
        "/*",
        f" {lib}: zicel 3.3 V C-element library (IHP SG13G2 sg13_hv_nmos / sg13_hv_pmos).",
        f" Generated by zicel.liberty (`zicel lib --corner {corner}`); do not edit.",
        f" Corner: cornerMOShv.lib {c.section}, VDD {c.vdd:g} V, {c.temp:g} C (simulated at this",
        "   temperature; zicel.spice's tt runs at 27 C, the library's tt at 25 C as its name says).",
        " Netlists: Magic R+C extraction of each cell between two TAPs (zicel pex, CELL_rc.spice).",
        " ngspice, ideal PWL inputs (slew 20-80 %, ramp 0-100 % = slew / 0.6), ideal C load.",
        " delay 50 %-50 %; transition 20-80 %; internal energy = VDD source energy over the",
        "   step window minus C_load*VDD^2 for a rising output; leakage = VDD * the DC supply",
        "   current in each reachable state (C-only netlist); pin capacitance = charge from an",
        f"   ideal source during a {PINCAP_SLEW:g} ns edge / VDD ({PINCAP_LOAD * 1e3:g} fF on the output),",
        "   in the state of that input's timing arc (reports/characterisation.md: cross-check).",
        f" Axes: input slew (ns) {', '.join(num(s) for s in SLEWS)};",
        f"   load (pF) per drive unit {axes}.",
        f" max_transition {num(MAX_TRANSITION)} ns on every output (the slew axis' end);",
        "   max_capacitance = load where the worst transition reaches it (table end if never).",
        " State-holding outputs (C-elements): statetable + internal_node + function \"IQ\",",
        "   combinational positive_unate arcs from every input that can switch the output,",
        "   each measured in the state that sensitises it (e.g. A->Q rise with B already high).",
        "   A reset input RN is modelled the same way: RN->Q fall (RN low clears) and RN->Q",
        "   rise (release with A = B = 1 sets Q); no recovery/removal checks: a C-element",
        "   samples nothing, releasing RN is just another set input, timed by its RN->Q arc.",
        "*/",
        f"library ({lib}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.005;",
        "  default_input_pin_cap : 0.005;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {num(MAX_TRANSITION)};",
        "  in_place_swap_mode : match_footprint;",
        "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;", f"  nom_temperature : {num(c.temp)};", f"  nom_voltage : {num(c.vdd)};",
        f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {num(c.temp)};",
        f"    voltage : {num(c.vdd)};", "  }", f"  default_operating_conditions : {name};",
    ]
    for k in templates_for(cell_list):
        ld = [x * k for x in LOADS_X1]
        head += [f"  lu_table_template (delay_7x7_x{k}) {{", "    variable_1 : input_net_transition;",
                 "    variable_2 : total_output_net_capacitance;", f"    index_1 ({nums(SLEWS)});",
                 f"    index_2 ({nums(ld)});", "  }",
                 f"  power_lut_template (energy_7x7_x{k}) {{", "    variable_1 : input_transition_time;",
                 "    variable_2 : total_output_net_capacitance;", f"    index_1 ({nums(SLEWS)});",
                 f"    index_2 ({nums(ld)});", "  }"]
    body = []
    for cell in sorted(cell_list, key=lambda x: x.name):
        body += cell_text(cell, res.get(cell.name, {}), c)
    return "\n".join(head + body + ["}", ""])


def lib_cells() -> list[Cell]:
    return [cells_mod.get(n) for n in cells_mod.names()]


def write_lib(corner: str, out: Path | None = None, cell_list: list[Cell] | None = None, say=print) -> Path:
    """Characterise every cell at CORNER and write its Liberty (default
    lib/zicel_hv_<corner>.lib); the run's statistics go to build/lib/<corner>.json."""
    lib_corner(corner)
    cell_list = cell_list or lib_cells()
    res = characterise(cell_list, corner, say)
    path = out or lib_path(corner)
    tools.write_atomic(path, lib_text(cell_list, res, corner))
    tools.write_atomic(tools.build("lib", f"{corner}.json"), json.dumps(res, indent=1, sort_keys=True))
    say(f"lib {corner}: wrote {path}")
    return path


# --- 5. Checks -------------------------------------------------------------------
def parse_lib(text: str) -> dict:
    """Timing tables of a Liberty written by this module:
    {cell: {(related, out): {table kind: (index_1, index_2, rows)}}}."""
    tmpl = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"lu_table_template \((\w+)\) \{[^}]*?index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text)}
    fl = lambda s: [float(x) for x in s.split(",")]  # noqa: E731
    out: dict = {}
    for cm in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.S | re.M):
        cell = cm.group(1)
        for pm in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", cm.group(2), re.S | re.M):
            for tm in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}\n", pm.group(2), re.S | re.M):
                rel = re.search(r'related_pin : "(\w+)"', tm.group(1)).group(1)
                for km in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{\s*"
                                      r"values \( \\\n(.*?)\);", tm.group(1), re.S):
                    rows = [fl(r) for r in re.findall(r'"([^"]*)"', km.group(3))]
                    i1, i2 = tmpl[km.group(2)]
                    out.setdefault(cell, {}).setdefault((rel, pm.group(1)), {})[km.group(1)] = (fl(i1), fl(i2), rows)
    return out


def pincap_errors(corner: str) -> list[str]:
    """Pin capacitance, the written value (slow edge) against the charge through R
    of the same run (build/lib/<corner>.json): every pin and edge within PINCAP_AGREE."""
    p = tools.BUILD / "lib" / f"{corner}.json"
    if not p.exists():
        return [f"{p} missing: run zicel lib --corner {corner}"]
    errors, seen = [], 0
    for cell, r in sorted(json.loads(p.read_text()).items()):
        for pin, edges in (r["pincap"][0]["pins"].items() if not cell.startswith("_") and r["pincap"] else []):
            for e, v in edges.items():
                seen += 1
                if abs(v["rc"] / v["charge"] - 1) > PINCAP_AGREE:
                    errors.append(f"{cell}.{pin} {e}: charge {v['charge'] * 1e3:.2f} fF, RC {v['rc'] * 1e3:.2f} fF"
                                  f" (> {PINCAP_AGREE * 100:g} % apart)")
    return errors if seen else [f"{p}: no pin capacitance recorded"]


def bilinear(i1, i2, rows, x, y) -> float:
    """Table lookup as OpenSTA does it inside the table: bilinear."""
    def seg(ax, v):
        k = max(0, min(len(ax) - 2, next((j for j in range(len(ax) - 1) if v <= ax[j + 1]), len(ax) - 2)))
        return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    r = rows
    return ((1 - fx) * (1 - fy) * r[i][j] + fx * (1 - fy) * r[i + 1][j]
            + (1 - fx) * fy * r[i][j + 1] + fx * fy * r[i + 1][j + 1])


def arc_job(cell: Cell, c: Corner, arc: Arc, slew: float, load: float, tag: str = "",
            sim: tuple[str, float] | None = None) -> Job:
    """One transient for one arc at one (slew ns, load pF), written apart from
    TimingBench: the cell starts in its initial state (a DC operating point),
    walks to the arc's state with the fastest edges, each step given the full
    settling window, then takes the arc's input edge in SLEW. -> delay, trans (ns)."""
    options, tstep = sim or (SPICE_OPTIONS, TSTEP)
    logic = Logic(cell)
    start = logic.initial()
    walk = logic.path(start, arc.pre) + [logic.flip(arc.pre, logic.inputs.index(arc.pin))]
    window = settle(load, drive(cell)) * 3
    fast, ramp = ramp_of(SLEWS[0]), ramp_of(slew)
    t_meas = T0 + (len(walk) - 1) * window
    pts = {p: [(0.0, v * c.vdd)] for p, v in zip(logic.inputs, start.vec)}
    prev = start
    for k, s in enumerate(walk):
        t, r = T0 + k * window, (ramp if k == len(walk) - 1 else fast)
        for p, a_, b_ in zip(logic.inputs, prev.vec, s.vec):
            if a_ != b_:
                pts[p] += [(t, a_ * c.vdd), (t + r, b_ * c.vdd)]
        prev = s
    ie, oe = ("rise" if arc.in_rise else "fall"), ("rise" if arc.out_rise else "fall")
    lo, hi = (SLEW_LO, SLEW_HI) if arc.out_rise else (SLEW_HI, SLEW_LO)
    lines = [f"* zicel lib resim: {cell.name} {arc.key} slew {slew:g} ns load {load * 1e3:g} fF",
             header(cell, c, options).rstrip(), f".include {netlist_path(cell)}", dut(cell)]
    lines += [f"V{p} {node(p)} 0 {pwl(v)}" for p, v in pts.items()]
    lines += [f"CL_{o} {node(o)} 0 {load * 1e-12:.6e}" for o in cell.outputs]
    lines += [f".tran {tstep:.3e} {t_meas + window:.6e}",
              f".meas tran d trig v({node(arc.pin)}) val={MID * c.vdd} td={t_meas:.6e} {ie}=1"
              f" targ v({node(arc.out)}) val={MID * c.vdd} td={t_meas:.6e} {oe}=1",
              f".meas tran t trig v({node(arc.out)}) val={lo * c.vdd} td={t_meas:.6e} {oe}=1"
              f" targ v({node(arc.out)}) val={hi * c.vdd} td={t_meas:.6e} {oe}=1",
              f".meas tran s find v({node(arc.out)}) at={t_meas + window * 0.999:.6e}"]

    def parse(m: dict) -> list:
        if any(k not in m for k in "dts"):
            return [{"error": f"resim measurement missing ({', '.join(k for k in 'dts' if k not in m)})"}]
        if abs(m["s"] - (c.vdd if arc.out_rise else 0.0)) > SETTLED * c.vdd:
            return [{"error": f"{arc.out} did not settle after {arc.key}"}]
        return [{"delay": m["d"] * 1e9, "trans": m["t"] * 1e9}]
    name = f"r_{arc.key}_{slew:g}_{load:g}{tag}".replace(".", "p")
    return Job(cell.name, "resim", name, "\n".join(lines) + "\n", parse)


def off_grid(rng: random.Random, axis) -> float:
    """A value drawn log-uniformly inside AXIS, at least 2 % from every grid value."""
    while True:
        v = math.exp(rng.uniform(math.log(axis[0]), math.log(axis[-1])))
        if min(abs(v - g) / g for g in axis) > 0.02:
            return round(v, 6)


def resim_points(corner: str, seed: int, cell_list: list[Cell] | None = None) -> list[tuple]:
    """(cell, arc, slew ns, load pF) for EVERY arc of every timed cell: a slew and a
    load drawn log-uniformly inside the table, never on a grid line."""
    pts = []
    for cell in sorted(cell_list or lib_cells(), key=lambda x: x.name):
        for a in Logic(cell).arcs():
            rng = random.Random(f"{seed}:{corner}:{cell.name}:{a.key}")
            pts.append((cell, a, off_grid(rng, SLEWS), off_grid(rng, loads(cell))))
    return pts


def resim_check(corner: str, seed: int, lib: Path | None = None, cell_list: list[Cell] | None = None,
                say=print) -> list[str]:
    """Every arc of every cell (resim_points) simulated on its own (arc_job) and compared
    with the Liberty's bilinear interpolation: delay and transition within RESIM_TOL."""
    _, c = lib_corner(corner)
    lib = lib or lib_path(corner)
    if not lib.exists():
        return [f"{lib} missing: run zicel lib --corner {corner}"]
    tabs = parse_lib(lib.read_text())
    pts = resim_points(corner, seed, cell_list)
    ensure_extracted(list({p[0].name: p[0] for p in pts}.values()), say)
    jobs = [arc_job(cell, c, a, s, l, tag=f"_{seed}") for cell, a, s, l in pts]
    results = tools.parallel(lambda j: run_job(j, c, corner + "_resim")[0][0], jobs)
    lines, errors = [], []
    for (cell, a, s, l), sim in zip(pts, results):
        d = "rise" if a.out_rise else "fall"
        t = tabs.get(cell.name, {}).get((a.pin, a.out))
        if not t or f"cell_{d}" not in t:
            errors.append(f"{cell.name}: {lib.name} has no {a.pin}->{a.out} cell_{d} table")
            continue
        for kind, q in ((f"cell_{d}", "delay"), (f"{d}_transition", "trans")):
            want = bilinear(*t[kind], s, l)
            dev = (want - sim[q]) / abs(sim[q])
            line = (f"{cell.name} {a.key} {kind} at slew {s:g} ns, load {l * 1e3:g} fF: "
                    f"sim {sim[q] * 1e3:.1f} ps, table {want * 1e3:.1f} ps ({dev * 100:+.1f} %)")
            lines.append(("ok   " if abs(dev) <= RESIM_TOL else "FAIL ") + line)
            if abs(dev) > RESIM_TOL:
                errors.append(line + f" > {RESIM_TOL * 100:g} %")
    say(f"resim {corner}: {len(pts)} arcs, {len(errors)} beyond {RESIM_TOL * 100:g} %")
    if lib == lib_path(corner) or lib.name == lib_path(corner).name:
        worst = max((abs(float(x.rsplit("(", 1)[1].split(" %")[0])) for x in lines), default=0.0)
        tools.write_atomic(tools.build("lib", f"{corner}_resim.json"),
                           json.dumps({"seed": seed, "arcs": len(pts), "worst_pct": worst, "lines": lines,
                                       "errors": errors}, indent=1))
    return errors


CASES = tools.ROOT / "tests" / "cases"
STA_NETLIST = CASES / "muller_ring.v"
STA_SDC = CASES / "muller_ring.sdc"
STA_TOP = "muller_ring"
# OpenSTA lines that are expected and not warnings about the library
STA_EXPECTED = (re.compile(r"combinational loop", re.I),)


def sta_run(lib: Path, netlist: Path = STA_NETLIST, sdc: Path = STA_SDC, top: str = STA_TOP) -> tuple[int, str]:
    folder = tools.build("sta", lib.stem, ".keep").parent
    script = folder / "sta.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {netlist}\nlink_design {top}\n"
                      f"read_sdc {sdc}\ncheck_setup\nreport_checks -path_delay max\n"
                      "report_checks -path_delay min\nexit\n")
    p = subprocess.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=folder, timeout=600)
    text = p.stdout + p.stderr
    (folder / "sta.log").write_text(text)
    return p.returncode, text


def sta_errors(lib: Path) -> list[str]:
    """OpenSTA on LIB + the Muller ring: every warning / error line except the
    loop notice, a non-zero exit, or no reported path."""
    rc, text = sta_run(lib)
    bad = [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)
           and not any(p.search(ln) for p in STA_EXPECTED)]
    if rc != 0:
        bad.append(f"sta exit {rc}")
    if "Startpoint" not in text or "No paths found" in text:
        bad.append("no timing path reported")
    return [f"sta {lib.name}: {b} (log {tools.BUILD / 'sta' / lib.stem / 'sta.log'})" for b in bad]


def sta(corners=tuple(CORNERS), say=print) -> list[str]:
    """OpenSTA reads each committed Liberty and the Muller ring of tests/cases/;
    any warning or error except the loop notice, or a missing path, is an error."""
    errors = []
    for corner in corners:
        lib = lib_path(corner)
        if not lib.exists():
            errors.append(f"{lib} missing: run zicel lib --corner {corner}")
            continue
        e = sta_errors(lib)
        errors += e
        text = (tools.BUILD / "sta" / lib.stem / "sta.log").read_text()
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", text, re.M)
        say(f"sta {lib.name}: {'ok' if not e else 'FAIL'}" + (f", en -> out {m.group(1)} ns (max)" if m else ""))
    return errors


# --- Simulator settings against a reference ----------------------------------------
ACCURACY_CELLS = ("INV_1", "C2_CMA_STD", "C3_CSU_INV", "C2_RSTN_INV")
ACCURACY_SLEWS = (0.02, 0.2, 2.0)
ACCURACY_LOADS_X1 = (0.001, 0.02, 0.2)
ACCURACY_SIMS = {  # name -> (ngspice options, maximum step)
    "reference": ("reltol=1e-6 trtol=1 chgtol=1e-17", 5e-12),
    "library": (SPICE_OPTIONS, TSTEP),
    "default chgtol, reltol 1e-4": ("reltol=1e-4 trtol=1", TSTEP),
}


def accuracy(corner: str = "tt", say=print) -> dict:
    """Delay, transition and energy of ACCURACY_CELLS at 3 x 3 table points with
    each of ACCURACY_SIMS; worst deviation from the reference and CPU time per
    setting -> build/lib/accuracy.json (a section of reports/characterisation.md).
    `zicel lib --accuracy` (several minutes: the reference is slow)."""
    _, c = lib_corner(corner)
    cl = [cells_mod.get(n) for n in ACCURACY_CELLS]
    ensure_extracted(cl, say)
    vals, cpu = {}, {}
    for k, (name, sim) in enumerate(ACCURACY_SIMS.items()):
        jobs = [TimingBench.job(cell, c, x * drive(cell), ACCURACY_SLEWS, tag=f"_acc{k}", sim=sim)
                for cell in cl for x in ACCURACY_LOADS_X1]
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        res = tools.parallel(lambda j: run_job(j, c, corner + "_accuracy")[0], jobs)
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[name] = round(c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime, 1)
        vals[name] = {(j.cell, r["slew"], r["load"], k): a for j, rs in zip(jobs, res) for r in rs
                      for k, a in r["arcs"].items()}
        say(f"accuracy {name}: {cpu[name]} s CPU")
    ref = vals["reference"]
    out = {"corner": corner, "cells": list(ACCURACY_CELLS), "slews": list(ACCURACY_SLEWS),
           "loads_x1": list(ACCURACY_LOADS_X1), "cpu_seconds": cpu, "sims": ACCURACY_SIMS, "worst": {}}
    for name in ACCURACY_SIMS:
        if name == "reference":
            continue
        w = {}
        for key, a in vals[name].items():
            for q in ("delay", "trans", "energy"):
                d = abs(a[q] - ref[key][q]) / abs(ref[key][q])
                if d > w.get(q, (0,))[0]:
                    w[q] = (round(d, 5), f"{key[0]} {key[3]} slew {key[1]:g} ns load {key[2] * 1e3:g} fF")
        out["worst"][name] = w
    out["interpolation"] = interpolation(corner, cl, say)
    tools.write_atomic(tools.build("lib", "accuracy.json"), json.dumps(out, indent=1))
    return out


INTERP_CELLS = 3      # grid cells per axis sampled at their geometric centre (first, middle, last)


def interpolation(corner: str, cl: list[Cell], say=print) -> dict:
    """The table's own error: arc_job at the geometric centre of grid cells (first,
    middle and last interval of each axis, every arc of CL) against the committed
    Liberty's bilinear interpolation -> worst |deviation| of delay and transition."""
    _, c = lib_corner(corner)
    tabs = parse_lib(lib_path(corner).read_text())
    pts = []
    for cell in cl:
        ld = loads(cell)
        picks = lambda ax: [math.sqrt(ax[i] * ax[i + 1]) for i in (0, len(ax) // 2 - 1, len(ax) - 2)]  # noqa: E731
        pts += [(cell, a, sl, lo) for a in Logic(cell).arcs() for sl in picks(SLEWS) for lo in picks(ld)]
    res = tools.parallel(lambda p: run_job(arc_job(p[0], c, *p[1:], tag="_interp"), c, corner + "_accuracy")[0][0], pts)
    worst: dict = {}
    for (cell, a, sl, lo), r in zip(pts, res):
        d = "rise" if a.out_rise else "fall"
        t = tabs[cell.name][(a.pin, a.out)]
        for kind, q in ((f"cell_{d}", "delay"), (f"{d}_transition", "trans")):
            dev = abs(bilinear(*t[kind], sl, lo) - r[q]) / abs(r[q])
            if dev > worst.get(q, (0,))[0]:
                worst[q] = (round(dev, 5), f"{cell.name} {a.key} slew {sl:.3g} ns load {lo * 1e3:.3g} fF")
    say(f"accuracy interpolation: {len(pts)} centre points, worst delay {worst['delay'][0]:.2%},"
        f" transition {worst['trans'][0]:.2%}")
    return {"points": len(pts), "worst": worst}


# --- 6. Report ----------------------------------------------------------------------
REPORT = tools.REPORTS / "characterisation.md"


def write_report(path: Path = REPORT) -> Path:
    """reports/characterisation.md from the runs recorded in build/lib/
    (<corner>.json by write_lib, <corner>_resim.json by resim_check)."""
    runs = {c: json.loads(p.read_text()) for c in CORNERS if (p := tools.BUILD / "lib" / f"{c}.json").exists()}
    if not runs:
        raise ZicelError(f"no characterisation runs in {tools.BUILD / 'lib'}: run zicel lib --corner tt first")
    L = ["# Characterisation (Liberty)", "",
         "Generated by `zicel.liberty.write_report()` from the last `zicel lib` runs. Method, conventions",
         "and axes are also in the header comment of each `lib/zicel_hv_*.lib`.", "",
         "## Method", "",
         "- Netlists: Magic R+C extraction of each cell between two TAPs (`zicel pex`, `CELL_rc.spice`).",
         "- Corners: " + "; ".join(f"`{n}` = cornerMOShv.lib {c.section}, {c.vdd:g} V, {c.temp:g} C"
                                    for n, c in CORNERS.values())
         + ". tt is simulated at 25 C (the contract's file name and the kit's nominal temperature);"
         " zicel.spice's tt corner (27 C) is used by the other benches.",
         f"- Axes: input slew (20-80 %) {', '.join(num(s) for s in SLEWS)} ns for every cell; load"
         f" {', '.join(num(x * 1e3) for x in LOADS_X1)} fF times the cell's drive unit (output PMOS"
         f" width / {X1_PMOS_W} um, rounded to a power of two: INV_4 / BUF_4 are x4, 200 fF -> 800 fF)."
         " The slew axis spans a 20 ps ideal edge to the 2 ns max_transition; the load axis spans one"
         " gate to about 40 gates of an INV_1 input, or a long block net.",
         "- One transient per (cell, load) walks the cell through every arc at every slew (shortest paths"
         " between the sensitising states derived from the table's `logic`); per arc delay (50-50 %),"
         " output transition (20-80 %), VDD energy over the step window (minus C_load VDD^2 on a rising"
         f" output). A measured step lasts the input ramp + {SETTLE0 * 1e9:g} ns + {SETTLE_PER_PF * 1e9:g}"
         " ns/pF x load / drive; the unmeasured steps between arcs ramp in the fastest slew and last"
         f" {WALK_SETTLE * 1e9:g} ns when no output switches; a deck whose outputs are not within"
         f" {SETTLED * 100:g} % of their rail at the end of a step is rerun with 3x (then 9x) windows.",
         f"- ngspice options `{SPICE_OPTIONS}`, maximum step {TSTEP * 1e9:g} ns (see the accuracy section).",
         "- Leakage: VDD x the DC supply current in every reachable state (inputs and, for a C-element,"
         " Q; `when` names both), on the C-only extraction: DC currents do not depend on wire resistance,"
         " and the milliohm resistors of the R+C netlist bury sub-pA currents in float rounding. A"
         f" transient walk ({LEAK_WALK * 1e9:g} ns per state) records every node; one DC deck then holds a"
         " copy of the cell per state with its nodes .nodeset to those records and checks every output"
         " against the logic. A transient hold is no substitute: at tt high-impedance nodes still move"
         " after 20 us (C2_CMA_STD, measured while choosing the method: 35 pW after 2 us, 3.9 pW after"
         f" 20 us, DC 0.8-1.5 pW). DC currents are converged to {DC_ABSTOL:g} A (abstol); a smaller supply"
         " current (the tie cells: no path between the rails) is written as 0."
         " TAP / FILL have no devices in the extracted netlist: leakage 0 (well diodes not modelled).",
         f"- Pin capacitance, method 1 (the value written): charge drawn from an ideal source during a"
         f" {PINCAP_SLEW:g} ns edge / VDD, output loaded with {PINCAP_LOAD * 1e3:g} fF, in the state of"
         " that input's timing arc (so it includes the Miller charge of the switching output)."
         f" Method 2 (cross-check): the pin driven through {PINCAP_R / 1e3:g} kOhm from a"
         f" {PINCAP_EDGE * 1e3:g} ps step, C = the charge through R / VDD, same states, a second copy in the"
         f" same deck; both must agree within {PINCAP_AGREE:.0%} (the reason is beside PINCAP_AGREE).",
         "- max_transition 2 ns on every output; max_capacitance = the load at which the worst output"
         " transition (any slew row, rise or fall) reaches 2 ns, linear between table loads, the table's"
         " last load if never (ties: the drive-1 table end, 200 fF).",
         "- C-elements: `statetable` derived from `logic: {Q: {set, reset}}` (all 2^n input rows),"
         " `internal_node` / `function : \"IQ\"` on Q, combinational positive_unate arcs from every input"
         " that can switch Q, measured in the state that sensitises it (A->Q rise with B high, A->Q fall"
         " with B low). C2_ASYM_INV has no B->Q fall arc (B takes no part in the reset). The reset cell's"
         " RN->Q: RN fall -> Q fall (clear) and RN rise -> Q rise (release with A = B = 1 sets Q), one"
         " positive_unate combinational arc; the stated equivalent of recovery/removal: a C-element"
         " samples nothing, so releasing RN is a set input like A and B, timed by the RN->Q rise arc.",
         "- Internal power of input pins for events that do not switch the output (e.g. B rising while"
         " A is low in a C-element) is not modelled.", "",
         "## Run time", "",
         "| corner | cells (timed) | simulations | wall s | ngspice CPU s | threads | load avg start/end |"
         " simulations / min | cells / min |", "|---|---|---|---|---|---|---|---|---|"]
    for c, r in runs.items():
        s = r["_stats"]
        L.append(f"| {c} | {s['cells']} ({s['timed_cells']}) | {s['simulations']} | {s['seconds']:.0f} |"
                 f" {s['cpu_seconds']:.0f} | {s['jobs']} of {s['cpus']} | {s['loadavg'][0]} / {s['loadavg'][1]} |"
                 f" {s['simulations'] / s['seconds'] * 60:.0f} | {s['cells'] / s['seconds'] * 60:.1f} |")
    s = next(iter(runs.values()))["_stats"]
    L += ["", f"A simulation is one ngspice run: per timed cell one per load ({len(LOADS_X1)}), each covering"
          f" every arc at all {len(SLEWS)} slews, so {s['timed_cells']} cells x {len(SLEWS)} x {len(LOADS_X1)}"
          f" = {s['timed_cells'] * len(SLEWS) * len(LOADS_X1)} table points per corner"
          f" ({s['timed_cells'] * len(SLEWS) * len(LOADS_X1) / s['seconds'] * 60:.0f} points / min in the"
          f" {s['corner']} run); plus per cell a pin-capacitance run and a leakage walk + DC run (a rerun"
          " with longer windows counts again).", "",
          "The machine is shared: a load average above the thread count means other sessions'"
          " jobs ran at the same time, and the wall time is an upper bound. CPU seconds are the"
          " ngspice processes' own.", ""]
    first = runs.get("tt") or next(iter(runs.values()))
    L += ["## Pin capacitance, two methods (fF, " + first["_stats"]["corner"] + ")", "",
          "| cell | pin | slow edge rise | slow edge fall | via R rise | via R fall | via R / slow edge |", "|---|---|---|---|---|---|---|"]
    for cell in sorted(k for k in first if not k.startswith("_")):
        pc = first[cell].get("pincap") or []
        for pin, v in (pc[0]["pins"].items() if pc else []):
            ch = (v["rise"]["charge"] + v["fall"]["charge"]) / 2
            rc = (v["rise"]["rc"] + v["fall"]["rc"]) / 2
            L.append(f"| {cell} | {pin} | {v['rise']['charge'] * 1e3:.2f} | {v['fall']['charge'] * 1e3:.2f} |"
                     f" {v['rise']['rc'] * 1e3:.2f} | {v['fall']['rc'] * 1e3:.2f} | {rc / ch:.2f} |")
    L += ["", "## Leakage (pW, mean over reachable states)", "",
          "| cell | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for cell in sorted(k for k in first if not k.startswith("_")):
        row = []
        for r in runs.values():
            lk = r.get(cell, {}).get("leakage") or []
            row.append(f"{sum(x['power'] for x in lk[0]['states']) / len(lk[0]['states']):.3g}" if lk else "0")
        L.append(f"| {cell} | " + " | ".join(row) + " |")
    acc = tools.BUILD / "lib" / "accuracy.json"
    if acc.exists():
        a = json.loads(acc.read_text())
        L += ["## Accuracy of the simulator settings (accuracy())", "",
              f"Corner {a['corner']}; cells {', '.join(a['cells'])}; slews {', '.join(map(str, a['slews']))} ns;"
              f" loads {', '.join(num(x * 1e3) for x in a['loads_x1'])} fF x drive; every arc. Worst deviation"
              f" from the reference (`{a['sims']['reference'][0]}`, maximum step"
              f" {a['sims']['reference'][1] * 1e12:g} ps), and the ngspice CPU time of each setting"
              " (`zicel lib --accuracy`).", "",
              "| setting | options | max step ns | CPU s | delay | transition | energy |", "|---|---|---|---|---|---|---|"]
        for name, (opt, ts) in a["sims"].items():
            w = a["worst"].get(name)
            cols = [f"{w[q][0] * 100:.2f} % ({w[q][1]})" for q in ("delay", "trans", "energy")] if w else ["-"] * 3
            L.append(f"| {name} | `{opt}` | {ts * 1e9:g} | {a['cpu_seconds'][name]} | " + " | ".join(cols) + " |")
        ip = a["interpolation"]
        L += ["", f"The table's own interpolation error at the grid-cell centres: delay"
              f" {ip['worst']['delay'][0] * 100:.2f} %, transition {ip['worst']['trans'][0] * 100:.2f} %"
              f" ({ip['points']} points: the geometric centres of the first, middle and last slew x load"
              " intervals, every arc of the cells above, each simulated alone by arc_job with the library"
              " settings and compared with the committed Liberty's bilinear interpolation; worst at"
              f" {ip['worst']['delay'][1]} / {ip['worst']['trans'][1]}).", ""]
    elif path.exists() and "## Accuracy" in path.read_text():   # measured offline: keep the last section
        old = path.read_text()
        L += [old[old.index("## Accuracy"):].split("\n## ", 1)[0].rstrip(), ""]
    res = {c: json.loads(p.read_text()) for c in CORNERS if (p := tools.BUILD / "lib" / f"{c}_resim.json").exists()}
    if res:
        L += ["", "## Re-simulation off the grid (resim_check)", "",
              "Every arc of every cell simulated on its own deck (arc_job, written apart from the timing"
              " bench) at a seeded random slew and load inside the table (never on a grid line) and compared"
              f" with the table's bilinear interpolation; limit {RESIM_TOL * 100:g} % (RESIM_TOL: its reason"
              " is beside it in zicel/liberty.py).", "",
              "| corner | seed | arcs | worst deviation | beyond the limit | worst point |", "|---|---|---|---|---|---|"]
        for c, r in res.items():
            worst = max(r["lines"], key=lambda x: abs(float(x.rsplit("(", 1)[1].split(" %")[0])), default="-")
            L.append(f"| {c} | {r['seed']} | {r['arcs']} | {r['worst_pct']:.2f} % | {len(r['errors'])} |"
                     f" {worst[5:]} |")
        L.append("")
    tools.write_atomic(path, "\n".join(L).rstrip() + "\n")
    return path

