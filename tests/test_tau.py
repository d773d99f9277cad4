"""zicel.metastability: the fit on a synthetic resolution curve, the race scenarios from
the tables, and on a real cell (C2_CMA_INV at tt, extracted R+C) that the
bisection converges and tau is positive and does not depend on the starting
bracket."""
import math
import random
from concurrent.futures import ThreadPoolExecutor

import faults as own
import pytest

from zicel import cells, kit, logic
from zicel.errors import ZicelError
from zicel.metastability import bench as tau_bench
from zicel.metastability import config as tau_config
from zicel.metastability import fit, measure, report, scenario, search

TAU = 42e-12      # s, the synthetic cell
T0 = 180e-12      # s, delay outside the metastable stage
V_E = 0.99        # V
G = 3.0e7         # V/s, voltage-time gain
FLOOR = 1e-20     # s, numerical floor: below it t_res stops growing


def synthetic(noise: float, seed: int = 1):
    """t_res = T0 + TAU ln(1 + V_E / (G d)) with d clipped at FLOOR, plus Gaussian
    noise of NOISE * TAU: linear in ln d between the floor and ~V_E / G."""
    rnd = random.Random(seed)
    d = [10 ** (e / 3) for e in range(-66, -26)]          # 1e-22 .. 1e-9, 3 per decade
    t = [T0 + TAU * math.log1p(V_E / (G * max(x, FLOOR))) + rnd.gauss(0, noise * TAU) for x in d]
    return d, t


@pytest.mark.parametrize("noise,seed", [(0.0, 1), (0.01, 1), (0.01, 2), (0.02, 3)])
def test_fit_recovers_known_tau(noise, seed):
    d, t = synthetic(noise, seed)
    f = fit.fit(d, t)
    assert f["ok"]
    assert abs(f["tau"] / TAU - 1) < 0.02, f
    assert f["d_min"] >= 0.99 * FLOOR         # the floor is left out
    assert f["d_max"] < 0.1 * V_E / G        # the knee into the plain delay is left out
    assert f["n"] >= 15 and f["r2"] > 0.999
    terms = fit.terms(f, 3.3)
    # in the linear range t_res = T0 + TAU ln(V_E / (G d)): intercept and window
    assert abs(f["c"] - (T0 + TAU * math.log(V_E / G))) < 0.05 * TAU
    assert abs(terms["t_w"] / (2 * math.exp(f["c"] / f["tau"])) - 1) < 1e-9
    assert abs(terms["t_w"] / (2 * V_E / G * math.exp(T0 / TAU)) - 1) < 0.1


def test_fit_refuses_a_flat_curve():
    d = [10 ** (e / 2) for e in range(-36, -20)]
    rnd = random.Random(4)
    assert not fit.fit(d, [1e-10 + rnd.gauss(0, 1e-13) for _ in d])["ok"]


def test_predict_finds_the_balance_from_three_flips():
    star = 1.8e-10 + 3.3e-17
    flips = [(star + x, T0 - TAU * math.log(x)) for x in (1e-15, 1e-14, 2e-13)]
    p = search.predict(flips, 1.7e-10, star + 1e-15, 1e-19)
    assert abs(p - star) < 1e-18


def test_scenarios_from_the_tables():
    got = {n: scenario.scenario(cells.get(n)) for n in cells.names() if logic.is_state_holding(cells.get(n))}
    assert "C2_CMA_INV" in got
    sc = got["C2_CMA_INV"]
    assert (sc.x, sc.y, sc.q0, dict(sc.start)) == ("A", "B", 0, {"A": 0, "B": 1})
    for n, s in got.items():
        assert s.x != s.y, n


def test_balance_node():
    """Q when Q is in the storage loop, else the input of Q's output inverter."""
    text = kit.stdcell_subckt(tau_config.KIT_LATCH)
    assert tau_bench.balance_node(text, tau_config.KIT_LATCH, "Q", ["D", "GATE"]) == ("xdut.qint_b", False)
    std = """.subckt C A B Q VDD VSS
X0 Q.t0 P.t1 VDD.t0 VDD.t0 sg13_hv_pmos w=1u l=0.45u
X1 Q.t1 P.t2 VSS.t0 VSS.t0 sg13_hv_nmos w=1u l=0.45u
X2 P.t0 Q.t2 k.t0 VSS.t0 sg13_hv_nmos w=1u l=0.45u
.ends
"""
    assert tau_bench.balance_node(std, "C", "Q", ["A", "B"]) == ("Q", True)
    inv = std.replace("Q.t2", "QI.t0")
    assert tau_bench.balance_node(inv, "C", "Q", ["A", "B"]) == ("xdut.P.t1", False)
    with pytest.raises(ZicelError):     # Q driven by a NAND-like stage: no single balance node
        tau_bench.balance_node(inv.replace("X1 Q.t1 P.t2", "X1 Q.t1 A.t2"), "C", "Q", ["A", "B"])


