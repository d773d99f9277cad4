"""MUTEX: its logic (the grants exclude each other; requests that arrive together grant one),
the Verilog model under simultaneous requests, the tau race found from the logic, the
grant-glitch check on synthetic waveforms, and at the balance point on the R+C netlist (tt):
the cell passes, and a planted filter that lets a grant glitch (no filter: each grant a plain
inverter of its NAND output) is reported as a glitch."""
import re

import pytest

from zicel import cells, logic
from zicel.errors import ZicelError
from zicel.metastability import glitch, measure, scenario
from zicel.verify import proof

MUTEX = cells.get("MUTEX")


def test_grants_exclude_each_other_in_every_reachable_state():
    lg = logic.Logic(MUTEX)
    states = lg.reachable()
    assert {(s.vec, s.qs) for s in states} == {((0, 0), (0, 0)), ((1, 0), (1, 0)), ((0, 1), (0, 1)),
                                                ((1, 1), (1, 0)), ((1, 1), (0, 1))}
    assert lg.step((1, 1), (0, 0)) == (1, 0)          # together: the first in pin order
    assert lg.step((0, 1), (1, 0)) == (0, 1)          # R1 released: the grant passes to G2
    assert lg.step((1, 1), (None, None)) == (None, None)


def test_arcs_include_the_handover():
    keys = {a.key for a in logic.Logic(MUTEX).arcs()}
    assert keys == {"R1r_G1r", "R1f_G1f", "R2f_G1r", "R2r_G2r", "R2f_G2f", "R1f_G2r"}
    assert logic.Logic(MUTEX).sense("R2", "G1") == "negative_unate"


def test_a_grant_may_not_name_itself(tmp_path):
    bad = cells.Cell(name="M", kind="core", pins=dict(MUTEX.pins), devices=MUTEX.devices,
                     logic={"G1": {"set": "R1 & !G1", "reset": "!R1"}, "G2": {"set": "R2", "reset": "!R2"}})
    with pytest.raises(ZicelError, match="'G1', not an input pin"):
        logic.functions(bad)


def test_verilog_model_grants_one_of_two_simultaneous_requests(tmp_path):
    tb = """`timescale 1ns/10ps
module tb;
    reg R1 = 0, R2 = 0;
    wire G1, G2;
    MUTEX dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2));
    always @(G1 or G2) if (G1 === 1'b1 && G2 === 1'b1) $display("BOTH at %0t", $time);
    initial begin
        #5 R1 = 1; R2 = 1; #5 $display("TOGETHER G1=%b G2=%b", G1, G2);
        R1 = 0; #5 $display("HANDOVER G1=%b G2=%b", G1, G2);
        R2 = 0; #5 R2 = 1; #1 R1 = 1; #5 $display("R2FIRST G1=%b G2=%b", G1, G2);
        $finish;
    end
endmodule
"""
    out = proof.iverilog([proof.model_file([MUTEX])], tb, tmp_path, "mutex")
    assert "BOTH" not in out
    assert re.search(r"TOGETHER G1=1 G2=0", out) and re.search(r"HANDOVER G1=0 G2=1", out), out
    assert re.search(r"R2FIRST G1=0 G2=1", out), out


def test_tau_race_is_the_two_requests():
    sc = scenario.scenario(MUTEX)
    assert (sc.q, sc.q0, sc.x, sc.y) == ("G1", 0, "R1", "R2")
    assert dict(sc.start) == {"R1": 0, "R2": 0}


def _wave(g1, g2, n1, n2):
    t = [i * 1e-10 for i in range(len(g1))]
    return {"time": t, "R1": [0.0] + [3.3] * (len(t) - 1), "R2": [0.0] + [3.3] * (len(t) - 1),
            "pair n1 (G1)": n1, "pair n2 (G2)": n2, "G1": g1, "G2": g2}


def test_check_reports_a_glitch_and_both_grants_high():
    sc = scenario.scenario(MUTEX)
    hover, low, high = [1.4] * 6, [0.0] * 6, [3.3] * 4
    good = glitch.check(_wave(low + high, [0.0] * 10, hover + [0.2] * 4, hover + [3.2] * 4), 3.3, sc, "G2")
    assert not good["failures"] and good["winner"] == "G1"
    spike = [0.0, 0.0, 0.5, 0.0, 0.0, 0.0] + high       # G1 at 0.5 V while the pair hovers
    bad = glitch.check(_wave(spike, [0.0, 0.0, 0.5] + [0.0] * 7, hover + [0.2] * 4, hover + [3.2] * 4), 3.3, sc, "G2")
    assert any(f.startswith("glitch: G1 reached 0.500 V") for f in bad["failures"]), bad["failures"]
    assert any(f.startswith("exclusive: both grants") for f in bad["failures"]), bad["failures"]
    assert any(f.startswith("loser: G2") for f in bad["failures"]), bad["failures"]


@pytest.fixture(scope="module")
def tau_tt(extracted):
    return measure.measure("MUTEX", "tt", say=lambda *_: None)


def test_grants_stay_low_while_the_pair_hovers(tau_tt):
    assert measure.accepted(tau_tt) and tau_tt["terms"]["tau"] > 0
    ch = glitch.rc_check("MUTEX", "tt", tau_tt, say=lambda *_: None)
    assert not glitch.failures(ch), glitch.failures(ch)
    assert {r["winner"] for r in ch["runs"]} <= {"G1", "G2"}
    for r in ch["runs"]:
        assert r["hover_ns"] > 0.5           # 1e-19 s from the balance the pair hovers for > 7 tau
        assert max(r["hover_max"].values()) < glitch.GLITCH * ch["vdd"]


def test_planted_plain_inverters_glitch(extracted):
    """Without the filter (its PMOS source on VDD) each grant follows its hovering NAND output."""
    s = glitch.sizing_one("MUTEX", "nofilter", say=lambda *_: None)
    for r in s["runs"]:
        assert any(f.startswith("glitch: ") for f in r["failures"]), r["failures"]
