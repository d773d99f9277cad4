"""The ring blocks: the ring, its reset, the divider, and the files of blocks/ring_<t>/.

Ring. Stage i (1..L) is a C-element c_i = C(A = f_i, B = r_i): f_i is the previous stage's
output c_{i-1} (forward link), r_i the next stage's output inverted, !c_{i+1} (reverse
link). A token sits in stage i when c_i != c_{i+1}; the count of tokens N_T is even and
conserved (half carry a rising edge, half a falling one), the rest are bubbles
N_B = L - N_T. With D_f the forward delay of a stage (A -> Q) and D_r its reverse delay
(inverter + B -> Q), the period is bounded by three kinds of loop of the event graph
(zicel.ring.sta computes the exact maximum cycle mean, and these bounds beside it):
  tokens:  T >= 2 L D_f / N_T     (a token goes round in L D_f; N_T / 2 of each edge share it)
  bubbles: T >= 2 L D_r / N_B
  a stage and its successor: T >= 2 (D_f + D_r)   (c_i+ c_{i+1}+ c_i- c_{i+1}- c_i+)
The last holds for any L and N_T, so the fastest steady state is the ring whose token
and bubble bounds do not exceed it: N_T / L = D_f / (D_f + D_r). Measured with OpenSTA on
the routed CMA ring at tt (zicel.ring.sta): with the slow falling A -> Q of these C-elements
and the reset gates on two of the forward links, a stage's forward delay is nearly its
reverse one (D_f 0.49, D_r 0.51 ns, mean over stages and edges), so N_T / L = 1 / 2: four
stages and two tokens, the smallest such ring. Run through the event graph with those stage
delays (sta.candidates), every ring of 3 to 8 stages and an even number of tokens: 2.29 ns
for 4 / 2 (and 8 / 4), 2.31 for 7 / 4, 2.75 for 5 / 2, 2.92 for 3 / 2 and 6 / 4; reports/ring.md
repeats this for each topology. The token loop of the falling edge is the longest loop of
these rings by a few per cent (the pair loop close behind): two tokens share four stages
whose falling A -> Q is slower than their rising.

Reset (rstn = 0) puts the ring in RESET: every stage must see both inputs at its reset
value. A reverse link whose natural value (!c_{i+1}) disagrees gets a NAND2 (value 1,
with rstn) or NOR2 (value 0, with rst) in place of its inverter; a forward link that
disagrees (one per token: c_{i-1} != c_i there) gets an OR2 (value 1, with rst) or AND2
(value 0, with rstn) in front of the stage. For RESET = 1 1 0 0: OR2 and NAND2 on
stage 1, AND2 and NOR2 on stage 3, inverters on 2 and 4; every stage is then forced or
follows a forced neighbour (tests/test_ring.py walks every start state).
With rstn = 1 each gate is a wire or an inverter again.

Divider. The ring node c_TAP drives one inverter (t0 = !c_TAP, the ring sees the load of
one INV_1, as at its other inverters) and a second inverter makes tn0. Stage k of DIVIDER
is a master-slave toggle of two LATCH cells (transparent while EN = 1): the master
m_k = LATCH(D = !t_k, EN = tn_{k-1}), the slave t_k = LATCH(D = m_k, EN = t_{k-1}), one
inverter sn_k = !t_k, which is also the next stage's tn_k. t_k toggles on each rising
edge of t_{k-1}: 2^DIVIDER ring periods make one period of t_DIVIDER, high and low for
2^(DIVIDER-1) ring periods each but for the last slave's rise and fall delays (EN -> Q).
The first stage is latches, as the paper found it needed. A toggle of C-elements and
inverters was looked for first, by a throw-away script (not kept): every circuit of two
C-elements of two or three inputs, or three of two or three inputs, over the input, the
C-elements' outputs and their inverses, every order of firing from every start state, no
excited C-element disabled; none divides by two. With the library's other state-holding
cells allowed for two gates (C2_ASYM_INV, C2_ASYMR_INV, C2_RSTN_INV, C2_SETN_INV, LATCH),
every divider found was a pair of LATCHes, master and slave.

Four-input C-elements: the ring has no four-way synchronisation (each stage joins a
forward and a reverse link) and the divider's toggles are latches. A C4 here would have
tied inputs; or join the four ring nodes, which are never all equal (two tokens), so it
would never switch; or join the divider's ripple outputs, whose transients pass through
all ones (8 -> 7 of the down-counting chain: 1000 1001 1011 1111 0111), so it would switch
on a glitch. So none is used here.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import tools

TOPOLOGIES = {"cma": "C2_CMA_INV", "csu": "C2_CSU_INV", "cvb": "C2_CVB_INV", "cmo": "C2_CMO_INV"}
RESET = (1, 1, 0, 0)        # c_1 .. c_L while rstn = 0: two tokens (c_2 != c_3, c_4 != c_1)
TAP = 4                     # the ring node the divider reads (stage 4: plain links, like stage 2)
DIVIDER = 4                 # toggle stages: 2^4 = 16 ring periods per divided period


def block_name(topology: str) -> str:
    return f"ring_{topology}"


@dataclass
class Design:
    """One ring block as a list of cell instances: (cell, instance, {pin: net})."""
    topology: str
    reset: tuple = RESET
    tap: int = TAP
    divider: int = DIVIDER
    insts: list = field(default_factory=list)

    @property
    def stages(self) -> int:
        return len(self.reset)

    @property
    def tokens(self) -> int:
        r = self.reset
        return sum(r[i] != r[(i + 1) % len(r)] for i in range(len(r)))

    @property
    def name(self) -> str:
        return block_name(self.topology)

    @property
    def cell(self) -> str:
        return TOPOLOGIES[self.topology]

    def add(self, cell: str, inst: str, **pins) -> None:
        self.insts.append((cell, inst, pins))


def links(reset: tuple) -> list[tuple[str, str]]:
    """(forward gate, reverse gate) of each stage: 'wire' / OR2 / AND2, INV_1 / NAND2 / NOR2."""
    n = len(reset)
    out = []
    for i, v in enumerate(reset):
        prev, nxt = reset[i - 1], reset[(i + 1) % n]
        fwd = "wire" if prev == v else ("OR2" if v else "AND2")
        rev = "INV_1" if (1 - nxt) == v else ("NAND2" if v else "NOR2")
        out.append((fwd, rev))
    return out


def build(topology: str, reset: tuple = RESET, tap: int = TAP, divider: int = DIVIDER) -> Design:
    """The ring block's instances (nets: c<i> stage outputs, f<i> / r<i> gated links,
    t<k> divider stages, tn<k> their complements, m<k> masters)."""
    d = Design(topology, tuple(reset), tap, divider)
    n = d.stages
    d.add("INV_1", "u_rst", A="rstn", Y="rst")
    for i, (fwd, rev) in enumerate(links(d.reset), start=1):
        prev, nxt = f"c{(i - 2) % n + 1}", f"c{i % n + 1}"
        a = prev if fwd == "wire" else f"f{i}"
        if fwd != "wire":
            d.add(fwd, f"g_f{i}", A=prev, B="rst" if fwd == "OR2" else "rstn", X=f"f{i}")
        if rev == "INV_1":
            d.add(rev, f"g_r{i}", A=nxt, Y=f"r{i}")
        else:
            d.add(rev, f"g_r{i}", A=nxt, B="rstn" if rev == "NAND2" else "rst", Y=f"r{i}")
        d.add(d.cell, f"s{i}", A=a, B=f"r{i}", Q=f"c{i}")
    d.add("INV_1", "u_tap", A=f"c{tap}", Y="t0")
    d.add("INV_1", "u_tapn", A="t0", Y="tn0")
    for k in range(1, divider + 1):
        d.add("LATCH", f"dm{k}", D=f"tn{k}", EN=f"tn{k - 1}", Q=f"m{k}")
        d.add("LATCH", f"ds{k}", D=f"m{k}", EN=f"t{k - 1}", Q=f"t{k}")
        d.add("INV_1", f"di{k}", A=f"t{k}", Y=f"tn{k}")
    d.add("BUF_2", "u_out", A=f"t{divider}", X="div_out")
    return d


def nets(d: Design) -> list[str]:
    seen: dict = {}
    for _, _, pins in d.insts:
        for net in pins.values():
            seen.setdefault(net, None)
    return [n for n in seen if n not in ("rstn", "div_out")]


def verilog(d: Design) -> str:
    lines = [f"// {d.name}: generated by zicel.ring.design (`zicel ring blocks`); do not edit.",
             f"// A {d.stages}-stage Muller ring of {d.cell} with {d.tokens} tokens (reset state c1..c{d.stages} ="
             f" {' '.join(map(str, d.reset))}), read at c{d.tap} through a {d.divider}-stage divider of LATCH",
             "// master-slave toggles (zicel/ring/design.py: structure, reset, why five stages and two tokens).",
             f"module {d.name} (",
             "    input  rstn,     // active-low reset: holds the ring in its reset state",
             f"    output div_out   // the divider's last stage t{d.divider}: one period per {2 ** d.divider} ring periods",
             ");",
             "    wire " + ", ".join(nets(d)) + ";", ""]
    width = max(len(c) for c, _, _ in d.insts)
    for cell, inst, pins in d.insts:
        lines.append(f"    {cell:<{width}} {inst} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def disabled_arcs(d: Design) -> list[tuple[str, str, str]]:
    """(instance, from pin, to pin) cut on purpose in the SDC: every loop of the block.
    The ring's reverse arcs B -> Q, the forward arc A -> Q of stage 1 (the forward loop),
    and each master latch's D -> Q (the toggle loop slave -> inverter -> master -> slave)."""
    cuts = [(f"s{i}", "B", "Q") for i in range(1, d.stages + 1)] + [("s1", "A", "Q")]
    return cuts + [(f"dm{k}", "D", "Q") for k in range(1, d.divider + 1)]