def test_real_cell_bisection_converges_and_tau_is_stable():
    """Two independent measurements of C2_CMA_INV at tt (extracted R+C) from
    different starting brackets, run side by side, each with its own probe
    cache (build/tau/points/C2_CMA_INV_tt_testN). Kept short for CI: balance
    to 1e-18 s (the report: 1e-19 s), sweep 1e-16 .. 1e-11 s at two points per
    decade (the report: 1e-18 .. 1e-10 s), 2 probes per round; the same fit
    acceptance as the report."""
    brackets = [(0.0, 1.0e-9), (-0.3e-9, 0.6e-9)]

    def run(i):
        return measure.measure("C2_CMA_INV", "tt", bracket=brackets[i], k=2, decades=(-16.0, -11.0),
                           per_decade=2, prec=1e-18, tag=f"_test{i}", say=lambda *_: None)

    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(run, [0, 1])
    for r in (a, b):
        bis = r["bisection"]
        assert bis["hi"] - bis["lo"] <= 1e-18 and bis["monotone"], bis
        assert r["fit"]["ok"] and r["fit"]["tau"] > 0, r["fit"]
        assert r["node"] != "Q"          # an INV cell: timed on P, the output inverter's input
    assert abs(a["bisection"]["balance"] - b["bisection"]["balance"]) < 1e-17
    assert abs(a["fit"]["tau"] / b["fit"]["tau"] - 1) < 0.05, (a["fit"], b["fit"])


def test_aborted_simulation_is_an_error_not_an_outcome(tmp_path, monkeypatch):
    """ngspice ends an aborted transient with exit 0 ("Timestep too small"): a
    stand-in ngspice that does just that makes spice.run raise, and a tau probe
    SimFailed, with nothing cached; the real ngspice on the same probe gives an
    outcome (tests/faults.py: aborting_ngspice)."""
    b = tau_bench.bench("C2_CMA_INV", "tt")
    b.tag = "_test_abort"
    assert search.probe(b, 2e-9)["flipped"]
    own.aborting_ngspice(tmp_path, monkeypatch)
    b.options = {**tau_config.OPTIONS, "reltol": 2e-6}     # a deck not in the cache
    cached = set(search._points_dir(b).glob("*.json"))
    with pytest.raises(search.SimFailed, match="Timestep too small"):
        search.probe(b, 2e-9)
    assert set(search._points_dir(b).glob("*.json")) == cached


def test_latch_and_four_input_races():
    """LATCH's race is the D latch's (D rises while EN closes), the four-input C-elements race
    A against B with C and D held at 1."""
    sc = scenario.scenario(cells.get("LATCH"))
    assert (sc.x, sc.y, sc.q0, dict(sc.start)) == ("D", "EN", 0, {"D": 0, "EN": 1})
    for n in ("C4_CMA_INV", "C4_CSU_INV", "C4_CMO_INV"):
        sc = scenario.scenario(cells.get(n))
        assert (sc.x, sc.y, dict(sc.start)) == ("A", "B", {"A": 0, "B": 1, "C": 1, "D": 1}), n


def test_mismatch_bench_and_kit_ff():
    """A seeded bench takes the corner's mismatch section and gives ngspice the seed; the nominal
    bench neither. The kit latch has a ff corner (1.32 V, -40 C: the kit's fast Liberty)."""
    b = tau_bench.bench("C2_CMA_INV", "tt", say=lambda *_: None)
    nominal = tau_bench.deck(b, 1e-10, 5e-9)
    assert ".lib cornerMOShv.lib mos_tt\n" in nominal and "seed=" not in nominal
    b.seed = 5
    seeded = tau_bench.deck(b, 1e-10, 5e-9)
    assert ".lib cornerMOShv.lib mos_tt_mismatch\n" in seeded and " seed=5" in seeded
    k = tau_bench.bench(tau_config.KIT_LATCH, "ff")
    assert (k.corner.vdd, k.corner.temp, k.corner.section) == (1.32, -40.0, "mos_ff")


def test_report_tables():
    """The drive table puts drive 2 / 4 beside drive 1 with their ratios; a cell without an
    accepted result is '-', never a number."""
    def res(tau):
        return {"terms": {"tau": tau}, "fit": {"ok": True}, "bisection": {"monotone": True}}
    got = {("C2_CMA_INV", "tt"): res(100e-12), ("C2_CMA_INV_2", "tt"): res(90e-12),
           ("C2_CMA_INV_4", "tt"): {"cell": "C2_CMA_INV_4", "corner": "tt", "error": "x"}}
    assert report.topology("C2_CMA_INV_2") == ("C2_CMA", "INV_2") and report.topology("C2_CMA_2XW") == ("C2_CMA", "2XW")
    rows = report._ratios(got, ["tt"], ["C2_CMA"], report.DRIVES, [("INV_2", "INV"), ("INV_4", "INV")])
    assert rows[2] == "| C2_CMA | tt | 100.0 | 90.0 | - | 0.90 | - |", rows
