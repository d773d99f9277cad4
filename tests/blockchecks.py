"""Assertions test_fifo8.py and test_arb2.py share: a block routed by `zicel block` is
signed off, and a planted swap in its schematic fails the kit LVS naming the nets."""
import re
from pathlib import Path

from zicel.blocks import signoff as blocks_signoff
from zicel.template import TEMPLATE


def signed_off(routed):
    o = routed["openroad"]
    assert not o["no_access"], f"DRT-0073/0074 in {routed['run']}/openroad.log"
    assert o["std_cell_pin_no_ap"] and not any(o["std_cell_pin_no_ap"]), o["std_cell_pin_no_ap"]
    assert o["drt_violations"] == 0
    assert max(routed["tap_gaps"]) <= TEMPLATE.tap_pitch_max
    assert routed["drc"]["violations"] == {} and routed["drc"]["exit"] == 0 and not routed["drc"]["problems"]
    assert routed["drc"]["rules_ran"] >= routed["drc"]["rules_defined"] > 300
    assert routed["lvs"]["match"], routed["lvs"]["why"]
    assert routed["pins"]["pass"], routed["pins"]["errors"]


def swap_fails_lvs(routed, name, subs, nets, instances, tmp_path):
    """The block's LVS netlist with SUBS ((pattern, replacement) on its lines) fails the kit
    LVS on the same extraction, with one of NETS among the unmatched nets or an unmatched
    cell instance matching INSTANCES (a regex: in a block of identical lanes the kit LVS may
    report the lanes' cells where the compare diverged, not the swapped nets)."""
    run = Path(routed["run"])
    cdl = (run / f"{name}_lvs.cdl").read_text()
    bad = cdl
    for pat, rep in subs:
        bad = re.sub(pat, rep, bad, flags=re.M)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    res = blocks_signoff.kit_lvs(run / f"{name}.gds", tmp_path / "bad.cdl", name, tmp_path / "lvs")   # as signed off: kept hierarchical
    assert not res["match"]
    assert res["extracted"] == routed["lvs"]["extracted"]          # the layout was extracted in full
    m = res["mismatch"]
    assert set(nets) & set(m["nets"]) or any(re.fullmatch(instances, i) for i in m["instances"]), m