def sdc(d: Design) -> str:
    lines = [f"# {d.name}: generated by zicel.ring.design (`zicel ring blocks`); do not edit.",
             "# A free-running ring has no clock; a virtual one gives the port a reference.",
             "create_clock -name vclk -period 100",
             "set_input_delay 0 -clock vclk [all_inputs]",
             "set_output_delay 0 -clock vclk [all_outputs]",
             "set_input_transition 0.2 [all_inputs]",
             "set_load 0.01 [all_outputs]",
             "# Every loop cut on purpose (zicel.ring.design.disabled_arcs); the ring's period is",
             "# the maximum cycle mean of its event graph, from the arc delays (zicel.ring.sta)."]
    lines += [f"set_disable_timing -from {a} -to {b} [get_cells {i}]" for i, a, b in disabled_arcs(d)]
    return "\n".join(lines) + "\n"


def divider_start(d: Design) -> list[tuple[str, int]]:
    """(latch instance, state) for the testbench: the divider has no reset (any state is a
    count) but zero-delay models start it at x; a state consistent with the reset ring."""
    out, t_prev = [], 1 - d.reset[d.tap - 1]
    for k in range(1, d.divider + 1):
        # every t_k starts at 0; a transparent master holds m_k = !t_k = 1, a closed one 0
        # (its slave is transparent and copies it: t_k = m_k = 0)
        out += [(f"dm{k}", 0 if t_prev else 1), (f"ds{k}", 0)]
        t_prev = 0
    return out


