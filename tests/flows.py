"""Assertions test_orfs.py and test_librelane.py share: the claims zicel.blocks.userflow
makes about a block routed by a user's flow, each checked on the real run."""
import re
from pathlib import Path

import klayout.db as db

from zicel.blocks import config as blocks_config
from zicel.blocks import signoff as blocks_signoff
from zicel.template import TEMPLATE

NAME = "muller8"


def no_pin_access_errors(r):
    rt = r["route"]
    assert not rt["no_access"], f"DRT-0073/0074 in {r['route_log']}"
    assert rt["std_cell_pin_no_ap"] and not any(rt["std_cell_pin_no_ap"]), rt["std_cell_pin_no_ap"]
    assert not re.search(r"DRT-007[34]", Path(r["route_log"]).read_text())


def detailed_route_clean(r):
    assert r["route"]["drt_violations"] == 0
    assert r["drt_markers"] == 0, r["drt_report"]          # the report exists (-1 if not) and is empty
    assert r["route"]["wirelength_um"] > 0


def netlist_kept_and_taps(r):
    text = (blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()
    assert r["cells_final"] == r["cells_source"]
    assert set(r["cells_final"]) == {c for c, _ in blocks_config.instances(text)}
    assert sum(r["cells_final"].values()) == len(blocks_config.instances(text))
    assert r["tap_gaps"] and max(r["tap_gaps"]) <= TEMPLATE.tap_pitch_max


def kit_drc_clean(r):
    d = r["drc"]
    assert d["problems"] == [], d["problems"]
    assert d["rules_ran"] >= d["rules_defined"] > 300
    assert d["violations"] == {}, d["lyrdb"]
    assert d["exit"] == 0


def kit_lvs_match(r):
    assert r["lvs"]["match"], r["lvs"]["why"]
    assert r["lvs"]["devices"] > 300       # the block's devices (every instance's), as extracted


def planted_metal2_sliver_fails_kit_drc(r, tmp_path):
    """The block DRC is not vacuous: a 0.10 um Metal2 sliver (M2.a: 0.20) in the final GDS is reported."""
    ly = db.Layout()
    ly.read(r["gds"])
    top = ly.cell(NAME)
    top.shapes(ly.layer(10, 0)).insert(db.Box(1000, 1000, 1100, 3000))
    bad = tmp_path / f"{NAME}.gds"
    ly.write(str(bad))
    res = blocks_signoff.kit_drc(bad, NAME, tmp_path / "drc")
    assert res["problems"] == [], res["problems"]
    assert res["violations"].get("M2.a", 0) >= 1, res["violations"]


def planted_swap_fails_kit_lvs(r, tmp_path):
    """The block LVS is not vacuous: two acknowledge inverters with swapped inputs in the schematic fail."""
    run = Path(r["work"])
    cdl = (run / "signoff" / f"{NAME}_lvs.cdl").read_text()
    bad = re.sub(r"^(Xi2a )c2a ", r"\1c3a ", cdl, flags=re.M)
    bad = re.sub(r"^(Xi3a )c3a ", r"\1c2a ", bad, flags=re.M)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    res = blocks_signoff.kit_lvs(Path(r["gds"]), tmp_path / "bad.cdl", NAME, tmp_path / "lvs")
    assert not res["match"]
    assert res["extracted"] == r["lvs"]["extracted"]
    assert {"C2A", "C3A", "N2A", "N3A"} & set(res["mismatch"]["nets"]), res["mismatch"]
