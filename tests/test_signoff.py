"""Kit DRC and LVS of every cell, and the planted faults each must catch."""
import json

import klayout.db as db
import pytest

from zicel import cells, kit, tools
from zicel.verify import gallery, lvs

NAMES = cells.names()


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(name, drc_errors):
    res = json.loads((tools.BUILD / "signoff" / "drc" / f"{name}.json").read_text())
    assert res["clean"], [e for e in drc_errors if e.startswith(name + ":")]


def test_gallery_run_is_sound(drc_errors):
    """The gallery run as a whole: every kit rule ran, no run error, no marker outside the placements."""
    g = json.loads(gallery.gallery_result().read_text())
    assert g["cells"] == NAMES
    assert g["problems"] == [] and g["unmapped"] == {}, g
    assert g["rules_ran"] >= g["rules_defined"] > 300, g
    assert g["exit"] == 0 and g["errors"] == drc_errors == []


@pytest.mark.parametrize("name", NAMES)
def test_lvs_match(name, lvs_errors):
    res = json.loads((tools.BUILD / "signoff" / "lvs" / f"{name}.json").read_text())
    assert res["match"], res["why"]


def test_gallery_holds_every_ordered_pair(generated):
    """The abutment array steps along every ordered pair of oriented cells."""
    nodes = [(c.name, m) for c in generated for m in (False, True)]
    walk = gallery.euler_pairs(nodes)
    pairs = set(zip(walk, walk[1:]))
    assert pairs == {(a, b) for a in nodes for b in nodes}


def _tapped(name, tmp_path):
    layout = lvs.tapped_layout(cells.get(name))
    return layout, layout.top_cell()


def test_planted_spacing_fault_fails_kit_drc(generated, tmp_path):
    """A Metal1 shape 0.12 um from pin Y's wire (M1.b is 0.18) must be reported."""
    layout, top = _tapped("INV_1", tmp_path)
    m1 = layout.layer(8, 0)
    ref = gallery.drc_counts  # clean reference first: the fault, not the frame, must cause the marker
    gds = tmp_path / "clean.gds"
    layout.write(str(gds))
    assert "M1.b" not in ref(gds, "INV_1", tmp_path / "clean")
    y_tab = max((s for s in top.shapes(m1).each() if s.bbox().height() == 210), key=lambda s: s.bbox().top)
    b = y_tab.bbox()
    top.shapes(m1).insert(db.Box(b.left, b.top + 120, b.right, b.top + 120 + 160))
    bad = tmp_path / "bad.gds"
    layout.write(str(bad))
    counts = ref(bad, "INV_1", tmp_path / "bad")
    assert counts.get("M1.b", 0) >= 1, counts


def _stray_gallery(tmp_path):
    """INV_1 between TAPs, plus a Metal1 sliver (M1.a) far from every placement."""
    layout, pl = gallery.build_gallery([cells.get("INV_1")])
    layout.top_cell().shapes(layout.layer(8, 0)).insert(db.Box(-20000, -20000, -19900, -19000))
    gds = tmp_path / "gallery.gds"
    layout.write(str(gds))
    return gds, pl


def test_marker_outside_placements_fails_drc(generated, tmp_path):
    gds, pl = _stray_gallery(tmp_path)
    res = kit.run_drc(gds, "GALLERY", tmp_path / "run")
    assert res["problems"] == [] and res["violations"].get("M1.a") == 1, res["violations"]
    per_cell, unmapped = gallery.assign(res["report"], pl)
    assert unmapped == {"M1.a": 1} and not any(v for c in per_cell.values() for v in c.values()), per_cell


def test_run_drc_error_is_a_failure(generated, tmp_path):
    """A top cell the GDS does not hold: run_drc.py fails; that is a broken run, never clean."""
    gds, _ = _stray_gallery(tmp_path)
    res = kit.run_drc(gds, "NO_SUCH_CELL", tmp_path / "run")
    assert res["problems"], res
    assert not res["violations"]


def test_fewer_rules_than_the_kit_defines_is_a_failure(generated, tmp_path):
    """One rule table alone (run_drc.py --table): the other tables' rules did not run."""
    gds, _ = _stray_gallery(tmp_path)
    res = kit.run_drc(gds, "GALLERY", tmp_path / "run", ("--table=activ",))
    assert any("rules did not run" in p for p in res["problems"]), res["problems"]
    assert res["rules_ran"] < res["rules_defined"]


def test_planted_missing_contact_fails_kit_lvs(lvs_errors, tmp_path):
    """Removing the only contact of INV_1's gate net A breaks LVS at net A, with every device extracted."""
    layout, top = _tapped("INV_1", tmp_path)
    cont, poly = layout.layer(6, 0), layout.layer(5, 0)
    gate_conts = [s for s in top.shapes(cont).each()
                  if not db.Region(top.shapes(layout.layer(1, 0))).interacting(db.Region(s.bbox())).count()
                  and db.Region(top.shapes(poly)).interacting(db.Region(s.bbox())).count()]
    assert len(gate_conts) == 1, "INV_1 should have exactly one gate contact"
    top.shapes(cont).erase(gate_conts[0])
    gds, cdl = tmp_path / "INV_1.gds", tmp_path / "INV_1.cdl"
    layout.write(str(gds))
    cdl.write_text(lvs.lvs_schematic(cells.get("INV_1")))
    res = kit.run_lvs(gds, cdl, "INV_1", tmp_path)
    intact = json.loads((tools.BUILD / "signoff" / "lvs" / "INV_1.json").read_text())
    assert not res["match"], "LVS passed with the gate contact removed"
    assert res["extracted"] == intact["extracted"] == 2
    assert "A" in res["mismatch"]["nets"], res["mismatch"]
