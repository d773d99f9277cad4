"""muller8 through LibreLane 3.0.12 (its Classic flow, --manual-pdk with the kit's ihp-sg13g2)
with the zicel_hv cells (blocks/muller8/librelane.yaml): the same claims as through ORFS,
and LibreLane's own verdicts read back. One flow run per session (~150 s on 2 cores)."""
import re
from pathlib import Path

import pytest

import background

import flows
from zicel import unmet
from zicel.blocks import librelane, userflow


@pytest.fixture(scope="session")
def routed(generated):
    return background.result(f"librelane_{flows.NAME}")


def test_version(routed):
    assert routed["version"] == librelane.VERSION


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


def test_planted_swap_fails_kit_lvs(routed, tmp_path):
    flows.planted_swap_fails_kit_lvs(routed, tmp_path)


def test_our_checks_clean(routed):
    assert userflow.errors_of(routed) == []


def test_librelane_lvs_klayout_drc_antenna(routed):
    v = routed["librelane"]
    assert v["lvs"].startswith("Passed"), v
    assert v["klayout_drc"] == 0, v
    assert v["antenna"].startswith("Passed"), v


def test_magic_drc_clean(routed):
    """LibreLane's Magic DRC (the kit's Magic tech, which has no DigiBnd rules) passes: the TAP's
    N+ tie sits 0.62 um inside the NWell at a row end (NW.e1 outside DigiBnd; the first TAP, 0.57 um,
    gave 60 markers there). The report was written and counted nothing."""
    rpt = next(Path(routed["run"]).glob("*-magic-drc/reports/drc.magic.rpt")).read_text()
    assert re.search(r"^\[INFO\] COUNT: 0$", rpt, re.M), rpt[:500]
    rules = {ln.strip() for ln in rpt.splitlines()
             if ln.strip() and not ln.startswith(("-", " ", "[INFO]")) and ln.strip() != flows.NAME}
    assert rules == set(), rules
    assert routed["librelane"]["magic_drc"] == 0


def test_librelane_magic_drc_as_listed_unmet(routed):
    """Clean, or exactly the count reports/unmet.md lists (a figure not yet met, never a skip)."""
    row = [r for r in unmet.rows() if r["figure"] == "LibreLane's Magic DRC of muller8"]
    listed = int(re.match(r"\d+", row[0]["measured now"]).group(0)) if row else 0
    assert routed["librelane"]["magic_drc"] == listed
    assert (routed["exit"] == 0) == (listed == 0)
