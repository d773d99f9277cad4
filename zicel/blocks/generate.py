"""Large handshake blocks from parameters (`zicel generate NAME`): blocks/NAME/block.yaml ->
NAME.v (structural netlist of library cells), NAME.sdc and NAME_tb.v (iverilog liveness test,
zicel.blocks.testbench).

The block is built from four motifs, each self-resetting and live in a zero-delay simulation
with the library's Verilog models:

- control pipelines: entry gate C2_ASYM_INV(req_in, go), `head` stages, a fork into 2 or 3
  branches of `branch` stages, a join (C3_CSU_INV of 2 branches, a C4 of 3), `tail` stages.
  Every stage's acknowledge is forced low by the reset (C2_RSTN_INV buffer, NOR2, AND2 after an
  inverter); a C2_BN_INV stage takes it uninverted through OR2 / NAND2, forced high;
- bundled-data pipelines: per stage a C-element controller, `data_width` LATCHes enabled by
  its inverted output, XOR / XNOR logic (OR2 NAND2 AND2 / AND2 NOR2 OR2) between the latches,
  the request delayed by DLY2 / DLY4;
- rings: a Muller ring of `ring` stages holding one token (a C2_SETN_INV set and a
  C2_RSTN_INV cleared by the reset), a C2_ASYM_INV gate (rises only while step = 1) and a
  C2_ASYMR_INV gate (falls only while hold = 0): with step = 1, hold = 0 the ring runs free;
  with the two gates never open together (the testbench's phases) it moves a bounded number
  of steps per phase, which a zero-delay simulation can follow;
- arbiters: a MUTEX per pair of rings, requested by a stage of each ring (the rings run
  side by side, so the requests overlap and the MUTEX must hold one client off); its grants
  are outputs;
- fan-out trees: rstn, rst (INV_4 of rstn), go, step, hold through BUF_4 / BUF_2 trees of
  at most `fanout` loads per buffer.

The two-input C-elements of the library take the stages in turn, so every cell of cells/ but
TAP and the fillers (the flow inserts those) is in the block; parameters too small for that are
an error. The same block.yaml gives the same files, byte for byte.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import yaml

from .. import cells as cells_mod
from .. import tools
from ..errors import ZicelError
from .config import BLOCKS

# stage C-elements, taken in turn: the two-input symmetric C-elements of the library. This order puts
# C2_CVB_STD at bundled-data stage controllers of hs1k, where the former flat kit LVS paired the inner
# nodes of its two series stacks the wrong way round (issue 18): the block keeps that case covered.
C2 = ["C2_CSU_STD", "C2_CVB_STD", "C2_CMO_STD", "C2_CMA_INV", "C2_CSU_INV", "C2_CVB_INV", "C2_CMO_INV",
      "C2_CMA_2XW", "C2_CSU_2XW", "C2_CMA_INV_2", "C2_CSU_INV_2", "C2_CVB_INV_2", "C2_CMO_INV_2",
      "C2_CMA_INV_4", "C2_CSU_INV_4", "C2_CVB_INV_4", "C2_CMO_INV_4", "C2_CMA_STD", "C2_DICE_INV"]
C4 = ["C4_CSU_INV", "C4_CMA_INV", "C4_CMO_INV"]
ACK = ["rstn", "nor", "and"]      # acknowledge of a plain stage, forced low by the reset
ACK_BN = ["or", "nand"]           # acknowledge of a C2_BN_INV stage, forced high
BN_EVERY = 5                      # every 5th free stage is a C2_BN_INV
FANS = ("rstn", "rst", "go", "step", "hold")
DEFAULTS = {"pipelines": 6, "head": 4, "branches": [2, 3], "branch": 8, "tail": 6, "data_pipelines": 3,
            "data_stages": 16, "data_width": 2, "rings": 4, "ring": 12, "fanout": 8, "tokens": 6, "phases": 40}


@dataclass
class Inst:
    cell: str
    name: str
    pins: dict
    role: str


@dataclass
class Block:
    name: str
    p: dict
    insts: list = field(default_factory=list)
    inputs: list = field(default_factory=lambda: ["rstn", "go", "step", "hold"])
    outputs: list = field(default_factory=lambda: ["tie_hi", "tie_lo"])
    stages: list = field(default_factory=list)       # (pipeline, Q net) of every pipeline stage
    rings: list = field(default_factory=list)        # per ring: its stages' Q nets, stage 0 first
    mutexes: list = field(default_factory=list)      # per MUTEX: (R1, R2, G1, G2 nets)
    data: list = field(default_factory=list)         # per data pipeline: XNOR (True) / XOR per logic stage
    pipes: list = field(default_factory=list)        # control pipeline names, then data pipeline names
    cuts: list = field(default_factory=list)         # (inst, from pin, to pin): loop arcs the SDC cuts
    fans: dict = field(default_factory=lambda: {f: [] for f in FANS})
    k: int = 0                                       # stage counter: which C-element, which acknowledge

    def add(self, cell: str, name: str, role: str, **pins) -> str:
        self.insts.append(Inst(cell, name, pins, role))
        return pins[cells_mod.get(cell).outputs[0]]

    def fan(self, source: str) -> str:
        """A load of the fan-out tree of SOURCE; its net is chosen when every load is known."""
        net = f"@{source}{len(self.fans[source])}"
        self.fans[source].append(net)
        return net


def generated() -> list[str]:
    """The blocks made by this generator: a folder of blocks/ whose block.yaml has `generate:`."""
    out = []
    for f in sorted(BLOCKS.glob("*/block.yaml")):
        d = yaml.safe_load(f.read_text())
        if isinstance(d, dict) and "generate" in d:
            out.append(f.parent.name)
    return out


def load(name: str) -> dict:
    """blocks/NAME/block.yaml's `generate:` section over DEFAULTS."""
    path = BLOCKS / name / "block.yaml"
    if not path.exists():
        raise ZicelError(f"{path} missing: write the block's parameters there under 'generate:' ({', '.join(DEFAULTS)})")
    gen = (yaml.safe_load(path.read_text()) or {}).get("generate")
    if not isinstance(gen, dict):
        raise ZicelError(f"{path}: no 'generate:' section; put the parameters ({', '.join(DEFAULTS)}) under it")
    bad = sorted(set(gen) - set(DEFAULTS))
    if bad:
        raise ZicelError(f"{path}: unknown parameter(s) {', '.join(bad)}; known: {', '.join(DEFAULTS)}")
    p = {**DEFAULTS, **gen}
    for k, v in p.items():
        if k == "branches":
            ok = isinstance(v, list) and v and all(x in (2, 3) for x in v)
        else:
            ok = isinstance(v, int) and not isinstance(v, bool) and v >= 1
        if not ok:
            raise ZicelError(f"{path}: {k} = {v!r}; want " + ("a list of 2s and 3s" if k == "branches" else "an integer >= 1"))
    if p["ring"] < 4 or p["data_width"] < 2 or p["head"] < 2 or p["branch"] < 1 or p["tail"] < 1 or p["fanout"] < 2:
        raise ZicelError(f"{path}: needs ring >= 4, data_width >= 2, head >= 2, branch >= 1, tail >= 1, fanout >= 2")
    return p