def testbench(d: Design) -> str:
    """iverilog: reset state, then free running with the library's zero-delay models (the
    ring runs in delta cycles at one instant): tokens conserved at every ring event, every
    stage toggles, and each divider stage rises once per two rising edges of the one before."""
    n, k = d.stages, d.divider
    cs = ", ".join(f"dut.c{i}" for i in range(n, 0, -1))
    ts = ", ".join(f"dut.t{j}" for j in range(k, -1, -1))
    reset = "".join(map(str, reversed(d.reset)))
    start = "\n".join(f"        dut.{inst}.state_Q = 1'b{v};" for inst, v in divider_start(d))
    return f"""// {d.name}_tb: generated by zicel.ring.design (`zicel ring blocks`); do not edit.
// The library's Verilog models have no delays: released, the ring runs in delta cycles
// at one simulation instant. The bench checks
//   1. reset: c{n}..c1 = {reset} (the divider has no reset: its latches get a start state
//      that agrees with the reset ring, as any power-up state would be a valid count);
//   2. free run: {d.tokens} tokens at every ring event (none made or lost), every stage rises;
//   3. t0 = !c{d.tap}, and each divider stage t_j rises once per two rising edges of t_(j-1);
// until t{k} has risen NRISE times. Prints "PASS {d.name} ..." or "FAIL ..." lines.
`timescale 1ns/10ps
module {d.name}_tb;
    parameter NRISE = 4;
    parameter MAX_EVENTS = 100000;   // a ring that runs but never divides ends here, not in a hang
    reg rstn = 0;
    wire div_out;
    integer errors = 0, events = 0, j;
    integer rises [0:{k}];
    integer stage_rises [1:{n}];
    {d.name} dut (.rstn(rstn), .div_out(div_out));
    wire [{n - 1}:0] c = {{{cs}}};
    wire [{k}:0] t = {{{ts}}};

    function integer tokens(input [{n - 1}:0] v);
        integer i; begin
        tokens = 0;
        for (i = 0; i < {n}; i = i + 1) tokens = tokens + (v[i] != v[(i + 1) % {n}]);
    end endfunction

    // $finish takes effect at the end of a time step, which a free-running zero-delay ring never
    // reaches: reset stops the ring first
    task stop; begin
        rstn = 0; #1 $finish;
    end endtask

    task fail(input [8*80-1:0] what); begin
        $display("FAIL %0s at ring event %0d", what, events); errors = errors + 1;
    end endtask

    initial begin
        for (j = 0; j <= {k}; j = j + 1) rises[j] = 0;
        for (j = 1; j <= {n}; j = j + 1) stage_rises[j] = 0;
    end
    genvar g;
    generate for (g = 0; g <= {k}; g = g + 1) begin : count
        always @(posedge t[g]) if (rstn) rises[g] = rises[g] + 1;
    end endgenerate
    generate for (g = 1; g <= {n}; g = g + 1) begin : stage
        always @(posedge c[g - 1]) if (rstn) stage_rises[g] = stage_rises[g] + 1;
    end endgenerate

    always @(c) if (rstn) begin
        events = events + 1;
        if (tokens(c) != {d.tokens}) fail("token count changed");
        if (events > MAX_EVENTS) begin fail("divider output never reached NRISE rising edges"); stop; end
    end

    always @(posedge t[{k}]) if (rstn && rises[{k}] >= NRISE) begin
        for (j = 1; j <= {k}; j = j + 1)
            if (rises[j - 1] - 2 * rises[j] > 1 || rises[j - 1] - 2 * rises[j] < -1)
                fail("a divider stage did not rise once per two rises of the stage before");
        for (j = 1; j <= {n}; j = j + 1)
            if (stage_rises[j] - stage_rises[1] > 1 || stage_rises[j] - stage_rises[1] < -1)
                fail("ring stages rose unequally often");
        if (t[0] !== ~c[{d.tap - 1}]) fail("t0 is not the inverted ring node");
        $display("INFO ring events %0d; rising edges of t0..t{k}: {' '.join(['%0d'] * (k + 1))}", events,
                 {', '.join(f'rises[{j}]' for j in range(k + 1))});
        if (errors == 0) $display("PASS {d.name} ring ran %0d events with {d.tokens} tokens; every stage rose; each divider stage rose once per two rises of the one before", events);
        stop;
    end

    initial begin
        #1;
{start}
        #19;
        if (c !== {n}'b{reset}) fail("reset state");
        rstn = 1;
        #100;
        fail("the ring did not run");
        $finish;
    end
endmodule
"""


