"""Probes (cached by the content of their deck), parallel batches, and the bisection of the balance skew."""
from __future__ import annotations

import hashlib
import json
import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import spice, tools
from ..errors import ZicelError
from .bench import deck, node_rises, settle, tstop
from .config import BRACKET, DECADES, GUIDE_BELOW, OP_RETRY, PER_DECADE, PREC, SETTLE_MAX
from .fit import linfit

_SLOTS = threading.BoundedSemaphore(tools.jobs())   # ngspice processes at once (one thread each)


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
                except spice.Aborted:
                    try:
                        meas = spice.run(deck(replace(b, options={**b.options, **OP_RETRY}), skew, s), name, folder,
                                         timeout=7200)
                    except spice.Aborted as e:
                        raise SimFailed(f"{b.name} {b.corner.name}: probe at skew {skew!r} (max step {b.tmax:g} s, "
                                        f"also with {OP_RETRY}): {e}") from e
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
