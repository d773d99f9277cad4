"""The resolution law t_res = c - tau ln(d) fitted over the widest clean run, and the MTBF terms."""
from __future__ import annotations

import math

from ..errors import ZicelError
from .config import FIT_MIN, FIT_R2, FIT_RESID, F_C, F_D, T_S, V_E_FRACTION


# --- fit ----------------------------------------------------------------------------
def linfit(x: list[float], y: list[float]) -> tuple[float, float, float]:
    """Least squares y = a + b x -> (a, b, R^2)."""
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((v - mx) ** 2 for v in x)
    sxy = sum((u - mx) * (v - my) for u, v in zip(x, y))
    syy = sum((v - my) ** 2 for v in y)
    bb = sxy / sxx
    a = my - bb * mx
    r2 = 1.0 - sum((v - a - bb * u) ** 2 for u, v in zip(x, y)) / syy if syy > 0 else 0.0
    return a, bb, r2


def fit(d: list[float], t: list[float], min_pts: int = FIT_MIN, r2_min: float = FIT_R2,
        resid: float = FIT_RESID) -> dict:
    """tau = -slope of t against ln d over the widest acceptable contiguous run
    (module docstring); -> {tau, c, r2, d_min, d_max, n, used, ok}."""
    pts = sorted((u, v) for u, v in zip(d, t) if u > 0 and v is not None)
    if len(pts) < min_pts:
        raise ZicelError(f"fit: {len(pts)} points, need >= {min_pts}")
    x = [math.log(u) for u, _ in pts]
    y = [v for _, v in pts]
    best = None
    for i in range(len(pts)):
        for j in range(i + min_pts, len(pts) + 1):
            a, bb, r2 = linfit(x[i:j], y[i:j])
            tau = -bb
            if tau <= 0:
                continue
            worst = max(abs(y[m] - a - bb * x[m]) for m in range(i, j))
            ok = r2 >= r2_min and worst <= resid * tau
            key = (ok, j - i if ok else 0, r2)
            if best is None or key > best[0]:
                best = (key, {"tau": tau, "c": a, "r2": r2, "d_min": pts[i][0], "d_max": pts[j - 1][0],
                              "n": j - i, "ok": ok, "max_resid": worst})
    if best is None:
        raise ZicelError("fit: resolution time never grows as the skew nears the balance point")
    return best[1]


def terms(f: dict, vdd: float, t_s: float = T_S, f_c: float = F_C, f_d: float = F_D) -> dict:
    tau, c = f["tau"], f["c"]
    v_e = V_E_FRACTION * vdd
    g_tv = v_e * math.exp(-c / tau)
    t_w = 2 * v_e / g_tv
    expo = t_s / tau
    log10_mtbf = expo / math.log(10) - math.log10(t_w * f_c * f_d)
    return {"tau": tau, "v_e": v_e, "g_tv": g_tv, "t_w": t_w, "t_s": t_s, "f_c": f_c, "f_d": f_d,
            "log10_mtbf_s": log10_mtbf, "mtbf_years": 10 ** (log10_mtbf - math.log10(3.15576e7))}
