"""zicel.montecarlo: the mismatch draws are per device and per seed (measured in the samples'
own decks), a real cell passes 200 samples at ss, a cell with its PMOS input stack weakened
until the keeper nearly wins fails under mismatch for its reason while its nominal walk passes,
and an aborted ngspice is an error, never a sample's verdict."""
import re
import statistics

import faults as own
import pytest

from zicel import cells, corners, netlist, spice
from zicel.montecarlo import sample as mc_sample
from zicel.montecarlo import walk
from zicel.verify import extract, proof

CELL = "C2_CMA_INV"      # the weak-keeper topology: the one at risk


@pytest.fixture(scope="module")
def cma():
    cell = cells.get(CELL)
    extract.ensure_extracted([cell], say=lambda *_: None)
    vec = proof.vectors(cell)
    return cell, vec, proof.verilog_run(cell, vec)


def test_draws_differ_per_device_and_seed(cma):
    """The listing of a sample's deck: every device its own delvto, the same seed the same
    values, another seed other values, none at all on the nominal models; z = delvto / sigma over
    10 seeds has a sigma within 0.8 .. 1.2 (120 values: the estimate's own sigma is about 7 %,
    so the band is 3 of those) and a mean within +-0.3 (3 / sqrt(120))."""
    cell, vec, _ = cma
    dut = netlist.x_form(extract.rc_path(CELL).read_text())
    runs = {s: mc_sample.drawn(mc_sample.deck(cell, "ss", s, vec, dut), f"{CELL}_test_draws", s) for s in range(1, 11)}
    again = mc_sample.drawn(mc_sample.deck(cell, "ss", 3, vec, dut), f"{CELL}_test_draws", 3)
    n_dev = len(cell.devices)
    for s, devs in runs.items():
        assert len(devs) == n_dev, (s, len(devs))
        assert len({d["delvto"] for d in devs}) == n_dev, s      # no two instances share a draw
    assert again == runs[3]
    for k in range(n_dev):                                        # each device draws anew per seed
        assert len({runs[s][k]["delvto"] for s in runs}) == len(runs)
    z = [d["z_vt"] for devs in runs.values() for d in devs]
    assert 0.8 < statistics.pstdev(z) < 1.2 and abs(statistics.fmean(z)) < 0.3, (statistics.pstdev(z),
                                                                                  statistics.fmean(z))
    nominal = proof.deck(cell, vec, corners.corner("ss"), dut, None, "VSS")
    assert {d["delvto"] for d in mc_sample.drawn(nominal, f"{CELL}_test_draws", 0)} == {0.0}


def test_cma_200_samples_at_ss(cma):
    """C2_CMA_INV at ss, 200 samples (seeds 1..200) on its R+C netlist: every sample switches
    and holds, the margins are inside their limits and the samples really differ."""
    cell, _, _ = cma
    (s,) = walk.run([cell], ["ss"], samples=200, say=lambda *_: None)
    assert s["samples"] == 200 and s["leaks"] == {"VSS": 100, "VDD": 100}
    assert s["failed"] == 0 and s["nominal"]["ok"], s["first_error"]
    assert s["worst_level_V"] < s["level_limit_V"] and s["worst_delay_s"] < s["delay_limit_s"]
    assert s["delay_sigma_s"] > 0 and s["distinct_min"] == s["devices"] == len(cell.devices)
    assert 0.9 < s["z_sigma"] < 1.1, s["z_sigma"]          # 2,400 draws: the estimate's sigma is ~1.5 %


def _weakened(cell, w: float, folder) -> str:
    """The R+C netlist with every PMOS whose gate is an input pin (the PMOS input stack) at width W."""
    out = []
    for ln in extract.rc_path(cell.name).read_text().splitlines():
        t = ln.split()
        if ln[:1] in "Xx" and len(t) > 5 and t[5] == "sg13_hv_pmos" and re.sub(r"\.t\d+$", "", t[2]) in cell.inputs:
            ln = re.sub(r"\bw=\S+", f"w={w:.4f}u", ln)
        out.append(ln)
    path = folder / f"{cell.name}_pstack_{w:.4f}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def test_planted_weak_stack_fails_under_mismatch(cma, tmp_path):
    """The PMOS input stack (1.40 um) narrowed to just above the width at which the nominal ss walk
    fails (found here by bisection to 5 nm: the keeper then barely loses P's fight): the nominal
    walk passes, some of 40 mismatch samples do not switch (or hold), and each failing sample
    names that reason (no crash counted as a finding)."""
    cell, vec, vlog = cma
    lo, hi = 0.30, 1.40

    def passes(w):
        return walk.nominal(cell, "ss", vec, vlog, _weakened(cell, w, tmp_path), tag="_test_weak")["ok"]

    assert passes(hi) and not passes(lo)
    while hi - lo > 0.005:
        mid = round((lo + hi) / 2, 4)
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    weak = _weakened(cell, hi + 0.01, tmp_path)   # 10 nm above the edge: ~1.5 %, within mismatch's reach
    (s,) = walk.run([cell], ["ss"], samples=40, netlist_file=weak, tag="_test_weak", say=lambda *_: None)
    assert s["nominal"]["ok"], s["nominal"]["errors"]
    assert s["failed"] >= 1, s
    assert set(s["reasons"]) <= {"did not switch", "did not hold"} and s["reasons"], s["reasons"]
    assert "within 10% of a rail" in s["first_error"]


def test_aborted_ngspice_is_an_error_not_a_verdict(cma, tmp_path, monkeypatch):
    """A stand-in ngspice that ends with "Timestep too small" (exit 0): the sample raises, nothing
    is cached, no verdict is returned."""
    cell, vec, vlog = cma
    own.aborting_ngspice(tmp_path, monkeypatch)
    with pytest.raises(spice.Aborted):
        mc_sample.sample(cell, "ss", 7, vec, vlog, extract.rc_path(CELL), tag="_test_abort")
    assert not list(mc_sample.tools.build("montecarlo", f"{CELL}_test_abort_ss", "x").parent.glob("*.json"))
