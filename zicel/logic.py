"""The logic of a cell, read from its table's `logic`: the one place every view
and check takes it from (Verilog behaviour, the logic proof's walk, Liberty arcs,
statetables and leakage states, tau's race, the block benches).

A table's `logic` maps each output pin to
  - a combinational expression over the input pins, e.g. {Y: "!A"}; "1" / "0"
    are the constants of the tie cells;
  - or, for a state-holding output, {set: EXPR, reset: EXPR}: the output goes 1
    while `set` is true, 0 while `reset` is true (reset wins when both are), and
    holds otherwise. The shorthand "C(A,B,...)" is set = all inputs 1, reset =
    all inputs 0. A set or reset may also name the cell's OTHER state-holding
    outputs: an arbiter's grants exclude each other (MUTEX: G1 set = R1 & !G2).
    Such outputs settle one at a time, in pin order, until none changes
    (Logic.step): when two could rise at once -- both requests arriving together,
    which no single-input change does -- the first in pin order takes it.
Expressions use pin names, 0/1, ! ~ & | ^ && || and parentheses.

Logic(cell) is the cell as a state machine over single-input changes: a State is
(input vector, values of the state-holding outputs), None where unknown.
"""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass

from .cells import Cell
from .errors import ZicelError

_C_FORM = re.compile(r"^\s*C\s*\(\s*([A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*)\s*\)\s*$")
TOKEN = re.compile(r"\s*(?:(1'b[01]|[01])|([A-Za-z_]\w*)|(&&|\|\||[!~&|^()]))")


@dataclass(frozen=True)
class SetReset:
    """A state-holding output: goes 1 on set, 0 on reset (reset wins), else holds."""
    set: str
    reset: str


def check_expr(expr: str, inputs: list[str], where: str) -> None:
    """EXPR may only use the inputs, 0/1 constants and ! ~ & | ^ && || ( )."""
    pos, depth = 0, 0
    text = str(expr)
    if not text.strip():
        raise ZicelError(f"{where}: empty logic expression")
    while pos < len(text):
        if text[pos:].strip() == "":
            break
        m = TOKEN.match(text, pos)
        if not m:
            raise ZicelError(f"{where}: cannot read {text[pos:]!r} in logic {text!r} "
                             "(use pin names, 0/1, ! ~ & | ^ && || and parentheses)")
        if m.group(2) and m.group(2) not in inputs:
            raise ZicelError(f"{where}: logic {text!r} names {m.group(2)!r}, not an input pin ({', '.join(inputs)})")
        depth += {"(": 1, ")": -1}.get(m.group(3) or "", 0)
        if depth < 0:
            raise ZicelError(f"{where}: unbalanced parentheses in logic {text!r}")
        pos = m.end()
    if depth:
        raise ZicelError(f"{where}: unbalanced parentheses in logic {text!r}")


def functions(cell: Cell) -> dict:
    """Output pin -> expression string (combinational) or SetReset, checked."""
    out = {}
    logic = cell.logic or {}
    for pin in logic:
        if cell.pins.get(pin) != "output":
            raise ZicelError(f"cells/{cell.name}.yaml: logic for {pin!r}, which is not an output pin")
    held = [p for p in cell.outputs if isinstance(logic.get(p), dict)]
    for pin in cell.outputs:
        where = f"cells/{cell.name}.yaml logic {pin}"
        if pin not in logic:
            raise ZicelError(f"cells/{cell.name}.yaml: output {pin} has no `logic` entry")
        f = logic[pin]
        if isinstance(f, dict):
            if set(f) != {"set", "reset"}:
                raise ZicelError(f"{where}: a state-holding output needs exactly set and reset, got {sorted(f)}")
            st = SetReset(str(f["set"]).strip(), str(f["reset"]).strip())
            names = cell.inputs + [p for p in held if p != pin]    # the other state outputs (module docstring)
            check_expr(st.set, names, where + ".set")
            check_expr(st.reset, names, where + ".reset")
            out[pin] = st
            continue
        f = str(int(f)) if isinstance(f, (bool, int)) else str(f)
        m = _C_FORM.match(f)
        if m:
            ins = [s.strip() for s in m.group(1).split(",")]
            for i in ins:
                if i not in cell.inputs:
                    raise ZicelError(f"{where}: C({m.group(1)}) names {i!r}, not an input pin")
            out[pin] = SetReset(" & ".join(ins), " & ".join("!" + i for i in ins))
            continue
        check_expr(f, cell.inputs, where)
        out[pin] = f.strip()
    return out


def is_state_holding(cell: Cell) -> bool:
    try:
        return any(isinstance(f, SetReset) for f in functions(cell).values())
    except ZicelError:
        return False


