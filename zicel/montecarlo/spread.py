"""tau under mismatch: zicel.metastability's measurement (race bench on the R+C netlist,
bisection, sweep, fit) once per sample, with the corner's mismatch models and the sample's
seed, for one cell per topology."""
from __future__ import annotations

import statistics
from concurrent.futures import ThreadPoolExecutor

from .. import tools
from ..errors import ZicelError
from ..metastability.measure import accepted, measure

CELLS = ("C2_CMA_INV", "C2_CSU_INV", "C2_CVB_INV", "C2_CMO_INV")   # one cell per topology
SAMPLES = 20
CORNER = "tt"
# the settings of tests/test_tau.py's CI measurement (two independent runs of C2_CMA_INV tt agree
# on tau within 5 %): balance to 1e-18 s, fit over 1e-16 .. 1e-11 s at 2 points per decade
SETTINGS = {"k": 2, "decades": (-16.0, -11.0), "per_decade": 2, "prec": 1e-18}
# the nominal cell once more from another starting bracket (tests/test_tau.py's second one): the
# difference is the measurement's own scatter, to hold against the spread over the samples
REPEAT = "repeat"
REPEAT_BRACKET = (-0.3e-9, 0.6e-9)


def tag(seed) -> str:
    return {None: "_mcnom", REPEAT: "_mcnom2"}.get(seed, f"_mc{seed}")


def spread(cell_names=CELLS, samples: int = SAMPLES, seed0: int = 1, corner: str = CORNER,
           say=print) -> list[dict]:
    """tau of each cell without mismatch (same settings) and in SAMPLES mismatch samples
    (seeds SEED0 ..); jobs() measurements at a time. -> one summary per cell."""
    if samples < 2:
        raise ZicelError(f"--tau-samples {samples}: a spread needs at least 2 samples")
    jobs = [(n, s) for n in cell_names for s in [None, REPEAT, *range(seed0, seed0 + samples)]]
    out: dict = {}

    def one(job):
        n, seed = job
        try:
            extra = {"bracket": REPEAT_BRACKET} if seed == REPEAT else {}
            out[job] = measure(n, corner, tag=tag(seed), seed=None if seed == REPEAT else seed,
                               say=lambda *_: None, **SETTINGS, **extra)
        except ZicelError as e:
            out[job] = {"cell": n, "seed": seed, "error": str(e)}
        r = out[job]
        say(f"  tau {n} {corner} {'nominal' if seed is None else seed if seed == REPEAT else f'seed {seed}'}: "
            + (f"{r['terms']['tau'] * 1e12:.1f} ps" if accepted(r) else f"not accepted ({r.get('error', 'fit')})")
            + f" ({len(out)}/{len(jobs)})")

    with ThreadPoolExecutor(max_workers=tools.jobs()) as ex:
        list(ex.map(one, jobs))
    res = []
    for n in cell_names:
        runs = [out[(n, s)] for s in range(seed0, seed0 + samples)]
        ok = [r for r in runs if accepted(r)]
        taus = [r["terms"]["tau"] for r in ok]
        nom, rep = out[(n, None)], out[(n, REPEAT)]
        lo = min(ok, key=lambda r: r["terms"]["tau"]) if ok else None
        hi = max(ok, key=lambda r: r["terms"]["tau"]) if ok else None
        res.append({
            "cell": n, "corner": corner, "samples": samples, "seeds": [seed0, seed0 + samples - 1],
            "accepted": len(ok), "rejected": [(r.get("seed"), r.get("error", "fit or bisection below acceptance"))
                                              for r in runs if not accepted(r)],
            "nominal_tau": nom["terms"]["tau"] if accepted(nom) else None,
            "repeat_tau": rep["terms"]["tau"] if accepted(rep) else None,
            "mean": statistics.fmean(taus) if taus else None,
            "sigma": statistics.stdev(taus) if len(taus) > 1 else None,
            "min": (lo["terms"]["tau"], lo["seed"]) if lo else None,
            "max": (hi["terms"]["tau"], hi["seed"]) if hi else None,
            "t_w_mean": statistics.fmean(r["terms"]["t_w"] for r in ok) if ok else None,
            "sim_s": sum(r.get("sim_s", 0.0) for r in [nom, rep, *runs]),
        })
    return res
