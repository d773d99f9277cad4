"""zicel.seu: the strike's charge, the net map, and on a real cell (C2_CSU_INV at tt,
extracted R+C; node P held low with A=0 B=1 Q=1) the strike's polarity, the
bisection to 1 % and the planted fault: a strike just above Qcrit is a flip,
one just below is none."""
import dataclasses

import pytest

from zicel import cells, spice
from zicel.cli import main
from zicel.corners import corner
from zicel.errors import ZicelError
from zicel.seu import bench, nodes, search
from zicel.seu.config import PREC, Q_MAX, TAU_A, TAU_B

CELL, NET = "C2_CSU_INV", "P"
STATE = ((0, 1), (1,))        # A=0 B=1, Q=1: P is held low by the feedback m8-m10


@pytest.fixture(scope="module")
def csu():
    b = bench.new_bench(CELL, "tt", say=lambda *_: None)
    st = next(s for s in nodes.memory_states(b.cell) if (s.vec, s.qs) == STATE)
    return b, st, bench.levels(b, st)


def test_strike_delivers_its_charge():
    """The deck's EXP source into 1 pF: the voltage step is Q / C (the double
    exponential integrates to Ipeak (tau_a - tau_b) = Q)."""
    q, c = 50e-15, 1e-12
    line = bench.strike_line("n1", False, q, 1e-9, (TAU_A, TAU_B))
    folder = spice.workdir("seu", "charge")
    deck = "\n".join(["* strike charge", spice.header(corner("tt")), line, f"C1 n1 0 {c}", "R1 n1 0 1e15",
                      ".tran 1p 5e-9", ".meas tran v_end find v(n1) at=4.9e-9"])
    meas = spice.run(deck, "charge", folder)
    # 19 tau_a after the strike its current is spent (e^-19); measured 50.0001 mV for 50 mV: the 0.1 %
    # allows the integration error of reltol 1e-4 with room
    assert meas["v_end"] == pytest.approx(q / c, rel=1e-3)


def test_net_map_names_the_extracted_nets(csu):
    """Every table net has one extracted net; a table that no longer matches the
    extraction (one device's width changed) is refused."""
    b, _, _ = csu
    m = b.nmap
    assert set(m) == set(b.cell.nets) | {"VDD", "VSS"}
    assert len(set(m.values())) == len(m)
    assert all(m[p] == p for p in b.cell.pins)
    wrong = dataclasses.replace(b.cell, devices=[dataclasses.replace(d, w=d.w + 0.1) if d.name == "M7" else d
                                                 for d in b.cell.devices])
    with pytest.raises(ZicelError, match="do not match the table"):
        nodes.net_map(wrong, b.dut)


def test_strike_polarity_is_the_one_that_can_flip(csu):
    """P is low in this state: the search charges it (into a PMOS diffusion). The
    same 1 pC the other way (out of P, pulling it further below VSS) leaves the
    state as it was; charged in, it flips Q."""
    b, st, lv = csu
    assert lv[NET][1] < 0.1 * b.corner.vdd
    node, site = nodes.strike_terminal(b.cell, b.dut, NET, False, b.nmap)
    assert site.startswith("pmos diffusion")
    assert bench.probe(b, st, lv, NET, False, Q_MAX)["flipped"]
    wrong = bench.probe(b, st, lv, NET, True, Q_MAX)
    assert not wrong["flipped"] and wrong["settled"]


def test_qcrit_bisection_and_planted_fault(csu):
    """The bracket ends within 1 %, every probe is on its side of it, and the
    planted strikes 1 % above / below Qcrit are reported as a flip / none: the
    output leaves its rail by more than VDD/2 and stays there, or comes back."""
    b, st, lv = csu
    r = search.qcrit(b, st, lv, NET)
    assert r["qcrit"] is not None and not r["high"]
    assert r["hi"] / r["lo"] <= 1 + PREC
    assert r["monotone"]
    assert 10e-15 < r["qcrit"] < Q_MAX
    vdd = b.corner.vdd
    above = bench.probe(b, st, lv, NET, False, r["qcrit"] * (1 + PREC))
    below = bench.probe(b, st, lv, NET, False, r["qcrit"] * (1 - PREC))
    assert above["flipped"] and above["settled"] and above["end"]["Q"] < 0.1 * vdd
    assert not below["flipped"] and below["settled"] and below["end"]["Q"] > 0.9 * vdd
    assert below["nmax"] > 0.3 * vdd          # the strike did move P: a near miss, not a no-op


@pytest.mark.parametrize("argv,needle", [(["seu", "INV_1"], "no state-holding output"),
                                          (["seu", CELL, "--corner", "typ"], "unknown corner"),
                                          (["seu", CELL, "--taus", "triple"], "unknown --taus")])
def test_seu_bad_input_is_one_line(capsys, argv, needle):
    assert main(argv) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and needle in err[0], err


@pytest.mark.parametrize("name,count,holds", [
    ("C2_CSU_INV", 4, lambda vec, qs: vec[0] != vec[1]),                        # A != B, Q either
    ("LATCH", 4, lambda vec, qs: vec[1] == 0),                                  # EN = 0, D and Q either
    ("MUTEX", 2, lambda vec, qs: vec == (1, 1) and sorted(qs) == [0, 1]),      # both requests, one grant
])
def test_memory_states_come_from_the_logic(name, count, holds):
    """The states a strike is tried in: every reachable hold vector with each value
    it can store, for any state-holding cell (one or two outputs)."""
    got = nodes.memory_states(cells.get(name))
    assert len(got) == count and len(set(got)) == count
    assert all(holds(s.vec, s.qs) for s in got), got


def test_report_writes_from_what_build_holds(tmp_path):
    """reports/seu.md's writer runs on whatever build/seu holds (a cell not measured says so)."""
    from zicel.seu import report
    path = report.write_report(path=tmp_path / "seu.md", say=lambda *_: None)
    text = path.read_text()
    assert text.startswith("# Soft errors: critical charge per node")
    for name in report.state_holding():
        assert f"| {name} | " in text
