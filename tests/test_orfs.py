"""muller8 through OpenROAD-flow-scripts on the zicel_hv platform (platform/zicel_hv), as a
user runs it (`make -C $FLOW_HOME DESIGN_CONFIG=blocks/muller8/config.mk ...`): zero pin-access
errors, zero detailed-route violations, the kit's DRC and LVS of its final GDS, each check
shown able to fail. One flow run per session (~95 s on 2 cores, after the cell build)."""
import re

import pytest

import background

import flows
from zicel.blocks import openroad, orfs, userflow
from zicel.template import TEMPLATE

PLATFORM = orfs.PLATFORM


@pytest.fixture(scope="session")
def routed(generated):
    return background.result(f"orfs_{flows.NAME}")


def test_no_pin_access_errors(routed):
    flows.no_pin_access_errors(routed)


def test_detailed_routing_clean(routed):
    flows.detailed_route_clean(routed)


def test_netlist_kept_and_taps_within_spacing(routed):
    flows.netlist_kept_and_taps(routed)


def test_kit_drc_clean_on_final_gds(routed):
    flows.kit_drc_clean(routed)


def test_kit_lvs_match(routed):
    flows.kit_lvs_match(routed)


def test_planted_sliver_fails_kit_drc(routed, tmp_path):
    flows.planted_metal2_sliver_fails_kit_drc(routed, tmp_path)


def test_planted_swap_fails_kit_lvs(routed, tmp_path):
    flows.planted_swap_fails_kit_lvs(routed, tmp_path)


def test_no_error_lines(routed):
    assert userflow.errors_of(routed) == []


def test_errors_name_each_failed_claim(routed):
    """errors_of is not vacuous: each claim, broken in a copy of the result, gives its own line."""
    bad = dict(routed, route=dict(routed["route"], std_cell_pin_no_ap=[3], drt_violations=2),
               tap_gaps=[40.0], cells_final={**routed["cells_final"], "BUF_4": 0},
               drc=dict(routed["drc"], violations={"M1.b": 1}, exit=1), lvs=dict(routed["lvs"], match=False, why="x"))
    e = " | ".join(userflow.errors_of(bad))
    for what in ("#stdCellPinNoAp", "detailed routing", "tap gap", "not kept as drawn", "kit DRC", "kit LVS"):
        assert what in e, (what, e)


def test_drt_report_counter(tmp_path):
    p = tmp_path / "x.rpt"
    p.write_text("violation type: Short\n\tsrcs: a b\nviolation type: Metal2 spacing\n")
    assert userflow.count_markers(p) == 2
    assert userflow.count_markers(tmp_path / "missing.rpt") == -1


def test_platform_follows_the_template():
    """The platform's tracks, site, tap spacing and rail width are the row template's."""
    rows = re.findall(r"^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$",
                      (PLATFORM / "make_tracks.tcl").read_text(), re.M)
    want = openroad.tracks()
    assert [(r[0], *map(float, r[1:])) for r in rows] == [tuple(want[i:i + 5]) for i in range(0, len(want), 5)]
    info = [ln.split() for ln in (PLATFORM / "librelane" / "tracks.info").read_text().splitlines()]
    for layer, xo, xp, yo, yp in [tuple(want[i:i + 5]) for i in range(0, len(want), 5)]:
        assert [layer, "X", xo, xp] in [[a, b, float(c), float(d)] for a, b, c, d in info]
        assert [layer, "Y", yo, yp] in [[a, b, float(c), float(d)] for a, b, c, d in info]
    cfg = (PLATFORM / "config.mk").read_text()
    assert re.search(rf"^export PLACE_SITE = {TEMPLATE.site}$", cfg, re.M)
    assert f"-distance {TEMPLATE.tap_pitch_max / 2:g}" in (PLATFORM / "tapcell.tcl").read_text()
    assert f"-width {TEMPLATE.rail_width} -followpins" in (PLATFORM / "pdn.tcl").read_text()
