"""`zicel montecarlo` and reports/montecarlo.md."""
from __future__ import annotations

import math
import time
from pathlib import Path

from .. import cells as cells_mod
from .. import tools
from ..verify import proof
from . import spread as spread_mod
from . import walk

REPORT_CMD = "zicel montecarlo all"


def _ps(x: float | None) -> str:
    return "-" if x is None else ("none (no edge)" if math.isinf(x) else f"{x * 1e12:.0f}")


def verdict(s: dict) -> str:
    return "pass" if not s["failed"] and s["nominal"]["ok"] else "FAIL"


def lines(s: dict) -> list[str]:
    """One cell x corner in words (the command line's output)."""
    return [f"{s['cell']} {s['corner']}: {verdict(s)}, {s['samples']} samples (seeds {s['seeds'][0]}..{s['seeds'][1]}),"
            f" {s['failed']} failed{' (' + ', '.join(s['reasons']) + ': seeds ' + ' '.join(map(str, s['fail_seeds'])) + ')' if s['failed'] else ''};"
            f" worst level {s['worst_level_V'] * 1e3:.0f} mV from its rail (limit {s['level_limit_V'] * 1e3:.0f} mV,"
            f" seed {s['worst_level_seed']}); worst delay {_ps(s['worst_delay_s'])} ps (seed {s['worst_delay_seed']},"
            f" limit {s['delay_limit_s'] * 1e9:g} ns, nominal {_ps(s['nominal']['worst_delay_s'])} ps)"]