# --- stages and acknowledges ------------------------------------------------------------
def ack(b: Block, gate: str, style: str, c_next: str, n: str | None = None) -> str:
    """Net GATE_a: the acknowledge made from the successor's output C_NEXT (or its inverse N)."""
    net = f"{gate}_a"
    if style == "nor":
        return b.add("NOR2", f"{gate}_g", "acknowledge NOR2(c, rst)", A=c_next, B=b.fan("rst"), Y=net)
    if style == "or":
        return b.add("OR2", f"{gate}_g", "acknowledge of a C2_BN_INV stage, OR2(c, rst)", A=c_next,
                     B=b.fan("rst"), X=net)
    n = n or b.add("INV_1", f"{gate}_i", "acknowledge inverter", A=c_next, Y=f"{gate}_n")
    if style == "rstn":
        return b.add("C2_RSTN_INV", f"{gate}_g", "acknowledge reset gate (A = B)", A=n, B=n, RN=b.fan("rstn"), Q=net)
    if style == "and":
        return b.add("AND2", f"{gate}_g", "acknowledge AND2(!c, rstn)", A=n, B=b.fan("rstn"), X=net)
    return b.add("NAND2", f"{gate}_g", "acknowledge of a C2_BN_INV stage, NAND2(!c, rstn)", A=n,
                 B=b.fan("rstn"), Y=net)


