"""Logic proof (zicel.verify.proof): every cell with logic, on its table netlist
and on its Magic R+C extraction (ngspice, tt and ss), and its Verilog model
(iverilog) agree with the table's `logic` at every step of the covering walk;
the cells without logic pass their DC tests (zicel.verify.dctest); planted faults
must fail them."""
import klayout.db as db
import pytest

from zicel import cells, corners, kit, logic, netlist, tools
from zicel.verify import dctest, extract, faults, lvs, proof

LOGIC_CELLS = [c.name for c in proof.logic_cells()]
STATE_CELLS = [n for n in LOGIC_CELLS if logic.is_state_holding(cells.get(n))]
DC_CELLS = [n for n in cells.names() if n not in LOGIC_CELLS]
CORNERS = list(corners.SIGNOFF)


@pytest.fixture(scope="session")
def proofs(extracted):
    """All cells x corners x netlists in one parallel batch per netlist kind."""
    res = [r for kind in proof.NETLISTS
           for r in proof.run_all([cells.get(n) for n in LOGIC_CELLS], CORNERS, netlist_kind=kind)]
    return {(r["cell"], r["corner"], r["netlist"]): r for r in res}


@pytest.mark.parametrize("kind", proof.NETLISTS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_logic_proof(proofs, name, corner, kind):
    r = proofs[(name, corner, kind)]
    assert r["steps"] > 0
    assert not r["errors"], "\n".join(r["errors"])
    # every output edge measured, and crossing VDD/2 before the step's settled sample is taken
    # (proof.SETTLE; DLY4 at ss, 6.6 ns, is the slowest cell by design)
    assert r["worst_delay_s"] is not None and 0 < r["worst_delay_s"] < proof.SETTLE, r
    assert r["worst_level_V"] < proof.RAIL_TOL * 3.0, r


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DC_CELLS)
def test_dc(extracted, name, corner):
    r = dctest.check(cells.get(name), corner)
    assert not r["errors"], r["errors"]


def test_fault_tiehi_weak_driver_fails_dc(extracted, tmp_path):
    """TIEHI's PMOS at L = 20 um (a resistive driver) in a copy of its R+C netlist:
    H droops more than 1 % under the stated load."""
    good = tools.BUILD / "pex" / "TIEHI" / "TIEHI_rc.spice"
    bad = tmp_path / "TIEHI_rc.spice"
    text = good.read_text()
    lines = [ln.replace("l=0.45u", "l=20u") if " sg13_hv_pmos " in ln else ln for ln in text.splitlines()]
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != text
    r = dctest.check(cells.get("TIEHI"), "tt", dut=bad)
    assert r["levels"]["H"] < (1 - dctest.TIE_TOL) * 3.3, r
    assert len(r["errors"]) == 1 and r["errors"][0].startswith("TIEHI tt: H ") and "not within" in r["errors"][0], r


def test_fault_fill_leak_path_fails_dc(tmp_path):
    """A FILL_1 netlist with a 1 GOhm VDD-VSS path (tests/cases) draws 3.3 nA: caught."""
    r = dctest.check(cells.get("FILL_1"), "tt", dut=tools.ROOT / "tests" / "cases" / "fill_1_leak.spice")
    assert r["i_vdd_A"] > dctest.LEAK_MAX, r
    assert len(r["errors"]) == 1 and "A from VDD, limit" in r["errors"][0], r


@pytest.mark.parametrize("name", STATE_CELLS)
def test_walk_covers_every_change_from_every_state(name):
    cell = cells.get(name)
    vec = proof.vectors(cell)
    lg = logic.Logic(cell)          # every output of these cells holds state
    states = [(tuple(s[i] for i in vec.inputs), tuple(e[o] for o in vec.outputs))
              for s, e in zip(vec.steps, vec.expect)]
    assert None in states[0][1], "the walk starts with the output unknown"
    taken = set(zip(states, states[1:]))
    defined = {s for s in states if None not in s[1]}
    for s in defined:
        for i in range(len(vec.inputs)):
            bits = list(s[0])
            bits[i] ^= 1
            vals = dict(zip(vec.inputs, bits))
            held = dict(zip(vec.outputs, s[1]))
            # the outputs settle one at a time (a MUTEX grant reads the other grant)
            nxt = dict(zip(lg.state_outs, lg.step(tuple(vals[p] for p in lg.inputs),
                                                  tuple(held[o] for o in lg.state_outs))))
            q = tuple(nxt[o] for o in vec.outputs)
            assert (s, (tuple(bits), q)) in taken, (s, vec.inputs[i])


