"""Qcrit of one node in one memory state: bracket the charge, then bisect it (in
log) until the largest charge that kept the state and the smallest that flipped
it are within PREC of each other."""
from __future__ import annotations

import math

from .. import logic
from . import nodes
from .bench import Bench, probe
from ..errors import ZicelError
from .config import PREC, Q_FACTOR, Q_MAX, Q_MIN, Q_START


def qcrit(b: Bench, state: logic.State, lv: dict, net: str, q_start: float = Q_START) -> dict:
    """-> {net, node, high, level, lo, hi, qcrit (geometric mean of lo, hi; None when
    nothing up to Q_MAX flips), probes, monotone}. HIGH: the net's level before the
    strike is above VDD/2, so the strike discharges it (else it charges it)."""
    _, level = lv[net]
    high = level > b.corner.vdd / 2
    node, site = nodes.strike_terminal(b.cell, b.dut, net, high, b.nmap)
    seen: list[tuple[float, bool]] = []

    def flips(q: float) -> bool:
        r = probe(b, state, lv, net, high, q)
        seen.append((q, r["flipped"]))
        return r["flipped"]

    lo, hi = 0.0, None
    q = min(q_start, Q_MAX)
    while hi is None or lo == 0.0:      # bracket: grow or shrink by Q_FACTOR
        if flips(q):
            hi = q
            if lo == 0.0:
                q = q / Q_FACTOR
                if q < Q_MIN:
                    raise ZicelError(f"{b.cell.name} {b.corner.name}: {net} flips the state in "
                                     f"{logic.Logic(b.cell).when(state)} with {hi:.2e} C; the state does not hold")
        else:
            lo = q
            if hi is None:
                if q >= Q_MAX:
                    break
                q = min(q * Q_FACTOR, Q_MAX)
    if hi is not None:
        while hi / lo > 1 + PREC:
            q = math.sqrt(lo * hi)
            if flips(q):
                hi = q
            else:
                lo = q
    monotone = all((not f) or q >= (hi or math.inf) for q, f in seen) and all(f or q <= lo for q, f in seen)
    return {"net": net, "node": node, "site": site, "high": high, "level": level, "lo": lo, "hi": hi,
            "qcrit": math.sqrt(lo * hi) if hi is not None else None, "probes": len(seen),
            "monotone": monotone, "seen": sorted(seen)}