def stage(b: Block, pipe: str, name: str, req: str, plain: bool = False, ack_net: str | None = None,
          role: str = "pipeline stage") -> tuple[str, str]:
    """A stage C-element NAME (request REQ, acknowledge ACK_NET or NAME_a); returns (Q net, the
    style its acknowledge must have). PLAIN: no C2_BN_INV here."""
    bn = not plain and b.k % BN_EVERY == BN_EVERY - 1
    cell = "C2_BN_INV" if bn else C2[b.k % len(C2)]
    style = ACK_BN[b.k % 2] if bn else ACK[b.k % len(ACK)]
    b.k += 1
    q = b.add(cell, name, role + (" (acknowledge uninverted)" if bn else ""), A=req, B=ack_net or f"{name}_a", Q=f"{name}_c")
    if pipe:
        b.stages.append((pipe, q))
    b.cuts.append((name, "B", "Q"))
    return q, style


def chain(b: Block, pipe: str, pre: str, n: int, req: str, last_ack: str | None = None) -> tuple[list, tuple]:
    """N stages PRE0.. after REQ, each acknowledged by its successor; the last one is plain and,
    given LAST_ACK, acknowledged by that net. Returns (Q nets, (last stage, its style))."""
    qs, pend = [], None
    for i in range(n):
        last = i == n - 1
        q, style = stage(b, pipe, f"{pre}{i}", req, plain=last, ack_net=last_ack if last else None)
        if pend:
            ack(b, *pend, q)
        pend, req = (f"{pre}{i}", style), q
        qs.append(q)
    return qs, pend


def env_ack(b: Block, last: str, ack_in: str) -> None:
    """The last stage's acknowledge from the environment: INV_4 on ack_in, reset gate."""
    n = b.add("INV_4", f"{last}_ie", "inverter on the external ack_in", A=ack_in, Y=f"{last}_ne")
    b.add("C2_RSTN_INV", f"{last}_g", "acknowledge reset gate of the last stage", A=n, B=n, RN=b.fan("rstn"),
          Q=f"{last}_a")


def ports(b: Block, pipe: str) -> tuple[str, str, str, str]:
    names = tuple(f"{x}_{pipe}" for x in ("req_in", "ack_in", "ack_out", "req_out"))
    b.inputs += names[:2]
    b.outputs += names[2:]
    b.pipes.append(pipe)
    return names


# --- motifs -----------------------------------------------------------------------------
def control(b: Block, p: int) -> None:
    """Control pipeline p<P>: entry gate, head, fork, branches, join, tail."""
    pre, par = f"p{p}", b.p
    req_in, ack_in, ack_out, req_out = ports(b, pre)
    r = b.add("C2_ASYM_INV", f"{pre}_gate", "entry gate: a token enters on req_in & go", A=req_in, B=b.fan("go"),
              Q=f"{pre}_r")
    heads, pend = chain(b, pre, f"{pre}_h", par["head"] - 1, r)
    b.add("BUF_2", f"{pre}_oa", "channel output ack_out", A=heads[0], X=ack_out)
    nb = par["branches"][p % len(par["branches"])]
    f = f"{pre}_fork"
    fq, _ = stage(b, pre, f, heads[-1], plain=True, role=f"fork stage into {nb} branches")
    ack(b, *pend, fq)
    jn = f"{pre}_join"
    firsts, tails = [], []
    for j in range(nb):
        qs, _ = chain(b, pre, f"{pre}_b{j}s", par["branch"], fq, last_ack=f"{jn}_b_a")
        firsts.append(qs[0])
        tails.append(qs[-1])
    ns = [b.add("INV_2", f"{f}_i{j}", "fork acknowledge inverter", A=q, Y=f"{f}_n{j}") for j, q in enumerate(firsts)]
    if nb == 2:
        b.add("C2_RSTN_INV", f"{f}_g", "fork acknowledge: C-element of both branches, reset", A=ns[0], B=ns[1],
              RN=b.fan("rstn"), Q=f"{f}_a")
    else:
        j3 = b.add("C3_CSU_INV", f"{f}_j", "fork acknowledge: C-element of three branches", A=ns[0], B=ns[1],
                   C=ns[2], Q=f"{f}_jq")
        b.add("AND2", f"{f}_g", "fork acknowledge reset gate", A=j3, B=b.fan("rstn"), X=f"{f}_a")
    cell, ackpin = ("C3_CSU_INV", "C") if nb == 2 else (C4[p % len(C4)], "D")
    pins = dict(zip("ABC", tails), **{ackpin: f"{jn}_a"})
    jq = b.add(cell, jn, f"join stage of {nb} branches", Q=f"{jn}_c", **pins)
    b.stages.append((pre, jq))
    b.cuts.append((jn, ackpin, "Q"))
    ack(b, f"{jn}_b", "rstn", jq)           # the branch ends' shared acknowledge: net JOIN_b_a
    qs, pend = chain(b, pre, f"{pre}_t", par["tail"], jq)
    ack(b, jn, ACK[p % len(ACK)], qs[0])
    b.add("BUF_2", f"{pre}_or", "channel output req_out", A=qs[-1], X=req_out)
    env_ack(b, pend[0], ack_in)


