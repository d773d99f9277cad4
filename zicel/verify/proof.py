"""`zicel hold`, the logic proof: the transistor netlist of every cell with logic
against its table's `logic`, and the Verilog model against both.

Vectors (vectors()): derived from the logic alone (zicel.logic.Logic.walk). A
state is (input vector, output values); the sequence is a walk that takes EVERY single-input change
out of EVERY reachable state with a defined output. So every set and every
reset vector is entered from every neighbour, every hold vector is entered
from both a set and a reset side (inputs differing, entered in both orders),
an active-low reset is asserted in every state, an input that must not reset
the cell is toggled in every state, and so on. The walk starts on a hold
vector (the output is unknown: x in Verilog) and moves on a shortest path
whenever the current state has no untaken change left.

SPICE (spice_run()): the cell (its table netlist, zicel.netlist.spice, or any
netlist file of it, e.g. the KLayout-extracted one, via netlist.x_form()) with each
input driven by a PWL source through two INV_1 of the library (realistic
edges), Q loaded with four INV_1 (FO4). Each vector is held for STEP; Q is
sampled SETTLE after the vector's edge and again at the end of the step; both
samples must be within 10 % of the same rail (threshold VDD/2 for the logic
value). Leakage stress: `.option rshunt` puts RSHUNT from every node to node
0, and each proof runs twice, once with VSS as node 0 and once with VDD as
node 0 (VSS then at -VDD): a node that is held only by its charge (a cut
keeper, a missing feedback path) drifts to that rail within the step
(tau = RSHUNT * C, some 10-50 ns for these few-fF nodes, STEP = 200 ns), while
a statically held node moves by < 1 % (a keeper path is < 100 kOhm).

Verilog (verilog_run()): the same vectors in iverilog on the models generated
from the tables now (= verilog/zicel_hv.v when that is current); x is allowed
only before the first vector that sets or resets the output; after it,
Verilog, SPICE and the table agree at every step.
"""
from __future__ import annotations

import hashlib
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, logic, netlist, spice, tools
from ..cells import SUPPLIES, Cell
from ..corners import Corner
from ..errors import ZicelError
from ..views import verilog
from . import dctest, extract

STEP = 200e-9        # s each vector is held
SETTLE = 20e-9       # s after the vector's edge: first sample
EDGE = 100e-12       # s PWL edge at the driver chain input
RSHUNT = 1e7         # ohm, every node to node 0 (leakage stress on dynamic nodes)
RAIL_TOL = 0.10      # Q within 10 % of a rail
DRIVER = "INV_1"
# Simulator settings, tried in turn when ngspice aborts ("Timestep too small"): a floating
# node (a planted cut) can stall the trapezoidal rule at reltol 1e-4; gear, then gear at
# ngspice's default reltol 1e-3, take it. The verdict (levels within RAIL_TOL) is the same.
SETTINGS = ("reltol=1e-4 method=trap", "reltol=1e-4 method=gear", "reltol=1e-3 method=gear")
FANOUT = 4
MAX_INPUTS = 6      # the walk is exhaustive: 2^n vectors, n changes from each


# --- vectors ---------------------------------------------------------------------
@dataclass
class Vectors:
    cell: str
    inputs: list[str]
    outputs: list[str]
    steps: list[dict] = field(default_factory=list)      # input -> 0/1
    expect: list[dict] = field(default_factory=list)     # state output -> 0/1/None

    def first_defined(self, pin: str) -> int:
        for k, e in enumerate(self.expect):
            if e[pin] is not None:
                return k
        return len(self.expect)

    def describe(self, k: int) -> str:
        return " ".join(f"{i}={self.steps[k][i]}" for i in self.inputs)


def vectors(cell: Cell) -> Vectors:
    """The covering walk of the cell's logic (zicel.logic.Logic.walk), as input
    vectors and the outputs the table expects after each."""
    if not cell.inputs or not cell.outputs:
        raise ZicelError(f"{cell.name}: no inputs or no outputs; the logic proof is for cells with logic"
                         " (ties, taps and fills get the DC test: zicel.verify.dctest)")
    if len(cell.inputs) > MAX_INPUTS:
        raise ZicelError(f"{cell.name}: {len(cell.inputs)} inputs; the exhaustive walk is limited to {MAX_INPUTS}")
    lg = logic.Logic(cell)
    vec = Vectors(cell.name, cell.inputs, sorted(cell.outputs))
    for s in lg.walk():
        out = lg.outputs(s)
        vec.steps.append(lg.env(s.vec))
        vec.expect.append({o: out[o] for o in vec.outputs})
    return vec