def roles(d: Design) -> str:
    jobs = {d.cell: f"ring stages s1..s{d.stages}",
            "INV_1": "reverse links, reset polarity, tap (t0, tn0), divider complements",
            "NAND2": "reverse link of a stage set to 1 in reset (rstn)",
            "NOR2": "reverse links of stages cleared in reset (rst)",
            "OR2": "forward link of the stage set at a token boundary in reset",
            "AND2": "forward link of the stage cleared at a token boundary in reset",
            "LATCH": "divider: master and slave of each toggle stage",
            "BUF_2": "output div_out",
            "TAP": "well taps (tapcell, row ends and between)",
            "FILL_1": "filler", "FILL_2": "filler", "FILL_4": "filler"}
    used = {c for c, _, _ in d.insts} | {"TAP", "FILL_1", "FILL_2", "FILL_4"}
    return f"# What each cell does in {d.name} (generated by zicel.ring.design; do not edit).\n" + "".join(
        f"{c}: '{j}'\n" for c, j in jobs.items() if c in used)


def files(d: Design) -> dict[str, str]:
    """blocks/ring_<t>/ file name -> text. flow.tcl sources muller8's flow (the same steps)."""
    flow = (f"# {d.name} place and route: generated by zicel.ring.design (`zicel ring blocks`); do not edit.\n"
            "# The block flow of muller8, unchanged (every number from params.tcl).\n"
            "source params.tcl\nsource [file join $::z(blocks) muller8 flow.tcl]\n")
    return {f"{d.name}.v": verilog(d), f"{d.name}.sdc": sdc(d), f"{d.name}_tb.v": testbench(d),
            "flow.tcl": flow, "roles.yaml": roles(d)}