def data(b: Block, d: int) -> None:
    """Bundled-data pipeline d<D>: controller, latches, XOR / XNOR logic, delay per stage."""
    pre, par, w = f"d{d}", b.p, b.p["data_width"]
    req_in, ack_in, ack_out, req_out = ports(b, pre)
    din = [f"din_{pre}_{i}" for i in range(w)]
    b.inputs += din
    b.outputs += [f"dout_{pre}_{i}" for i in range(w)]
    req = b.add("C2_ASYM_INV", f"{pre}_gate", "entry gate: a token enters on req_in & go", A=req_in, B=b.fan("go"),
                Q=f"{pre}_r")
    xnors, bits = [], din
    for k in range(par["data_stages"]):
        s = f"{pre}_s{k}"
        if k:
            a, c = bits[0], bits[1]
            xn = k % 2 == 0
            xnors.append(xn)
            if xn:   # XNOR = OR2(AND2, NOR2)
                x1 = b.add("AND2", f"{s}_l1", "data logic (XNOR)", A=a, B=c, X=f"{s}_x1")
                x2 = b.add("NOR2", f"{s}_l2", "data logic (XNOR)", A=a, B=c, Y=f"{s}_x2")
                y = b.add("OR2", f"{s}_l3", "data logic (XNOR)", A=x1, B=x2, X=f"{s}_y")
            else:    # XOR = AND2(OR2, NAND2)
                x1 = b.add("OR2", f"{s}_l1", "data logic (XOR)", A=a, B=c, X=f"{s}_x1")
                x2 = b.add("NAND2", f"{s}_l2", "data logic (XOR)", A=a, B=c, Y=f"{s}_x2")
                y = b.add("AND2", f"{s}_l3", "data logic (XOR)", A=x1, B=x2, X=f"{s}_y")
            bits = bits[1:] + [y]
        q, _ = stage(b, pre, s, req, plain=True, role="bundled-data stage controller")
        n = b.add("INV_1", f"{s}_i", "latch enable and acknowledge inverter", A=q, Y=f"{s}_n")
        if k:
            ack(b, f"{pre}_s{k - 1}", "rstn" if k % 2 else "and", q, n=n)
        bits = [b.add("LATCH", f"{s}_lat{i}", "data latch, transparent while the stage is empty", D=x, EN=n,
                      Q=f"{s}_q{i}") for i, x in enumerate(bits)]
        if k < par["data_stages"] - 1:
            req = b.add("DLY4" if k % 2 else "DLY2", f"{s}_dl", "request delay (bundled data)", A=q, X=f"{s}_rd")
        if not k:
            b.add("BUF_2", f"{pre}_oa", "channel output ack_out", A=q, X=ack_out)
    b.add("BUF_2", f"{pre}_or", "channel output req_out", A=q, X=req_out)
    for i, x in enumerate(bits):
        b.add("BUF_2", f"{pre}_od{i}", "data output", A=x, X=f"dout_{pre}_{i}")
    env_ack(b, s, ack_in)
    b.data.append(xnors)


