"""The Muller ring blocks (issue 14): ring_cma routed and signed off like muller8, the ring's
period from the Liberty at tt / ss / ff, the Magic R+C extraction of the routed GDS run at tt
(one ring at one corner in CI: tt's R+C run took 200 s here, ff's 720 s for the same number of
periods; `make ring` runs every ring at every corner and shows the first toggle counting every
edge at ff), and planted faults, each caught for its own reason (the slowed toggle at ff, where
the ring is fastest)."""
import re
from pathlib import Path

import pytest

import background

from zicel import corners, spice
from zicel.blocks import config as blocks_config
from zicel.blocks import sim as blocks_sim
from zicel.blocks.openroad import read_def
from zicel.ring import design, measure, sim
from zicel.ring import sta as ring_sta

TOPOLOGY, CORNER, FAULT_CORNER = "cma", "tt", "ff"
NAME = design.block_name(TOPOLOGY)
SLOW_T1_FF = 300    # fF on t1 in the planted fault: the first toggle at ff then misses ring edges
                    # (measured: about every second t1 period held 3 or 4 edges; 150 ns, about 120 ring periods)


@pytest.fixture(scope="session")
def ring(generated):
    """The routed ring of tests/background.py (run there at CORNER alone)."""
    assert background.FLOWS["test_ring.py"][0] == NAME
    r = background.result(NAME)
    assert set(r["spice"]["corners"]) == {CORNER}, r["spice"]["corners"].keys()
    return r


def test_blocks_are_written_from_the_design():
    """blocks/ring_<t>/ hold what zicel.ring.design writes (`zicel ring blocks`)."""
    for t in design.TOPOLOGIES:
        d = design.build(t)
        for fname, text in design.files(d).items():
            assert (blocks_config.BLOCKS / d.name / fname).read_text() == text, f"blocks/{d.name}/{fname}: zicel ring blocks"


def test_reset_puts_every_ring_in_its_two_token_state():
    for t in design.TOPOLOGIES:
        d = design.build(t)
        assert design.check_reset(d) == []
        assert d.tokens == 2 and d.stages == 4


def test_reset_without_a_forward_gate_is_caught():
    """Stage 3 without its AND2 follows c2 in reset: the ring may stop in other states."""
    d = design.build(TOPOLOGY)
    gates = design.links(d.reset)
    gates[2] = ("wire", gates[2][1])
    errors = design.check_reset(d, gates)
    assert len(errors) == 1 and "can stop in" in errors[0] and "1110" in errors[0]


def test_event_graph_period():
    """The event graph's period is the largest of its loops: uniform stages give the pair loop
    2 (D_f + D_r) when tokens and bubbles balance, the token loop when tokens are scarce."""
    d = design.build(TOPOLOGY)
    st = [{"fwd": {"r": 0.5, "f": 0.5}, "rev": {"r": 0.5, "f": 0.5}} for _ in range(d.stages)]
    assert ring_sta.period(d, st) == pytest.approx(2.0)
    assert ring_sta.bounds(d, st)["pair"] == pytest.approx(2.0)
    slow = [dict(s, fwd={"r": 0.5, "f": 0.9}) for s in st]
    # falling tokens: one of the two carries the falling edge round 4 stages of 0.9 ns
    assert ring_sta.period(d, slow) == pytest.approx(3.6)
    assert ring_sta.bounds(d, slow)["tokens"] == pytest.approx(3.6)


def test_eq4_and_eq5():
    """Eq. 4 and 5 on one record: half periods 10, 12, 10, 12 ns of a 2-stage divider."""
    tau, sigma, m = measure.eq4([0.0, 10.0, 22.0, 32.0, 44.0], 2)
    assert m == 4 and tau == pytest.approx(11.0 / 4)
    assert sigma == pytest.approx((4 / 3) ** 0.5 / 4)


def test_routed_and_signed_off(ring):
    o = ring["openroad"]
    assert not o["no_access"] and o["std_cell_pin_no_ap"] and not any(o["std_cell_pin_no_ap"])
    assert o["drt_violations"] == 0
    assert ring["drc"]["violations"] == {} and ring["drc"]["exit"] == 0 and not ring["drc"]["problems"]
    assert ring["lvs"]["match"], ring["lvs"]["why"]
    assert ring["pins"]["pass"], ring["pins"]["errors"]


def test_iverilog_ring_and_divider(ring):
    iv = ring["iverilog"]
    assert iv["pass"], iv["why"]
    assert "with 2 tokens" in iv["summary"] and "once per two rises" in iv["summary"]


