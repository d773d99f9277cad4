"""Figures of a ring from its waveforms: crossings, periods, eq. 4 / eq. 5, edge counts.

Crossings are linearly interpolated at VDD / 2 between simulator time points, as the
paper reads its oscilloscope records at the mid level (1.65 V of 3.3 V).

Eq. 4 (ref. 002): tau = 1 / (M (T - 1)) * sum_i sum_j (t_{i,j+1} - t_{i,j}) / 2^N over
the T successive transitions (both edges) of each of M records of the divided signal;
eq. 5 its corrected sample standard deviation (divisor M (T - 1) - 1). The divided
signal is high and low for whole ring periods (design.py), so tau is half a ring
period: in the paper the T-buffer's loop delay; here the ring's half period, L / N_T
stage delays of the steady state (a token advances one stage per stage delay and N_T of
them share the L stages). The per-stage delay is therefore tau * N_T / L, and its
standard deviation sigma * N_T / L. One record (M = 1) of >= MIN_PERIODS divided periods.
"""
from __future__ import annotations

import math

MIN_PERIODS = 10        # divided periods in eq. 4 / 5 (the issue: >= 10)
SKIP_DIVIDED = 1        # divided transitions skipped after reset: the first may fall in the ring's start
                        # (a few ring periods); the next comes 2^(N-1) ring periods later
RATIO_TOL = 0.01        # divided period / 2^N against the ring period: the 1 %


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    """(time, +1 rising / -1 falling) of every crossing of LEVEL, linearly interpolated."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            out.append((t[k - 1] + (t[k] - t[k - 1]) * a / (a - b), 1 if b >= 0 else -1))
    return out


def edges(xs: list[tuple[float, int]], sense: int) -> list[float]:
    return [t for t, s in xs if s == sense]


def eq4(times: list[float], n: int) -> tuple[float, float, int]:
    """Eq. 4 and eq. 5 for one record (M = 1) of transition TIMES of an N-stage divider:
    (tau, sigma, number of intervals)."""
    d = [(b - a) / 2 ** n for a, b in zip(times, times[1:])]
    tau = sum(d) / len(d)
    sigma = math.sqrt(sum((x - tau) ** 2 for x in d) / (len(d) - 1)) if len(d) > 1 else float("nan")
    return tau, sigma, len(d)


def first_stage_count(ring_falls: list[float], t1_rises: list[float]) -> dict:
    """Does the first toggle count every ring edge? t1 rises on every second rising edge of
    t0 = !c_TAP, i.e. every second falling edge of the ring node: between two rises of t1
    lie exactly two ring falls. The count over the whole run after t1's first rise."""
    counts = [sum(1 for t in ring_falls if a < t <= b) for a, b in zip(t1_rises, t1_rises[1:])]
    wrong = [(k, c) for k, c in enumerate(counts) if c != 2]
    return {"periods": len(counts), "ring_edges": sum(counts), "wrong": wrong,
            "ok": bool(counts) and not wrong}


def analyse(wave: dict, vdd: float, d_stages: int, d_tokens: int, n: int, tap: int) -> dict:
    """Every figure of one extracted-ring run. WAVE: {'time': [...], 'c<i>': [...], 't1': [...],
    't<n>': [...]} in seconds / volts. Returns figures in ns and the list of failed checks."""
    half = vdd / 2
    t = wave["time"]
    ring = crossings(t, wave[f"c{tap}"], half)
    div = crossings(t, wave[f"t{n}"], half)
    t1 = crossings(t, wave["t1"], half)
    errors = []
    count = first_stage_count(edges(ring, -1), edges(t1, 1))
    if not count["ok"]:
        errors.append(f"first divider stage: {len(count['wrong'])} of {count['periods']} t1 periods held a ring "
                      f"edge count other than 2 (first: period {count['wrong'][0][0] if count['wrong'] else '-'},"
                      f" {count['wrong'][0][1] if count['wrong'] else '-'} edges): it misses edges")
    div_used = div[SKIP_DIVIDED:]
    need = 2 * MIN_PERIODS + 1
    res: dict = {"divided_transitions": len(div), "ring_transitions": len(ring), "count": count}
    if len(div_used) < need:
        errors.append(f"{len(div_used)} divided transitions after the first {SKIP_DIVIDED}, "
                      f"{need} needed for {MIN_PERIODS} periods (simulate longer)")
        return {**res, "errors": errors}
    times = [x for x, _ in div_used[:need]]
    tau, sigma, m = eq4(times, n)
    a, b = times[0], times[-1]
    rises = [x for x in edges(ring, 1) if a <= x <= b]
    ring_periods = [q - p for p, q in zip(rises, rises[1:])]
    ring_period = (rises[-1] - rises[0]) / (len(rises) - 1)
    divided_period = (b - a) / MIN_PERIODS
    ratio = divided_period / 2 ** n / ring_period
    stage = {}
    for i in range(1, d_stages + 1):       # forward phase: c_i's rise to c_{i+1}'s next rise, in the window
        ri = [x for x in edges(crossings(t, wave[f"c{i}"], half), 1) if a <= x <= b]
        rj = edges(crossings(t, wave[f"c{i % d_stages + 1}"], half), 1)
        lags = [min(y for y in rj if y > x) - x for x in ri if any(y > x for y in rj)]
        stage[i] = sum(lags) / len(lags) * 1e9 if lags else None
    if abs(ratio - 1) > RATIO_TOL:
        errors.append(f"divided period / 2^{n} = {divided_period / 2 ** n * 1e9:.4f} ns against the ring period "
                      f"{ring_period * 1e9:.4f} ns on c{tap}: {100 * (ratio - 1):+.2f} % (tolerance {RATIO_TOL:.0%})")
    halves = [(q - p, s0) for (p, s0), (q, _) in zip(div_used[:need], div_used[1:need])]
    high = [x for x, s0 in halves if s0 > 0]
    low = [x for x, s0 in halves if s0 < 0]
    res.update({"tau_ns": tau * 1e9, "sigma_ns": sigma * 1e9, "intervals": m,
                "high_ns": sum(high) / len(high) * 1e9, "low_ns": sum(low) / len(low) * 1e9,
                "per_stage_ns": tau * 1e9 * d_tokens / d_stages, "per_stage_sigma_ns": sigma * 1e9 * d_tokens / d_stages,
                "ring_period_ns": ring_period * 1e9, "ring_period_spread_ns": (max(ring_periods) - min(ring_periods)) * 1e9,
                "divided_period_ns": divided_period * 1e9, "ratio": ratio, "stage_lags_ns": stage,
                "window_ns": (a * 1e9, b * 1e9), "errors": errors})
    return res


def ring_only(wave: dict, vdd: float, d_stages: int, d_tokens: int, tap: int, skip: int) -> dict:
    """Ring period and per-stage delay (T N_T / 2L) from the ring node alone, after SKIP periods."""
    rises = edges(crossings(wave["time"], wave[f"c{tap}"], vdd / 2), 1)[skip:]
    if len(rises) < 3:
        return {"errors": [f"{len(rises)} ring periods after the first {skip} (simulate longer)"]}
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    return {"ring_period_ns": period * 1e9, "periods": len(rises) - 1,
            "per_stage_ns": period * 1e9 * d_tokens / (2 * d_stages), "errors": []}
