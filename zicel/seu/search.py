"""Qcrit of one node in one memory state: bracket the charge, then bisect it (in
log) until the largest charge that kept the state and the smallest that flipped
it are within PREC of each other.

The bracket starts from a guess: the Qcrit of the same net in the state searched
before it, or at the corner measured before (a related search); without one, a
strike of Q_MAX first (a net that nothing up to Q_MAX flips costs one probe),
then Q_START. From a guess the step grows from 1 + 4 PREC, squared each time;
from Q_START it is Q_FACTOR. The guess only places the probes: the bracket is
what converges, so a poor guess costs probes, never the result."""
from __future__ import annotations

import math

from .. import logic
from ..errors import ZicelError
from . import nodes
from .bench import Bench, probe
from .config import PREC, Q_FACTOR, Q_MAX, Q_MIN, Q_START

NO_FLIP = "no flip"      # a guess: the related search found no flip up to Q_MAX


def qcrit(b: Bench, state: logic.State, lv: dict, net: str, guess=None) -> dict:
    """-> {net, node, site, high, level, lo, hi, qcrit (geometric mean of lo, hi; None
    when nothing up to Q_MAX flips), probes, monotone, seen}. HIGH: the net's level
    before the strike is above VDD/2, so the strike discharges it (else it charges it).
    GUESS: a related Qcrit (C), NO_FLIP, or None."""
    _, level = lv[net]
    high = level > b.corner.vdd / 2
    node, site = nodes.strike_terminal(b.cell, b.dut, net, high, b.nmap)
    seen: list[tuple[float, bool]] = []

    def flips(q: float) -> bool:
        r = probe(b, state, lv, net, high, q)
        seen.append((q, r["flipped"]))
        return r["flipped"]

    lo, hi = 0.0, None
    if not isinstance(guess, float) and not flips(Q_MAX):
        lo = Q_MAX
    else:
        hi = Q_MAX if seen else None
        q, step = (guess, 1 + 4 * PREC) if isinstance(guess, float) else (Q_START, Q_FACTOR)
        q = min(q, Q_MAX)
        while lo == 0.0 or hi is None:         # bracket: down from a flip, up from a keep
            if flips(q):
                hi = q
                if lo == 0.0:
                    q = q / step
            else:
                lo = q
                if hi is None:
                    if q >= Q_MAX:
                        break
                    q = min(q * step, Q_MAX)
            step = step * step if isinstance(guess, float) else step
            if lo == 0.0 and q < Q_MIN:
                raise ZicelError(f"{b.cell.name} {b.corner.name}: {net} flips the state in "
                                 f"{logic.Logic(b.cell).when(state)} with {hi:.2e} C; the state does not hold")
    if hi is not None and lo > 0.0:
        while hi / lo > 1 + PREC:
            q = math.sqrt(lo * hi)
            if flips(q):
                hi = q
            else:
                lo = q
    monotone = all(q >= hi for q, f in seen if f) if hi is not None else True
    monotone = monotone and all(q <= lo for q, f in seen if not f)
    return {"net": net, "node": node, "site": site, "high": high, "level": level, "lo": lo, "hi": hi,
            "qcrit": math.sqrt(lo * hi) if hi is not None else None, "probes": len(seen),
            "monotone": monotone, "seen": sorted(seen)}