def ring(b: Block, r: int) -> None:
    """Ring r<R>: one token, a step gate and a hold gate on the forward wires."""
    pre, m = f"r{r}", b.p["ring"]
    c = [f"{pre}_s{i}_c" for i in range(m)]
    step_at, hold_at = m // 2, m - 1
    fwd = list(c)
    fwd[step_at] = b.add("C2_ASYM_INV", f"{pre}_gs", "ring gate: rises only while step = 1", A=c[step_at],
                         B=b.fan("step"), Q=f"{pre}_fs")
    fwd[hold_at] = b.add("C2_ASYMR_INV", f"{pre}_gh", "ring gate: falls only while hold = 0", A=c[hold_at],
                         B=b.fan("hold"), Q=f"{pre}_fh")
    for i in range(2):   # the token: stage 0 set, stage 1 cleared by the reset
        cell, pin = ("C2_SETN_INV", "SN") if i == 0 else ("C2_RSTN_INV", "RN")
        b.add(cell, f"{pre}_s{i}", f"ring stage {i}, {'set' if i == 0 else 'cleared'} by the reset", A=fwd[i - 1],
              B=f"{pre}_s{i}_a", Q=c[i], **{pin: b.fan("rstn")})
        b.cuts.append((f"{pre}_s{i}", "B", "Q"))
        b.add("INV_1", f"{pre}_s{i}_i", "ring acknowledge inverter", A=c[i + 1], Y=f"{pre}_s{i}_a")
    b.cuts.append((f"{pre}_s0", "A", "Q"))     # the ring's own loop
    pend = None
    for i in range(2, m):
        q, style = stage(b, "", f"{pre}_s{i}", fwd[i - 1], role="ring stage")
        if pend:
            ack(b, *pend, q)
        pend = (f"{pre}_s{i}", style)
    ack(b, *pend, c[0])
    b.add("BUF_2", f"{pre}_o", "ring output", A=c[0], X=f"ring_{pre}")
    b.outputs.append(f"ring_{pre}")
    b.rings.append(c)


def arbiter(b: Block, k: int) -> None:
    """MUTEX m<K> between stage 1 of ring 2K and stage 2 of ring 2K+1 (the rings move in step: the
    same stage of each would request at the same instant every time); grants to outputs."""
    pre = f"m{k}"
    r = (b.rings[2 * k][1], b.rings[2 * k + 1][2])
    g = (f"{pre}_g1", f"{pre}_g2")
    b.add("MUTEX", pre, "arbiter of two rings' stages", R1=r[0], R2=r[1], G1=g[0], G2=g[1])
    for i, net in enumerate(g, 1):
        b.add("BUF_2", f"{pre}_o{i}", "grant output", A=net, X=f"grant{i}_{pre}")
        b.outputs.append(f"grant{i}_{pre}")
    b.mutexes.append(r + g)


