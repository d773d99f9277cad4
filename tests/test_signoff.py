"""Kit DRC and LVS of every cell, and the planted faults each must catch."""
import json

import klayout.db as db
import pytest

from zicel import cells, kit, tools
from zicel.errors import ZicelError
from zicel.layout import draw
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


# --- many kit runs in one KLayout (kit.run_batch, decks/batch.rb) --------------------------------
def _inv_without_gate_contact(tmp_path):
    """INV_1 between TAPs with the only contact of its gate net A removed (a kit LVS mismatch at A)."""
    layout, top = _tapped("INV_1", tmp_path)
    cont, poly = layout.layer(6, 0), layout.layer(5, 0)
    gate_conts = [s for s in top.shapes(cont).each()
                  if not db.Region(top.shapes(layout.layer(1, 0))).interacting(db.Region(s.bbox())).count()
                  and db.Region(top.shapes(poly)).interacting(db.Region(s.bbox())).count()]
    assert len(gate_conts) == 1
    top.shapes(cont).erase(gate_conts[0])
    return layout


def _lvs_job(layout, name, folder):
    folder.mkdir(parents=True)
    gds, cdl = folder / f"{name}.gds", folder / f"{name}.cdl"
    layout.write(str(gds))
    cdl.write_text(lvs.lvs_schematic(cells.get(name)))
    return kit.LvsJob(gds, cdl, name, folder / "run")


def test_batched_lvs_gives_the_verdicts_of_single_runs(generated, tmp_path):
    """A matching cell (INV_1) and a mismatching one (INV_1 without its gate contact), each run
    alone through run_lvs.py and together in one KLayout: the same verdicts, device counts and
    unmatched nets, and the same LVS databases."""
    intact = _lvs_job(lvs.tapped_layout(cells.get("INV_1")), "INV_1", tmp_path / "intact")
    broken = _lvs_job(_inv_without_gate_contact(tmp_path), "INV_1", tmp_path / "broken")
    single = [kit.run_lvs(j.gds, j.cdl, j.topcell, tmp_path / f"single_{k}") for k, j in enumerate((intact, broken))]
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ZICEL_JOBS", "1")          # both in one process
        batch = kit.run_lvs_many([intact, broken], label="test batch", say=lambda *_: None)
    assert [r["match"] for r in single] == [r["match"] for r in batch] == [True, False]
    assert [r["extracted"] for r in single] == [r["extracted"] for r in batch] == [2, 2]
    assert "A" in batch[1]["mismatch"]["nets"] and single[1]["mismatch"] == batch[1]["mismatch"]
    for k, j in enumerate((intact, broken)):
        assert (j.run_dir / "INV_1.lvsdb").read_text() == (tmp_path / f"single_{k}" / "INV_1.lvsdb").read_text()


def test_batched_lvs_names_each_job_that_did_not_run(generated, tmp_path):
    """In one batch: a missing layout, a top cell the layout lacks, a schematic of another cell
    (the deck raises) and an intact cell: the first three are errors naming why, the last matches."""
    good = _lvs_job(lvs.tapped_layout(cells.get("INV_1")), "INV_1", tmp_path / "good")
    other = _lvs_job(lvs.tapped_layout(cells.get("INV_1")), "INV_1", tmp_path / "other")
    other.cdl.write_text(lvs.lvs_schematic(cells.get("NAND2")))
    jobs = [kit.LvsJob(tmp_path / "none.gds", good.cdl, "INV_1", tmp_path / "r1"),
            kit.LvsJob(good.gds, good.cdl, "NO_SUCH_CELL", tmp_path / "r2"), other, good]
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ZICEL_JOBS", "1")
        res = kit.run_lvs_many(jobs, label="test batch", say=lambda *_: None)
    assert "not run: no layout" in res[0]["error"]
    assert "not run" in res[1]["error"] and "NO_SUCH_CELL" in res[1]["error"]
    assert "did not run through" in res[2]["error"] and "schematic counterpart" in res[2]["error"]
    assert res[3]["match"] and res[3]["extracted"] == 2


def test_batch_loses_only_the_job_klayout_ends_in(generated, tmp_path):
    """KLayout 0.30.8 ends the whole process when a script's `source` fails: given such a job
    between two sound ones (run_batch directly, without the callers' input checks), only that
    job is lost; the one after it runs in a new process."""
    from zicel.template import template_json
    from zicel.verify import tdeck
    gds = draw.gds_path("INV_1")
    jobs = [({"input": str(gds if k != 1 else tmp_path / "none.gds"), "topcell": "INV_1",
              "template": str(template_json()), "report": str(tmp_path / f"{k}.lyrdb"), "kind": "core"},
             tmp_path / f"{k}.status.json") for k in range(3)]
    lines = []
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ZICEL_JOBS", "1")
        res = kit.run_batch(tdeck.DECK, jobs, "test batch", say=lines.append)
    assert [r["done"] for r in res] == [True, False, True], res
    assert "KLayout ended" in res[1]["error"], res[1]
    assert any("run again in a new process" in ln for ln in lines), lines
    assert (tmp_path / "0.lyrdb").exists() and (tmp_path / "2.lyrdb").exists()


def test_batch_refuses_a_garbled_job_list(generated, tmp_path):
    """batch.rb given a job list that is not JSON, or a global that is no plain name: exit 2 and
    one line saying why; run_batch turns that into an error, never a result."""
    bad = tmp_path / "jobs.json"
    bad.write_text('[{"globals": {"input": "x"}, "status": ')
    log = tmp_path / "log"
    rc = kit.run([tools.tool("klayout"), "-b", "-r", str(kit.BATCH), "-rd", f"script={kit.BATCH}",
                  "-rd", f"jobs={bad}"], log)
    assert rc == 2 and "is not JSON" in log.read_text(), log.read_text()
    from zicel.verify import tdeck
    with pytest.raises(ZicelError, match="refused its input"):
        kit.run_batch(tdeck.DECK, [({"bad-name": "x"}, tmp_path / "s.json")], "test batch", say=lambda *_: None)
