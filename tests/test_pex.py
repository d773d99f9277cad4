"""Magic extraction of every cell, netgen against the table, and ngspice on the R+C netlist."""
import json

import klayout.db as db
import pytest

from zicel import cells, corners, netlist, spice, tools
from zicel.verify import extract, lvs

NAMES = cells.names()


def _result(name):
    return json.loads((tools.BUILD / "signoff" / "pex" / f"{name}.json").read_text())


@pytest.mark.parametrize("name", NAMES)
def test_extracts_and_netgen_matches(name, pex_errors):
    res = _result(name)
    assert res["netgen_match"], res["why"]


@pytest.mark.parametrize("name", NAMES)
def test_rc_netlist_has_r_c_and_table_ports(name, pex_errors):
    res = _result(name)
    assert res["netgen_match"], res["why"]
    cell = cells.get(name)
    assert res["devices"] == sum(d.ng for d in cell.devices)  # Magic: one device per finger
    rc = extract.elements(tools.BUILD / "pex" / name / f"{name}_rc.spice")
    assert any(t[0][0] in "rR" for t in rc) and any(t[0][0] in "cC" for t in rc)
    for kind in ("c", "rc"):
        text = (tools.BUILD / "pex" / name / f"{name}_{kind}.spice").read_text()
        head = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
        assert head.split()[2:] == netlist.ports(cell), head


def test_gate_contact_removed_fails_netgen(generated, tmp_path):
    """INV_1 with the only contact of its gate net A removed: netgen must not match."""
    cell = cells.get("INV_1")
    layout = lvs.tapped_layout(cell)
    top = layout.top_cell()
    cont, poly, activ = layout.layer(6, 0), layout.layer(5, 0), layout.layer(1, 0)
    gate_conts = [s for s in top.shapes(cont).each()
                  if not db.Region(top.shapes(activ)).interacting(db.Region(s.bbox())).count()
                  and db.Region(top.shapes(poly)).interacting(db.Region(s.bbox())).count()]
    assert len(gate_conts) == 1, "INV_1 should have exactly one gate contact"
    top.shapes(cont).erase(gate_conts[0])
    files = extract.extract(layout, "INV_1", tmp_path)
    sch = tmp_path / "sch.spice"
    sch.write_text(netlist.spice(cell))
    match, why = extract.netgen_compare(files["lvs"], sch, "INV_1", tmp_path / "netgen.txt")
    assert not match, "netgen matched with the gate contact removed"
    m = extract.netgen_mismatch(tmp_path / "netgen.txt")
    assert m["devices"] == (2, 2), m          # both devices extracted
    assert "A" in m["nets"], m                # the damaged net is the one named


def test_ngspice_runs_inv_1_rc(pex_errors):
    """The kit models take Magic's w/l/ad/as/pd/ps: a transient on INV_1_rc
    inverts with full levels and a plausible delay."""
    assert _result("INV_1")["netgen_match"]
    c = corners.corner("tt")
    rc = tools.BUILD / "pex" / "INV_1" / "INV_1_rc.spice"
    deck = (f"* INV_1 extracted R+C\n{spice.header(c)}.include {rc}\n"
            f"XI A Y VDD VSS INV_1\nCL Y 0 5f\n"
            f"VA A 0 PULSE(0 {c.vdd} 100p 50p 50p 1n 2n)\n.tran 2p 2.2n\n"
            f".meas tran tphl TRIG v(a) VAL={c.vdd / 2} RISE=1 TARG v(y) VAL={c.vdd / 2} FALL=1\n"
            f".meas tran vlow FIND v(y) AT=1.0n\n.meas tran vhigh FIND v(y) AT=2.1n\n")
    m = spice.run(deck, "inv1_rc", spice.workdir("pex_smoke"))
    assert m.get("vlow", 1) < 0.01 * c.vdd and m.get("vhigh", 0) > 0.99 * c.vdd, m
    assert 1e-12 < m["tphl"] < 1e-9, m