# --- SPICE ----------------------------------------------------------------------
def _pwl(values: list[int], vdd: float, base: float = 0.0) -> str:
    pts = [f"0 {base + values[0] * vdd:g}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * STEP
            pts.append(f"{t:.6e} {base + values[k - 1] * vdd:g}")
            pts.append(f"{t + EDGE:.6e} {base + values[k] * vdd:g}")
    return "PWL(" + " ".join(pts) + ")"


def deck(cell: Cell, vec: Vectors, corner: Corner, dut_text: str | None = None,
         pin_map: dict | None = None, leak_to: str = "VSS", settings: str = SETTINGS[0]) -> str:
    """ngspice deck: drivers, DUT, FO4 load, samples q<out>_<k>_s (settled) / _e (end).
    LEAK_TO: the rail that is node 0, i.e. where rshunt pulls every node (with VDD
    as node 0, VSS sits at -VDD; samples are then taken as v(Q) + VDD)."""
    if leak_to not in ("VSS", "VDD"):
        raise ZicelError(f"leak_to must be VSS or VDD, not {leak_to!r}")
    drv = cells_mod.get(DRIVER)
    if list(netlist.ports(drv)) != ["A", "Y", "VDD", "VSS"]:
        raise ZicelError(f"{DRIVER}: expected ports A Y VDD VSS, got {' '.join(netlist.ports(drv))}")
    dut_text = dut_text if dut_text is not None else netlist.spice(cell)
    ports = netlist.subckt_ports(dut_text, cell.name)
    pin_map = pin_map or {}
    for p in list(cell.pins) + list(SUPPLIES):
        if p not in ports:
            raise ZicelError(f"{cell.name}: the DUT netlist's .SUBCKT has no port {p} (ports: {' '.join(ports)})")
    head = spice.header(corner, f"{settings} rshunt={RSHUNT:g}")
    base = 0.0
    if leak_to == "VDD":
        supplies = f"VDD VDD 0 {corner.vdd}\nVSS VSS 0 0\n"
        if supplies not in head:
            raise ZicelError("zicel.spice.header() changed its supply lines; update holdstate.deck")
        base = -corner.vdd
        head = head.replace(supplies, f"VDD VDD 0 0\nVSS VSS 0 {base:g}\n")
    lines = [f"* hold-state proof of {cell.name}, corner {corner.name}, leakage stress to {leak_to}",
             head,
             netlist.spice(drv) if drv.name != cell.name else "", dut_text]
    for i in vec.inputs:
        lines.append(f"V_{i} src_{i} 0 {_pwl([s[i] for s in vec.steps], corner.vdd, base)}")
        lines.append(f"XD1_{i} src_{i} mid_{i} VDD VSS {DRIVER}")
        lines.append(f"XD2_{i} mid_{i} {i} VDD VSS {DRIVER}")
    conn = [pin_map.get(p, p) for p in ports]
    lines.append(f"XDUT {' '.join(conn)} {cell.name}")
    for o in cell.outputs:
        for k in range(FANOUT):
            lines.append(f"XL{k}_{o} {o} load{k}_{o} VDD VSS {DRIVER}")
    tstop = len(vec.steps) * STEP
    # ngspice's max step defaults to tstep: give both (edges are PWL breakpoints)
    lines.append(f".tran {STEP / 200:.3e} {tstop:.6e} 0 {STEP / 20:.3e}")
    for o in vec.outputs:
        for k in range(len(vec.steps)):
            lines.append(f".meas tran q{o}_{k}_s find v({o}) at={k * STEP + SETTLE:.6e}")
            lines.append(f".meas tran q{o}_{k}_e find v({o}) at={(k + 1) * STEP - 1e-9:.6e}")
        for k, pin, out_rise in output_edges(vec, o):
            e_in = "rise" if vec.steps[k][pin] else "fall"
            e_out = "rise" if out_rise else "fall"
            mid = base + corner.vdd / 2
            lines.append(f".meas tran d{o}_{k} trig v({pin}) val={mid:g} td={k * STEP:.6e} {e_in}=1"
                         f" targ v({o}) val={mid:g} td={k * STEP:.6e} {e_out}=1")
    return "\n".join(lines) + "\n"


def output_edges(vec: Vectors, out: str) -> list[tuple[int, str, bool]]:
    """(step, input that changed, output rises) for every step at which OUT
    switches from a defined value: the delays measured on the bench."""
    edges = []
    for k in range(1, len(vec.steps)):
        before, after = vec.expect[k - 1][out], vec.expect[k][out]
        if before is not None and after != before:
            pin = next(i for i in vec.inputs if vec.steps[k][i] != vec.steps[k - 1][i])
            edges.append((k, pin, after == 1))
    return edges


def spice_run(cell: Cell, corner_name: str, vec: Vectors, dut_text: str | None = None,
              pin_map: dict | None = None, tag: str = "", leak_to: str = "VSS", seed: int | None = None) -> dict:
    """-> {out: [(v_settled, v_end), ...]} per step, volts above VSS, and
    {'delay': {out: {step: seconds}}} (input at the DUT pin -> output, both 50 %).
    SEED: the corner's mismatch models (zicel.corners.mismatch) with this random seed."""
    c = corners.corner(corner_name)
    folder = spice.workdir("holdstate", f"{cell.name}{tag}_{c.name}")
    name = f"hold_{cell.name}{tag}_{c.name}_leak{leak_to}" + ("" if seed is None else f"_seed{seed}")
    for settings in SETTINGS:
        try:
            meas = spice.run(deck(cell, vec, c if seed is None else corners.mismatch(c), dut_text, pin_map, leak_to,
                                  settings if seed is None else f"{settings} seed={seed}"), name, folder, timeout=900)
            break
        except spice.Aborted:
            if settings == SETTINGS[-1]:
                raise
    off = c.vdd if leak_to == "VDD" else 0.0
    out = {}
    for o in vec.outputs:
        vals = []
        for k in range(len(vec.steps)):
            vs, ve = (meas.get(f"q{o}_{k}_{x}".lower()) for x in "se")
            vals.append((None if vs is None else vs + off, None if ve is None else ve + off))
        out[o] = vals
    out["delay"] = {o: {k: meas.get(f"d{o}_{k}".lower()) for k, _, _ in output_edges(vec, o)}
                    for o in vec.outputs}
    out["settings"] = settings
    return out


# --- Verilog ------------------------------------------------------------------------
def testbench(cell: Cell, vec: Vectors, step_ns: int = 10) -> str:
    decl = "".join(f"    reg {i};\n" for i in cell.inputs) + "".join(f"    wire {o};\n" for o in cell.outputs)
    conn = ", ".join(f".{p}({p})" for p in cell.pins)
    body = []
    for k, s in enumerate(vec.steps):
        body.append("        " + " ".join(f"{i} = 1'b{s[i]};" for i in cell.inputs))
        body.append(f"        #{step_ns};")
        body.append(f'        $display("STEP {k}' + "".join(f" {o}=%b" for o in cell.outputs)
                    + '", ' + ", ".join(cell.outputs) + ");")
    return ("`timescale 1ns/10ps\nmodule tb;\n" + decl + f"    {cell.name} dut ({conn});\n"
            "    initial begin\n" + "\n".join(body) + "\n        $finish;\n    end\nendmodule\n")


def iverilog(sources: list[Path], top_text: str, folder: Path, name: str) -> str:
    """Compile TOP_TEXT with SOURCES in iverilog, run vvp, return its stdout."""
    tools.tool("iverilog")
    folder.mkdir(parents=True, exist_ok=True)
    tb = folder / f"{name}_tb.v"
    tb.write_text(top_text)
    exe = folder / f"{name}.vvp"
    p = subprocess.run([shutil.which("iverilog"), "-g2005", "-o", str(exe), *map(str, sources), str(tb)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise ZicelError(f"iverilog failed on {tb}: {p.stderr.strip().splitlines()[:3]}")
    p = subprocess.run([tools.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, timeout=300)
    if p.returncode != 0:
        raise ZicelError(f"vvp failed on {exe}: {p.stderr.strip()[:300]}")
    return p.stdout


def model_file(cell_list: list[Cell]) -> Path:
    """The Verilog models of CELL_LIST, generated from their tables now (the same
    text as in verilog/zicel_hv.v when that file is current; test_verilog checks it)."""
    text = verilog.text(cell_list)
    path = tools.build("holdstate", "models", hashlib.sha1(text.encode()).hexdigest()[:12] + ".v")
    if not path.exists() or path.read_text() != text:
        tools.write_atomic(path, text)
    return path


def verilog_run(cell: Cell, vec: Vectors, model: Path | None = None) -> dict:
    """-> {out: ['0'|'1'|'x'|'z', ...]} per step."""
    model = model or model_file([cell])
    out = iverilog([model], testbench(cell, vec), tools.build("holdstate", "iverilog", ".keep").parent, cell.name)
    res = {o: [None] * len(vec.steps) for o in cell.outputs}
    for m in re.finditer(r"^STEP (\d+)(.*)$", out, re.M):
        k = int(m.group(1))
        for o, v in re.findall(r"(\w+)=(\S+)", m.group(2)):
            res[o][k] = v.lower()
    for o in cell.outputs:
        if None in res[o]:
            raise ZicelError(f"{cell.name}: iverilog printed no value of {o} at some step")
    return res


# --- the proof -------------------------------------------------------------------------
def level(v: float | None, vdd: float) -> int | None:
    """Logic value of a sample within RAIL_TOL of a rail, else None."""
    if v is None:
        return None
    if v <= RAIL_TOL * vdd:
        return 0
    if v >= (1 - RAIL_TOL) * vdd:
        return 1
    return None


def check(cell: Cell, corner_name: str, netlist_file: Path | str | None = None,
          pin_map: dict | None = None, tag: str = "", vec: Vectors | None = None,
          vlog: dict | None = None, leak_to: str = "VSS", seed: int | None = None) -> dict:
    """One run of the proof of CELL at one corner with the leakage stress toward
    LEAK_TO; -> {'cell','corner','leak_to','steps','errors'}. NETLIST_FILE: any netlist
    of the cell (M- or X-form); PIN_MAP: port -> driven net (e.g. {'A': 'B', 'B': 'A'}
    swaps two inputs at the instance); SEED: a mismatch sample (spice_run()).
    run_all() does both leakage directions."""
    c = corners.corner(corner_name)
    vec = vec or vectors(cell)
    dut = None
    if netlist_file is not None:
        path = Path(netlist_file)
        if not path.exists():
            raise ZicelError(f"{path}: no such netlist")
        dut = netlist.x_form(path.read_text())
    if vlog is None:
        vlog = verilog_run(cell, vec)
    errors = []
    # an aborted or failed simulation raises: it is a broken run, never a finding
    sp = spice_run(cell, c.name, vec, dut, pin_map, tag, leak_to, seed)
    wrong = set()            # (step, 'settled' | 'end') of every SPICE sample at a wrong level
    for o in vec.outputs:
        first = vec.first_defined(o)
        for k in range(len(vec.steps)):
            exp, vv = vec.expect[k][o], vlog[o][k]
            where = (f"{cell.name} {c.name}{'' if seed is None else f' seed {seed}'} leak->{leak_to} step {k}"
                     f" ({vec.describe(k)}) {o}")
            if k < first:
                if vv not in ("x", str(exp)):
                    errors.append(f"{where}: Verilog {vv} before the first set/reset (want x)")
                continue
            if vv != str(exp):
                errors.append(f"{where}: Verilog {vv}, table says {exp}")
            v_s, v_e = sp[o][k]
            for label, v in (("settled", v_s), ("end", v_e)):
                if v is None:
                    raise ZicelError(f"{where}: no {label} sample in the ngspice output (a broken bench);"
                                     f" see {spice.workdir('holdstate', cell.name + tag + '_' + c.name)}")
                if level(v, c.vdd) != exp:
                    wrong.add((k, label))
                    errors.append(f"{where}: SPICE {label} {v:.3f} V, table says {exp} "
                                  f"(within {RAIL_TOL:.0%} of a rail)")
    worst_level = max((abs(v - exp * c.vdd) for o in vec.outputs
                       for k, (exp, samples) in enumerate(zip((e[o] for e in vec.expect), sp[o]))
                       if k >= vec.first_defined(o) for v in samples if v is not None), default=None)
    delays = [d for o in vec.outputs for d in sp["delay"][o].values()]
    # an edge not measured although the output was right before and after it: the bench is broken
    lost = [k for o in vec.outputs for k, d in sp["delay"][o].items()
            if d is None and not {k - 1, k} & {s for s, _ in wrong}]
    if lost:
        raise ZicelError(f"{cell.name} {c.name} leak->{leak_to}: output edge of step {lost[0]} without a delay"
                         " measurement although the level is right")
    return {"cell": cell.name, "corner": c.name, "leak_to": leak_to, "steps": len(vec.steps), "errors": errors,
            "settings": sp["settings"], "wrong": sorted(wrong),
            "worst_level_V": worst_level, "worst_delay_s": max((d for d in delays if d is not None), default=None)}


def logic_cells() -> list[Cell]:
    """Cells with inputs and outputs: inverters, buffers, C-elements."""
    return [c for c in (cells_mod.get(n) for n in cells_mod.names()) if c.inputs and c.outputs]


LEAKS = ("VSS", "VDD")
NETLISTS = ("table", "rc")   # the table's schematic; Magic's R+C extraction (zicel pex)


def run_all(cell_list: list[Cell], corners: list[str], netlist_file=None, pin_map=None,
            tag: str = "", netlist_kind: str = "table", say=lambda *_: None) -> list[dict]:
    """Every cell x corner x leakage direction in parallel (one ngspice thread each);
    -> one result per cell x corner, errors of both directions merged, worst level
    and delay of both. NETLIST_KIND 'rc' takes each cell's Magic R+C netlist;
    NETLIST_FILE (one cell) any other netlist of it."""
    if netlist_kind not in NETLISTS:
        raise ZicelError(f"unknown netlist {netlist_kind!r}; use one of {', '.join(NETLISTS)}")
    files = {c.name: netlist_file or (extract.rc_path(c.name) if netlist_kind == "rc" else None) for c in cell_list}
    model = model_file(cell_list)
    prepared = {}
    for cell in cell_list:
        vec = vectors(cell)
        prepared[cell.name] = (vec, verilog_run(cell, vec, model))
    jobs = [(cell, cn, lk) for cell in cell_list for cn in corners for lk in LEAKS]

    def one(job):
        cell, cn, lk = job
        vec, vl = prepared[cell.name]
        return check(cell, cn, files[cell.name], pin_map, tag or f"_{netlist_kind}", vec, vl, lk)

    def progress(job, r):
        say(f"  {r['cell']:14s} {r['corner']} {netlist_kind:5s} leak->{r['leak_to']} {r['steps']:3d} steps "
            + ("pass" if not r["errors"] else "FAIL " + r["errors"][0]))

    merged: dict = {}
    for r in tools.parallel(one, jobs, progress):
        m = merged.setdefault((r["cell"], r["corner"]), {"cell": r["cell"], "corner": r["corner"],
                                                          "netlist": netlist_kind, "steps": r["steps"],
                                                          "errors": [], "worst_level_V": None,
                                                          "worst_delay_s": None})
        m["errors"] += r["errors"]
        for k in ("worst_level_V", "worst_delay_s"):
            m[k] = max((v for v in (m[k], r[k]) if v is not None), default=None)
    return list(merged.values())


def result_path(netlist_kind: str, corner: str, cell: str) -> Path:
    return tools.build("signoff", "hold", netlist_kind, corner, f"{cell}.json")


def hold_cmd(cell_list: list[Cell], corner: str, netlist_kind: str = "table", say=print) -> list[str]:
    """`zicel hold CELL|all --corner tt|ss [--extracted]`: the proof for every
    cell with logic given, on its table netlist or (--extracted) on its Magic R+C
    netlist; with --extracted the logic-free cells get their DC test. Results
    in build/signoff/hold/NETLIST/CORNER/CELL.json."""
    import json

    corners.corner(corner)
    targets = [c for c in cell_list if c.inputs and c.outputs]
    dc = [c for c in cell_list if c not in targets] if netlist_kind == "rc" else []
    if not targets and not dc:
        raise ZicelError("no cell with logic among those given (the DC tests of ties, taps and fills"
                         " run with --extracted)")
    if netlist_kind == "rc":      # as every bench does: extract what is missing or stale first
        extract.ensure_extracted(cell_list, say)
    results = run_all(targets, [corner], netlist_kind=netlist_kind, say=say) if targets else []
    results += dctest.run_all(dc, corner, say=say)
    errors = []
    for res in results:
        tools.write_atomic(result_path(netlist_kind, corner, res["cell"]), json.dumps(res, indent=1))
        errors += res["errors"]
    say(f"hold: {len(results)} cells at {corner} ({netlist_kind} netlists), {len(errors)} errors")
    return errors