def test_iverilog_catches_a_ring_without_reset(ring, tmp_path):
    """Stage 1's NAND2 made an inverter: rstn no longer forces it, the reset state is not reached."""
    text = (blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()
    bad = re.sub(r"NAND2(\s+g_r1 \(\.A\(c2\)), \.B\(rstn\), \.Y\(r1\)\);", r"INV_1\1, .Y(r1));", text)
    assert bad != text
    (tmp_path / f"{NAME}.v").write_text(bad)
    masters = sorted({c for c, _ in blocks_config.instances(bad)})
    iv = blocks_sim.run_iverilog(tmp_path, NAME, blocks_config.BLOCKS / NAME, tmp_path / f"{NAME}.v", masters)
    assert not iv["pass"] and "reset state" in iv["why"]


def test_sta_at_three_corners(ring):
    assert set(ring["sta"]) == {"tt", "ss", "ff"}
    for c, r in ring["sta"].items():
        assert not r["warnings"] and not r["errors"], (c, r["warnings"], r["errors"])
        b = r["bounds"]
        assert r["period_ns"] >= max(b["tokens"], b["bubbles"], b["pair"]) - 1e-6
    assert ring["sta"]["ss"]["period_ns"] > ring["sta"]["tt"]["period_ns"] > ring["sta"]["ff"]["period_ns"]


def test_extracted_ring(ring):
    """Eq. 4 over >= 10 divided periods; divided period / 2^N equals the ring period within 1 %;
    the first toggle counted every ring edge; the per-stage delay within 15 % of STA's."""
    assert ring["spice"]["pass"], ring["spice"]["why"]
    x = ring["spice"]["corners"][CORNER]["extracted"]
    assert x["intervals"] >= 2 * measure.MIN_PERIODS
    assert abs(x["ratio"] - 1) <= measure.RATIO_TOL
    assert x["count"]["ok"] and x["count"]["periods"] >= 2 ** (design.DIVIDER - 1) * measure.MIN_PERIODS
    sta = ring["sta"][CORNER]["per_stage_ns"]
    assert abs(x["per_stage_ns"] / sta - 1) <= 0.15
    s = ring["spice"]["corners"][CORNER]["schematic"]
    assert s["per_stage_ns"] < x["per_stage_ns"]          # wires and cell parasitics only slow it


def test_ring_period_check_catches_a_divider_short_of_a_stage(ring):
    """The extracted run read with t3 standing for t4 (a divider of three toggles): the check
    of divided period / 2^4 against the ring period fails, and says so; the edge count still passes."""
    run = ring["spice"]["corners"][CORNER]
    wave = sim.read_data(Path(run["deck"]).with_suffix(".dat"))
    wave["t4"] = wave["t3"]
    d = design.build(TOPOLOGY)
    res = measure.analyse(wave, corners.corner(CORNER).vdd, d.stages, d.tokens, d.divider, d.tap)
    assert res["count"]["ok"]
    assert len(res["errors"]) == 1 and "divided period / 2^4" in res["errors"][0] and "-50.0" in res["errors"][0]


def test_first_toggle_missing_edges_is_caught(ring):
    """A first toggle slowed by SLOW_T1_FF on t1 (the routed netlist, schematic cells, ff): it
    misses ring edges, and the edge count names the first divider stage."""
    d = design.build(TOPOLOGY)
    folder = Path(ring["run"])
    masters = sorted({m for m, *_ in read_def(folder / f"{NAME}.def")["components"].values()})
    body = sim.schematic_body(folder, NAME, masters) + f"\nCslow t1 0 {SLOW_T1_FF}f"
    nodes = [f"c{i}" for i in range(1, d.stages + 1)] + [f"t{k}" for k in range(1, d.divider + 1)]
    work = spice.workdir("ring", "fault_slow_t1")
    wave = sim.run_deck(sim.deck(body, FAULT_CORNER, 150, nodes, "@DATA@", "first toggle slowed"), NAME, work, 1800)
    res = measure.analyse(wave, corners.corner(FAULT_CORNER).vdd, d.stages, d.tokens, d.divider, d.tap)
    assert not res["count"]["ok"] and res["count"]["wrong"]
    assert any("first divider stage" in e and "misses edges" in e for e in res["errors"])


def test_bad_topology_and_corner_are_one_line_errors(capsys):
    from zicel import cli
    assert cli.main(["ring", "cxx"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unknown topology 'cxx'" in err[0] and "cma" in err[0]
    assert cli.main(["ring", "cma", "--corner", "sf"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "not 'sf'" in err[0]