def trees(b: Block) -> dict:
    """Fan-out trees from the ports (rst from rstn through INV_4); placeholder -> net."""
    fanout, nets = b.p["fanout"], {}

    def drive(src: str, loads: list, tag: str) -> None:
        if len(loads) <= fanout:
            nets.update({ld: src for ld in loads})
            return
        size = -(-len(loads) // fanout)
        for g in range(0, len(loads), size):
            out = f"{tag}_{g // size}"
            b.add("BUF_2" if size <= fanout else "BUF_4", f"{out}_b", "fan-out tree buffer", A=src, X=out)
            drive(out, loads[g:g + size], out)
    b.add("INV_4", "rst_i", "active-high reset rst = !rstn (root of the rst tree)", A=b.fan("rstn"), Y="rst")
    for src in FANS:
        root = src if src == "rst" else b.add("BUF_4", f"{src}_b", "fan-out tree root", A=src, X=f"{src}_t")
        drive(root, b.fans[src], f"{src}_t")
    return nets


def build(name: str, p: dict) -> Block:
    b = Block(name, p)
    for i in range(p["pipelines"]):
        control(b, i)
    for i in range(p["data_pipelines"]):
        data(b, i)
    for i in range(p["rings"]):
        ring(b, i)
    for k in range(p["rings"] // 2):
        arbiter(b, k)
    b.add("TIEHI", "tie_h", "constant output tie_hi", H="tie_hi")
    b.add("TIELO", "tie_l", "constant output tie_lo", L="tie_lo")
    nets = trees(b)
    for ins in b.insts:
        ins.pins = {k: nets.get(v, v) for k, v in ins.pins.items()}
    used = {i.cell for i in b.insts}
    missing = [c.name for c in cells_mod.select("all") if c.kind not in ("tap", "fill") and c.name not in used]
    if missing:
        raise ZicelError(f"blocks/{name}/block.yaml: the block leaves out {', '.join(missing)}; raise pipelines,"
                         " data_pipelines, rings or the stage counts")
    return b


# --- files --------------------------------------------------------------------------------
def verilog(b: Block) -> str:
    wires = sorted({v for i in b.insts for v in i.pins.values()} - set(b.inputs) - set(b.outputs))
    lines = [f"// {b.name}: generated by zicel.blocks.generate from blocks/{b.name}/block.yaml"
             f" (`zicel generate {b.name}`); do not edit.",
             f"// {len(b.insts)} cell instances: {b.p['pipelines']} control pipelines, {b.p['data_pipelines']}"
             f" bundled-data pipelines, {b.p['rings']} rings, {len(b.mutexes)} arbiters, fan-out trees.",
             f"module {b.name} ("]
    lines += [f"    input  {n}," for n in b.inputs]
    lines += [f"    output {n}{',' if k < len(b.outputs) - 1 else ''}" for k, n in enumerate(b.outputs)]
    lines += [");"] + [f"    wire {w};" for w in wires]
    for i in b.insts:
        conns = ", ".join(f".{k}({v})" for k, v in i.pins.items())
        lines.append(f"    {i.cell:<13} {i.name} ({conns});   // {i.role}")
    return "\n".join(lines + ["endmodule", ""])


def sdc(b: Block) -> str:
    lines = [f"# {b.name}: generated by zicel.blocks.generate; do not edit.",
             "# A self-timed block has no clock: a virtual clock gives the ports a reference.",
             "create_clock -name vclk -period 100",
             "set_input_delay  0 -clock vclk [all_inputs]", "set_output_delay 0 -clock vclk [all_outputs]",
             "set_input_transition 0.2 [all_inputs]", "set_load 0.01 [all_outputs]",
             "# Every handshake loop cut on purpose at its stage's acknowledge arc; each ring also at its",
             "# stage 0's request arc (the ring's own loop)."]
    lines += [f"set_disable_timing -from {a} -to {z} [get_cells {i}]" for i, a, z in b.cuts]
    return "\n".join(lines + [""])


def roles(b: Block) -> str:
    """roles.yaml: each cell's jobs in the block, with how many instances do each (reports/block.md)."""
    jobs: dict = {}
    for i in b.insts:
        jobs.setdefault(i.cell, {}).setdefault(i.role, 0)
        jobs[i.cell][i.role] += 1
    text = {c: "; ".join(f"{r} ({n})" for r, n in sorted(v.items(), key=lambda kv: (-kv[1], kv[0])))
            for c, v in sorted(jobs.items())}
    return f"# {b.name}: generated by zicel.blocks.generate; do not edit.\n" + yaml.safe_dump(text, width=1000)


def generate(name: str, say=print) -> list:
    """Write blocks/NAME/NAME.v, NAME.sdc, NAME_tb.v from blocks/NAME/block.yaml; the files written."""
    from .testbench import testbench
    b = build(name, load(name))
    d = BLOCKS / name
    out = {d / f"{name}.v": verilog(b), d / f"{name}.sdc": sdc(b), d / f"{name}_tb.v": testbench(b),
           d / "roles.yaml": roles(b)}
    for path, text in out.items():
        tools.write_atomic(path, text)
    say(f"generate {name}: {len(b.insts)} instances, {len(b.stages)} pipeline stages, {len(b.rings)} rings -> {d}")
    return list(out)
