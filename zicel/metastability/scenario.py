"""The race of a cell, found from its logic: the memory state and the two inputs whose skew decides."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from .. import logic
from ..cells import Cell
from ..errors import ZicelError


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


def arbiter(cell: Cell) -> Scenario | None:
    """An arbiter's race (MUTEX), or None for a cell whose state outputs do not name each
    other: from the initial state two inputs X, Y whose order decides which output is set
    (R1 and R2 rising together); Q is the one X sets when it comes first, so a small skew
    (Y first) keeps Q = 0 and a large one sets it."""
    lg = logic.Logic(cell)
    named = lambda o: any(re.search(rf"\b{p}\b", lg.funcs[o].set + " " + lg.funcs[o].reset)  # noqa: E731
                          for p in lg.state_outs if p != o)
    if not any(named(o) for o in lg.state_outs):
        return None
    s0 = lg.initial()
    start = tuple(zip(cell.inputs, s0.vec))
    for x, y in itertools.permutations(range(len(cell.inputs)), 2):
        first_x, first_y = lg.flip(lg.flip(s0, x), y), lg.flip(lg.flip(s0, y), x)
        won = [o for i, o in enumerate(lg.state_outs) if first_x.qs[i] == 1 and first_y.qs[i] == 0 == s0.qs[i]]
        if won:
            return Scenario(won[0], 0, start, start, cell.inputs[x], cell.inputs[y])
    raise ZicelError(f"{cell.name}: its state outputs name each other, but no two inputs race for them")


def scenario(cell: Cell) -> Scenario:
    """The race described in the module docstring, found from the table's logic; an
    arbiter's race (arbiter()) for a cell whose state outputs name each other."""
    race = arbiter(cell)
    if race is not None:
        return race
    funcs = {p: f for p, f in logic.functions(cell).items() if isinstance(f, logic.SetReset)}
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
        if logic.evaluate(st.reset, d):
            return 0
        if logic.evaluate(st.set, d):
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