def evaluate(expr: str, values: dict):
    """Value (0/1) of a checked expression for 0/1 VALUES; a name whose value is None
    (an unknown state output) gives None unless the value does not depend on it."""
    unknown = sorted({m.group(2) for m in TOKEN.finditer(expr) if m.group(2) and values.get(m.group(2)) is None})
    if unknown:
        seen = {evaluate(expr, {**values, **dict(zip(unknown, bits))})
                for bits in itertools.product((0, 1), repeat=len(unknown))}
        return seen.pop() if len(seen) == 1 else None
    py = []
    for m in TOKEN.finditer(expr):
        const, name, op = m.groups()
        if const:
            py.append(const[-1])
        elif name:
            py.append(str(int(values[name])))
        else:
            py.append({"!": "~", "~": "~", "&&": "&", "||": "|"}.get(op, op))
    return eval(" ".join(py), {"__builtins__": {}}) & 1  # noqa: S307 (tokens checked above)


def next_state(st: SetReset, values: dict, q):
    """Next value of a state-holding output (q, and state outputs in VALUES, may be None = unknown)."""
    r, s = evaluate(st.reset, values), evaluate(st.set, values)
    kept = 1 if s == 1 else (q if s == 0 else (1 if q == 1 else None))   # the value if reset is false
    if r == 1:
        return 0
    if r == 0:
        return kept
    return 0 if kept == 0 else None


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
        self.funcs = functions(cell) if cell.outputs else {}
        self.state_outs = [o for o, f in self.funcs.items() if isinstance(f, SetReset)]
        self._moves: dict = {}
        self._steps: dict = {}

    def env(self, vec) -> dict:
        return dict(zip(self.inputs, vec))

    def step(self, vec, qs) -> tuple:
        """State outputs after input vector VEC from QS: each in pin order from the values
        so far, until none changes (module docstring). Kept per (VEC, QS): a pure function."""
        key = (tuple(vec), tuple(qs))
        if key not in self._steps:
            self._steps[key] = self._step(vec, qs)
        return self._steps[key]

    def _step(self, vec, qs) -> tuple:
        qs = list(qs)
        for _ in range(len(self.state_outs) + 1):
            before = list(qs)
            for i, o in enumerate(self.state_outs):
                qs[i] = next_state(self.funcs[o], {**self.env(vec), **dict(zip(self.state_outs, qs))}, qs[i])
            if qs == before:
                return tuple(qs)
        raise ZicelError(f"cells/{self.cell.name}.yaml: the state outputs do not settle for inputs {vec}")

    def outputs(self, s: State) -> dict:
        e = self.env(s.vec)
        out = {}
        for o, f in self.funcs.items():
            out[o] = s.qs[self.state_outs.index(o)] if isinstance(f, SetReset) else evaluate(f, e)
        return out

    def vectors(self):
        return itertools.product((0, 1), repeat=len(self.inputs))

    def initial(self) -> State:
        """First input vector (all 0 first) that determines every state output."""
        for vec in self.vectors():
            qs = self.step(vec, (None,) * len(self.state_outs))
            if None not in qs:
                return State(vec, qs)
        raise ZicelError(f"{self.cell.name}: no input vector sets or resets every state output")

    def unknown(self) -> State:
        """First input vector that leaves a state output unknown (a hold vector), with
        the outputs unknown; for a cell that holds nothing, the first vector."""
        none = (None,) * len(self.state_outs)
        for vec in self.vectors():
            qs = self.step(vec, none)
            if None in qs:
                return State(vec, qs)
        vec = next(iter(self.vectors()))
        return State(vec, self.step(vec, none))

    def flip(self, s: State, i: int) -> State:
        vec = list(s.vec)
        vec[i] ^= 1
        vec = tuple(vec)
        return State(vec, self.step(vec, s.qs))

    def reachable(self, start: State | None = None) -> list[State]:
        start = start or self.initial()
        seen, todo = {start}, deque([start])
        while todo:
            s = todo.popleft()
            for i in range(len(self.inputs)):
                n = self.flip(s, i)
                if n not in seen:
                    seen.add(n)
                    todo.append(n)
        return sorted(seen, key=lambda s: (s.vec, tuple(-1 if q is None else q for q in s.qs)))

    def path(self, a: State, b: State, together: bool = False) -> list[State]:
        """Shortest list of states after each single-input change from a to b; with
        TOGETHER, over moves(): inputs that switch no output may change in one step
        (B, C, D of a four-input C-element leave its hold at once, not one by one)."""
        if a == b:
            return []
        nbrs = self.moves if together else (lambda s: [self.flip(s, i) for i in range(len(self.inputs))])
        prev, todo = {a: None}, deque([a])
        while todo:
            s = todo.popleft()
            for n in nbrs(s):
                if n not in prev:
                    prev[n] = s
                    if n == b:
                        out = [n]
                        while prev[out[-1]] != a:
                            out.append(prev[out[-1]])
                        return out[::-1]
                    todo.append(n)
        raise ZicelError(f"{self.cell.name}: state {b} unreachable from {a}")

    def holds(self, s: State, vec: tuple) -> bool:
        """Changing S's inputs to VEC all at once switches no output, in whatever order
        the inputs cross: every vector between the two (each changed input at its old
        or its new value) leaves every output as in S (a hold of a C-element)."""
        want = self.outputs(s)
        diff = [i for i, (a, b) in enumerate(zip(s.vec, vec)) if a != b]
        for sub in itertools.product((0, 1), repeat=len(diff)):
            v = list(s.vec)
            for i, f in zip(diff, sub):
                v[i] ^= f
            if self.outputs(State(tuple(v), self.step(tuple(v), s.qs))) != want:
                return False
        return True

    def moves(self, s: State) -> list[State]:
        """The states one step from S: each single-input change, then each change of
        several inputs at once that holds() (the outputs stay as they are)."""
        if s not in self._moves:
            out = [self.flip(s, i) for i in range(len(self.inputs))]
            for vec in self.vectors():
                if sum(a != b for a, b in zip(s.vec, vec)) > 1 and self.holds(s, vec):
                    out.append(State(vec, s.qs))
            self._moves[s] = out
        return self._moves[s]

    def walk(self) -> list[State]:
        """From unknown(), a walk that takes EVERY single-input change out of EVERY
        reachable state with its outputs defined: each set and reset vector is
        entered from every neighbour, each hold vector from both sides; the walk
        moves on a shortest path whenever the current state has no untaken change."""
        n = len(self.inputs)
        start = self.unknown()
        uncovered = {(s, i) for s in self.reachable(start) if None not in s.qs for i in range(n)}
        walk, cur = [start], start
        while uncovered:
            free = [i for i in range(n) if (cur, i) in uncovered]
            if free:
                uncovered.discard((cur, free[0]))
                cur = self.flip(cur, free[0])
                walk.append(cur)
                continue
            prev, todo, goal = {cur: None}, deque([cur]), None
            while todo and goal is None:
                s = todo.popleft()
                for i in range(n):
                    t = self.flip(s, i)
                    if t not in prev:
                        prev[t] = (s, i)
                        if any((t, j) in uncovered for j in range(n)):
                            goal = t
                            break
                        todo.append(t)
            if goal is None:
                raise ZicelError(f"{self.cell.name}: the covering walk is stuck (states not mutually reachable)")
            path, t = [], goal
            while prev[t] is not None:
                s, i = prev[t]
                path.append((s, i))
                t = s
            for s, i in reversed(path):
                uncovered.discard((s, i))
                cur = self.flip(s, i)
                walk.append(cur)
        return walk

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
        arcs = [Arc(pin, o, ir, orise, min(lst)[3]) for (pin, o, ir, orise), lst in cands.items()]
        order = {p: i for i, p in enumerate(self.cell.pins)}
        return sorted(arcs, key=lambda a: (order[a.out], order[a.pin], not a.out_rise, a.in_rise))

    def sense(self, pin: str, out: str) -> str:
        kinds = {a.in_rise == a.out_rise for a in self.arcs() if a.pin == pin and a.out == out}
        if kinds == {True}:
            return "positive_unate"
        if kinds == {False}:
            return "negative_unate"
        return "non_unate"       # e.g. a latch's enable: Q follows D either way

    def when(self, s: State) -> str:
        terms = [p if v else f"!{p}" for p, v in zip(self.inputs, s.vec)]
        terms += [o if q else f"!{o}" for o, q in zip(self.state_outs, s.qs)]
        return "&".join(terms)

    def statetable(self, out: str) -> tuple[str, list[str]]:
        """Liberty statetable of state output OUT: (input names, rows 'L H : - : N').
        A row that depends on another state output (an arbiter's grant) takes the value
        OUT has in every reachable state with that input vector, N where it has both."""
        f = self.funcs[out]
        i = self.state_outs.index(out)
        rows = []
        for vec in self.vectors():
            e = {**self.env(vec), **{o: None for o in self.state_outs}}
            r, s = evaluate(f.reset, e), evaluate(f.set, e)
            if r == 1:
                nxt = "L"
            elif r == 0 and s is not None:
                nxt = "H" if s else "N"
            else:
                seen = {st.qs[i] for st in self.reachable() if st.vec == tuple(vec)}
                nxt = {frozenset({0}): "L", frozenset({1}): "H"}.get(frozenset(seen), "N")
            rows.append(" ".join("H" if v else "L" for v in vec) + " : - : " + nxt)
        return " ".join(self.inputs), rows