def test_c_element_walk_enters_holds_from_both_sides():
    cell = cells.get("C2_CMA_INV")
    vec = proof.vectors(cell)
    pairs = {(s["A"], s["B"], e["Q"]) for s, e in zip(vec.steps, vec.expect)}
    assert {(0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (0, 0, 0), (1, 1, 1)} <= pairs


def test_x_form_of_klayout_extraction():
    text = (".SUBCKT C VSS Q A B VDD\n"
            "M$1 \\$3 A VSS VSS sg13_hv_nmos L=0.45u W=0.3u AS=0.102p AD=0.057p PS=1.28u\n"
            "+ PD=0.68u rfmode=0\n.ENDS C\n")
    out = netlist.x_form(text)
    assert "XM1 n_3 A VSS VSS sg13_hv_nmos l=0.45u w=0.3u as=0.102p ad=0.057p ps=1.28u pd=0.68u rfmode=0" in out
    assert netlist.subckt_ports(out, "C") == ["VSS", "Q", "A", "B", "VDD"]


def settled_mismatches(results) -> list[str]:
    """The logic proof's findings: an output settled at a rail the table does not say."""
    return [e for r in results for e in r["errors"] if ": SPICE " in e and "table says" in e]


def test_fault_asym_inputs_swapped():
    """A and B exchanged at the instance: B alone would now reset the cell; the walk
    must see Q settle at the wrong rail at every corner (an abort would raise)."""
    cell = cells.get("C2_ASYM_INV")
    for r in proof.run_all([cell], CORNERS, pin_map={"A": "B", "B": "A"}, tag="_swapAB"):
        assert settled_mismatches([r]), f"swapped A/B passed the proof at {r['corner']}: {r['errors'][:3]}"


def test_fault_asym_labels_swapped_fails_lvs(generated, tmp_path):
    """C2_ASYM_INV with its A and B labels exchanged in a copy of the layout:
    kit LVS names A and B (the unswapped copy matches: test_signoff)."""
    cell = cells.get("C2_ASYM_INV")
    layout = lvs.tapped_layout(cell)
    top = layout.cell(cell.name)
    label = layout.layer(8, 25)
    texts = {s.text.string: s for s in top.shapes(label).each() if s.is_text() and s.text.string in ("A", "B")}
    assert set(texts) == {"A", "B"}, "C2_ASYM_INV needs one Metal1.text label each for A and B"
    a, b = texts["A"].text, texts["B"].text
    texts["A"].text = db.Text("B", a.trans)
    texts["B"].text = db.Text("A", b.trans)
    gds, cdl = tmp_path / f"{cell.name}.gds", tmp_path / f"{cell.name}.cdl"
    layout.write(str(gds))
    cdl.write_text(lvs.lvs_schematic(cell))
    res = kit.run_lvs(gds, cdl, cell.name, tmp_path)
    assert not res["match"], "kit LVS matched C2_ASYM_INV with A and B swapped"
    assert res["extracted"] > 0 and {"A", "B"} <= set(res["mismatch"]["nets"]), res["mismatch"]


def test_fault_cvb_keeper_node_cut(extracted, tmp_path):
    """The keeper's inner node (table key fault_node) cut in a copy of the layout:
    kit LVS names it, and the logic proof on the cut copy's Magic R+C netlist
    sees Q settle at the wrong rail at every corner (the intact extraction passes:
    test_logic_proof)."""
    cell = cells.get("C2_CVB_STD")
    net = cell.fault_node
    assert net in faults.cut_nets(cell), f"fault_node {net!r} is not a drawn internal net of the table"
    lvs = faults.lvs_of(faults.cut_layout(cell, net), cell, tmp_path / "lvs")
    assert not lvs["match"] and faults.named(net, lvs["mismatch"]["nets"]), lvs["mismatch"]
    files = extract.extract(faults.cut_layout(cell, net), cell.name, tmp_path / "pex")
    extract.set_ports(files["rc"], cell.name, netlist.ports(cell))
    res = proof.run_all([cell], CORNERS, netlist_file=files["rc"], tag="_cut")
    for r in res:
        assert settled_mismatches([r]), f"cut {net} passed the proof at {r['corner']}: {r['errors'][:3]}"