def write_blocks(root, topologies=tuple(TOPOLOGIES)) -> list:
    """Write blocks/ring_<t>/ for each topology; the paths written."""
    out = []
    for t in topologies:
        d = build(t)
        for fname, text in files(d).items():
            p = root / d.name / fname
            p.parent.mkdir(parents=True, exist_ok=True)
            tools.write_atomic(p, text)
            out.append(p)
    return out


def inputs_in_reset(d: Design, c: tuple, gates: list | None = None) -> list[tuple[int, int]]:
    """(A, B) of every stage while rstn = 0, given the stage outputs C (gates: links(d.reset))."""
    n, out = d.stages, []
    for i, (fwd, rev) in enumerate(gates or links(d.reset)):
        prev, nxt = c[i - 1], c[(i + 1) % n]
        a = {"wire": prev, "OR2": 1, "AND2": 0}[fwd]
        b = {"INV_1": 1 - nxt, "NAND2": 1, "NOR2": 0}[rev]
        out.append((a, b))
    return out


def check_reset(d: Design, gates: list | None = None) -> list[str]:
    """Every start state of the ring, every order of firing, with rstn = 0: the ring must end
    in d.reset and nowhere else, and never oscillate (a C-element fires when A = B != Q).
    Error lines (none when the reset is sound)."""
    n = d.stages
    errors, ends, seen = [], set(), set()
    for start in range(2 ** n):
        stack = [tuple((start >> i) & 1 for i in range(n))]
        path: set = set()
        while stack:
            c = stack.pop()
            if c in seen:
                continue
            seen.add(c)
            moves = [i for i, (a, b) in enumerate(inputs_in_reset(d, c, gates)) if a == b != c[i]]
            if not moves:
                ends.add(c)
            for i in moves:
                nxt = c[:i] + (1 - c[i],) + c[i + 1:]
                stack.append(nxt)
                path.add((c, nxt))
    # a cycle under reset: a state that can return to itself
    graph: dict = {}
    for a, b in path:
        graph.setdefault(a, []).append(b)
    state: dict = {}

    def cyclic(u) -> bool:
        state[u] = 1
        for v in graph.get(u, []):
            if state.get(v) == 1 or (v not in state and cyclic(v)):
                return True
        state[u] = 2
        return False
    if any(u not in state and cyclic(u) for u in list(graph)):
        errors.append(f"{d.name}: the ring can oscillate while rstn = 0")
    if ends != {tuple(d.reset)}:
        errors.append(f"{d.name}: with rstn = 0 the ring can stop in {sorted(''.join(map(str, e)) for e in ends)},"
                      f" not only in {''.join(map(str, d.reset))}")
    return errors
