"""The arb2 block: a two-client arbiter around the MUTEX, routed with OpenROAD, signed off
with the kit's DRC and LVS and the pin deck, timed by OpenSTA at tt / ss, and simulated:
iverilog with both clients requesting repeatedly (simultaneous and random rounds), ngspice
with both clients requesting together at every pulse; every grant exclusive. One flow run
per session; planted faults: the MUTEX's grants swapped in the netlist (iverilog's
exclusivity check names it), the two grant nets swapped in the schematic (kit LVS)."""
import pytest

import background

from zicel import corners
from zicel.blocks import config as blocks_config
from zicel.blocks import sim
from zicel.blocks.benches import arb2 as bench

from blockchecks import signed_off, swap_fails_lvs

NAME = "arb2"
SRC = blocks_config.BLOCKS / NAME


@pytest.fixture(scope="module")
def routed(generated):
    return background.result("arb2")


def test_routed_and_signed_off(routed):
    signed_off(routed)
    assert routed["cell_count"]["MUTEX"] == 1


def test_sta_chains_at_tt_and_ss(routed):
    assert set(routed["sta"]) == set(blocks_config.STA_CORNERS), routed["sta_note"]
    for corner, d in routed["sta"].items():
        assert not d["warnings"] and not d["errors"], (corner, d["warnings"], d["errors"])
        assert set(d["chains"]) == set(bench.chains()) and all(v > 0 for v in d["chains"].values())
    tt, ss = routed["sta"]["tt"]["chains"], routed["sta"]["ss"]["chains"]
    assert all(ss[k] > tt[k] for k in tt)
    # the two clients' chains are the same cells: within 10 % of each other (routing differs)
    assert abs(tt["r1+ -> ro+"] / tt["r2+ -> ro+"] - 1) < 0.1


def test_iverilog_clients_repeatedly_every_grant_exclusive(routed):
    iv = routed["iverilog"]
    assert iv["pass"], iv["why"]
    assert "rounds with simultaneous requests" in iv["summary"] and "every grant exclusive" in iv["summary"]


def test_swapped_grants_fail_the_exclusivity_check(tmp_path):
    text = (SRC / f"{NAME}.v").read_text()
    bad = text.replace(".G1(gr1), .G2(gr2)", ".G1(gr2), .G2(gr1)")
    assert bad != text
    (tmp_path / f"{NAME}.v").write_text(bad)
    masters = sorted({c for c, _ in blocks_config.instances(text)})
    iv = sim.run_iverilog(tmp_path, NAME, SRC, tmp_path / f"{NAME}.v", masters)
    assert not iv["pass"] and "exclusive: client" in iv["why"], iv["why"]


def test_simultaneous_requests_at_transistor_level(routed):
    sp = routed["spice"]
    assert sp["pass"], sp["why"]
    vdd = corners.corner("tt").vdd
    assert sp["both_g"] < bench.EXCL * vdd and sp["both_a"] < bench.EXCL * vdd
    assert len(sp["pulses"]) == bench.PULSES
    for p in sp["pulses"]:
        assert abs(p["skew_ps"]) <= bench.SIMUL * 1e12 and p["first"] in (1, 2)
        assert p["a1_ns"] and p["a2_ns"]        # both clients served at every pulse


def test_planted_grant_swap_fails_kit_lvs(routed, tmp_path):
    swap_fails_lvs(routed, NAME, [(r"^(Xmx x1 x2 )gr1 gr2 ", r"\1gr2 gr1 ")], {"GR1", "GR2"},
                   r"MX|HX[12]|AG[12]|CK[12]|HA[12]", tmp_path)   # the cells the grants reach