def write_report(results: list[dict], taus: list[dict], wall: float, path: Path | None = None) -> Path:
    path = path or tools.REPORTS / "montecarlo.md"
    n = results[0]["samples"] if results else 0
    L = ["# Monte Carlo with mismatch: every state-holding cell", "",
         f"Regenerate: `{REPORT_CMD}` (this run: {wall / 60:.0f} min on {tools.jobs()} ngspice processes; samples are "
         "cached in build/montecarlo/ by their deck's content). One cell: `zicel montecarlo CELL --corner ss,ff"
         " --samples N`; one sample again: `zicel montecarlo CELL --corner C --seed S --samples 1`. "
         "Method in detail: zicel/montecarlo/ (docstring).", "",
         "## Method", "",
         "- Models: the corner's mismatch section of the kit's `cornerMOShv.lib` (`mos_ss_mismatch`, "
         "`mos_ff_mismatch`, `mos_tt_mismatch` for tau): every device instance draws its own threshold shift "
         "delvto, mobility factor factuo, W and L (agauss in `sg13g2_moshv_mod_mismatch.lib`, one sigma "
         "= the constant of `sg13g2_moshv_mismatch.lib` / sqrt(m W L / um^2)); the draws come from ngspice's "
         "random generator seeded per sample (`.option seed=S`), so a seed gives the same draws again, at every "
         "corner (the draws follow the netlist and the seed: ss and ff see the same mismatch patterns, the table "
         "below shows it). The drivers and the load draw too.",
         "- Bench and walk: the logic proof's (zicel/verify/proof.py) on the cell's Magic R+C netlist: every "
         "single-input change from every reachable state, inputs through two INV_1, FO4 of INV_1 on Q, each "
         f"vector held {proof.STEP * 1e9:g} ns, Q sampled {proof.SETTLE * 1e9:g} ns after the edge and at the end "
         f"of the step; every node leaks to a rail through {proof.RSHUNT:.0e} ohm (`.option rshunt`), toward VSS "
         "in even seeds and toward VDD in odd ones (the proof runs both directions on the nominal models; here each "
         "sample runs one, so each direction has half the samples).",
         f"- A sample fails when a Q sample is not within {proof.RAIL_TOL:.0%} of the rail the logic wants: "
         "'did not switch' when Q is not at its new rail "
         f"{proof.SETTLE * 1e9:g} ns after the edge of a step that must change it, 'did not hold' for any other wrong "
         "sample. A cell passes when no sample fails and the nominal walk (both leakage directions) passes. A "
         "simulation that ngspice aborts is an error of the run, never a pass or a failure.",
         f"- Margins: level = the worst distance of a Q sample from its rail over all samples, against "
         f"{proof.RAIL_TOL:.0%} of VDD; delay = the worst switching delay of a sample (input at the cell pin to Q, "
         f"both at VDD/2), its mean and sigma over the samples, against {proof.SETTLE * 1e9:g} ns (the settled sample: "
         "a slower switch fails); the worst sample of each is named by its seed.", "",
         f"## Results ({n} samples per cell and corner)", "",
         "| cell | corner | verdict | failed (reason: seeds) | worst level (mV, seed) / limit | delay nominal (ps) "
         "| delay mean +- sigma (ps) | worst delay (ps, seed) | delay margin (limit / worst) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for s in results:
        fails = f"{s['failed']}" + (f" ({', '.join(s['reasons'])}: {' '.join(map(str, s['fail_seeds']))})"
                                    if s["failed"] else "")
        margin = "-" if math.isinf(s["worst_delay_s"]) else f"{s['delay_limit_s'] / s['worst_delay_s']:.1f}x"
        L.append(f"| {s['cell']} | {s['corner']} | {verdict(s)} | {fails} | {s['worst_level_V'] * 1e3:.0f} "
                 f"({s['worst_level_seed']}) / {s['level_limit_V'] * 1e3:.0f} | {_ps(s['nominal']['worst_delay_s'])} | "
                 f"{_ps(s['delay_mean_s'])} +- {_ps(s['delay_sigma_s'])} | {_ps(s['worst_delay_s'])} "
                 f"({s['worst_delay_seed']}) | {margin} |")
    L += ["", "## The draws, measured (every device instance its own mismatch)", "",
          "From each sample's own deck (`listing expand`: the values ngspice gave each device of the cell). "
          "z = delvto / (one sigma for the device's m W L): over all devices and samples its mean should be "
          "about 0 and its sigma about 1; 'per device over seeds' is the sigma of one device's z across the "
          "samples, averaged over the devices (about 1 when a device draws anew per seed); 'distinct' is the "
          "smallest number of different delvto values among the cell's devices in one sample (= devices when "
          "no two instances share a draw).", "",
          "| cell | corner | devices | distinct (min over samples) | z mean | z sigma | z sigma per device over seeds |",
          "|---|---|---|---|---|---|---|"]
    for s in results:
        per = "-" if s["z_sigma_per_device"] is None else f"{s['z_sigma_per_device']:.2f}"
        L.append(f"| {s['cell']} | {s['corner']} | {s['devices']} | {s['distinct_min']} | {s['z_mean']:+.3f} | "
                 f"{s['z_sigma']:.3f} | {per} |")
    if taus:
        t = taus[0]
        L += ["", f"## tau spread at {t['corner']} (mismatch, one cell per topology)", "",
              f"zicel/metastability's measurement (race bench on the R+C netlist, bisection, sweep, fit) per sample "
              f"with `mos_{t['corner']}_mismatch` and the sample's seed; balance to {spread_mod.SETTINGS['prec']:g} s, "
              f"fit over d = 1e{spread_mod.SETTINGS['decades'][0]:.0f} .. 1e{spread_mod.SETTINGS['decades'][1]:.0f} s "
              f"at {spread_mod.SETTINGS['per_decade']} points per decade (the settings of tests/test_tau.py; "
              "reports/tau.md measures the nominal cells finer). Nominal: the same settings without mismatch; "
              "nominal again: from another starting bracket, so its difference from the first is the measurement's "
              "own scatter, beside the spread over the samples.", "",
              "| cell | samples (seeds) | accepted | tau nominal (ps) | nominal again (ps) | tau mean (ps) | tau sigma (ps) "
              "| sigma / mean | min (ps, seed) | max (ps, seed) | t_w mean (ps) | ngspice (min) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for t in taus:
            f = lambda x: "-" if x is None else f"{x * 1e12:.1f}"
            ext = lambda m: "-" if m is None else f"{m[0] * 1e12:.1f} ({m[1]})"
            rel = "-" if t["sigma"] is None else f"{t['sigma'] / t['mean']:.1%}"
            L.append(f"| {t['cell']} | {t['samples']} ({t['seeds'][0]}..{t['seeds'][1]}) | {t['accepted']} | "
                     f"{f(t['nominal_tau'])} | {f(t['repeat_tau'])} | {f(t['mean'])} | {f(t['sigma'])} | {rel} | {ext(t['min'])} | "
                     f"{ext(t['max'])} | {f(t['t_w_mean'])} | {t['sim_s'] / 60:.0f} |")
        rej = [(t["cell"], s, e) for t in taus for s, e in t["rejected"]]
        if rej:
            L += ["", "Samples whose tau measurement was not accepted (fit or bisection below reports/tau.md's "
                  "acceptance): " + "; ".join(f"{c} seed {s}: {e}" for c, s, e in rej) + "."]
    tools.write_atomic(path, "\n".join(L) + "\n")
    return path


def montecarlo_cmd(cell: str, corner_names: list[str], samples: int, seed0: int, tau_samples: int,
                   say=print) -> list[str]:
    """`zicel montecarlo CELL|all`: the walk per sample of every state-holding cell given; `all`
    adds the tau spread and writes reports/montecarlo.md. Returns the failures (one line each)."""
    t0 = time.time()
    cell_list = walk.state_cells() if cell == "all" else cells_mod.select(cell)
    results = walk.run(cell_list, corner_names, samples, seed0, say=say)
    for s in results:
        for ln in lines(s):
            say(ln)
    if cell == "all":
        taus = spread_mod.spread(samples=tau_samples, say=say) if tau_samples else []
        say(f"montecarlo: {write_report(results, taus, time.time() - t0)}")
    return [ln for s in results if verdict(s) != "pass" for ln in lines(s)]
