"""The muller8 block: routed with OpenROAD on the library's own site, signed off
with the kit's DRC and LVS and the pin deck, simulated with the library's
Verilog models and at transistor level. One flow run per session (the whole file took 181 s
with ZICEL_JOBS=2 on two cores, cell build included; step times in reports/block.md)."""
import re
from pathlib import Path

import pytest

import background

from zicel import cells, logic, unmet
from zicel.blocks import config as blocks_config
from zicel.blocks import openroad, sim
from zicel.blocks.benches import muller8 as muller8_bench
from zicel.blocks import signoff as blocks_signoff
from zicel.blocks import sta as blocks_sta
from zicel.template import TEMPLATE

NAME = "muller8"


@pytest.fixture(scope="session")
def routed(generated):
    return background.result("muller8")


def test_no_pin_access_errors(routed):
    o = routed["openroad"]
    assert not o["no_access"], f"DRT-0073/0074 in {routed['run']}/openroad.log"
    assert o["std_cell_pin_no_ap"] and not any(o["std_cell_pin_no_ap"]), o["std_cell_pin_no_ap"]
    log = (Path(routed["run"]) / "openroad.log").read_text()
    assert not re.search(r"DRT-007[34]", log)


def test_detailed_routing_clean(routed):
    assert routed["openroad"]["drt_violations"] == 0
    assert not (Path(routed["run"]) / "drt.rpt").read_text().strip()
    assert routed["openroad"]["wirelength_um"] > 0


def test_taps_within_template_spacing(routed):
    assert routed["cell_count"].get("TAP", 0) >= 2 * routed["floorplan"]["rows"]
    assert max(routed["tap_gaps"]) <= TEMPLATE.tap_pitch_max


def test_tap_spacing_counts_row_ends():
    """A row whose end TAP is missing is too far from a tie at that end."""
    w = {"TAP": 0.96}
    row = [("r0", 4.8, 4.62, 85, 0.48)]
    good = {"rows": row, "components": {"t0": ("TAP", 4.8, 4.62, "N"), "t1": ("TAP", 40.8 + 4.8 - 0.96, 4.62, "N"),
                                        "t2": ("TAP", 24.72, 4.62, "N")}}
    assert openroad.tap_gaps(good, w) == [19.92]
    no_end = {"rows": row, "components": {k: v for k, v in good["components"].items() if k != "t1"}}
    assert openroad.tap_gaps(no_end, w)[0] > TEMPLATE.tap_pitch_max


def test_kit_drc_clean_on_merged_gds(routed):
    assert routed["def2stream_ok"]
    assert routed["drc"]["problems"] == [], routed["drc"]["problems"]
    assert routed["drc"]["rules_ran"] >= routed["drc"]["rules_defined"] > 300
    assert routed["drc"]["violations"] == {}, routed["drc"]["lyrdb"]
    assert routed["drc"]["exit"] == 0


def test_kit_lvs_match(routed):
    assert routed["lvs"]["match"], routed["lvs"]["why"]
    assert routed["lvs"]["extracted"] > 100
    assert routed["lvs"]["instances"] == len(blocks_config.instances((blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()))


def test_netgen_match(routed):
    """netgen, the second opinion, on Magic's extraction of the routed block; as many devices as the kit LVS."""
    ng = routed["netgen"]
    assert ng["match"], ng["why"]
    assert ng["devices"][0] == ng["devices"][1] == routed["lvs"]["devices"], (ng["devices"], routed["lvs"]["devices"])


def test_planted_swap_fails_kit_lvs(routed, tmp_path):
    """The block LVS is not vacuous: two acknowledge inverters with swapped inputs in the schematic fail."""
    run = Path(routed["run"])
    cdl = (run / f"{NAME}_lvs.cdl").read_text()
    bad = re.sub(r"^(Xi2a )c2a ", r"\1c3a ", cdl, flags=re.M)
    bad = re.sub(r"^(Xi3a )c3a ", r"\1c2a ", bad, flags=re.M)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    res = blocks_signoff.kit_lvs(run / f"{NAME}.gds", tmp_path / "bad.cdl", NAME, tmp_path / "lvs")
    assert not res["match"]
    assert res["extracted"] == routed["lvs"]["extracted"]          # the layout was extracted in full
    assert {"C2A", "C3A", "N2A", "N3A"} & set(res["mismatch"]["nets"]), res["mismatch"]   # the swapped inverters' nets are named


def test_pin_deck_on_routed_block(routed):
    assert routed["pins"]["pass"], routed["pins"]["errors"]
    text = (blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()
    signal_pins = sum(len(cells.get(c).pins) for c, _ in blocks_config.instances(text))
    assert routed["pins"]["count"] >= signal_pins


def test_netlist_cells_all_routed(routed):
    """Every cell the netlist instantiates is in the routed block, and the flow added taps and fillers."""
    text = (blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()
    used = {c for c, _ in blocks_config.instances(text)}
    assert used <= set(routed["cell_count"]) and routed["cell_count"].get("TAP", 0) > 0


def test_every_cell_is_used_in_a_block():
    """Every library cell is used in some block under blocks/, but those that reports/unmet.md
    lists as not yet in a routed block (and no other)."""
    missing = {c for c, used_in in blocks_config.coverage().items() if not used_in}
    row = [r for r in unmet.rows() if r["figure"] == "cells used in a routed block"]
    listed = set(re.findall(r"\b[A-Z][A-Z0-9_]+\b", row[0]["measured now"])) if row else set()
    assert missing == listed, f"not in any block: {sorted(missing)}; listed in reports/unmet.md: {sorted(listed)}"


def test_every_c_element_of_the_block_has_a_job():
    """Each C-element the block instantiates has a job: its output drives another cell or an
    output, and every input is a driven net (no tie). (Which cells a block uses: coverage.)"""
    text = (blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()
    conn = blocks_sta.connectivity(text)
    celems = {c for c, _ in conn.values() if logic.is_state_holding(cells.get(c))}
    assert len(celems) >= 11, celems
    outputs = {"Q", "Y", "X", "H", "L"}
    drivers = {net for _, pc in conn.values() for p, net in pc.items() if p in outputs}
    ports = set(re.findall(r"^\s*input\s+(\w+)", text, re.M))
    ties = {net for c, pc in conn.values() if c in ("TIEHI", "TIELO") for net in pc.values()}
    for inst, (cell, pc) in conn.items():
        if cell not in celems:
            continue
        readers = [i for i, (_, qc) in conn.items() if i != inst
                   and any(net == pc["Q"] for p, net in qc.items() if p not in outputs)]
        assert readers, f"{inst} ({cell}): output {pc['Q']} drives nothing"
        for p, net in pc.items():
            if p not in outputs:
                assert net in ports or (net in drivers and net not in ties), f"{inst}.{p} = {net}"
    assert len(blocks_sta.stages(text)) == 11


def test_iverilog_token_test(routed):
    iv = routed["iverilog"]
    assert iv["pass"], iv["why"]
    assert "every stage passed every token" in iv["summary"]


def test_token_test_catches_a_missing_reset(routed, tmp_path):
    """The testbench is not vacuous: a stage whose acknowledge gate never resets leaves x behind."""
    text = (blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()
    bad = re.sub(r"(g5\s*\(.*?\.RN\()rst_b", r"\1tie_hi", text, count=1)
    assert bad != text
    (tmp_path / f"{NAME}.v").write_text(bad)
    masters = sorted({c for c, _ in blocks_config.instances(text)})
    iv = sim.run_iverilog(tmp_path, NAME, blocks_config.BLOCKS / NAME, tmp_path / f"{NAME}.v", masters)
    assert not iv["pass"]


def test_spice_handshake_and_cycle(routed):
    sp = routed["spice"]
    assert sp["pass"], sp["why"]
    assert 0.5 < sp["cycle_ns"] < 10
    assert all(abs(p - sp["cycle_ns"]) <= muller8_bench.STEADY * sp["cycle_ns"] for p in sp["periods_ns"])


def test_sta_reports_handshake_cycles(routed):
    """OpenSTA ran at tt and ss with no warning at all: the request path and every handshake loop timed."""
    pairs = blocks_sta.handshake_pairs(blocks_sta.stages((blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()))
    assert len(pairs) == 11
    assert set(routed["sta"]) == set(blocks_config.STA_CORNERS) == {"tt", "ss"}, routed["sta_note"]
    for corner, d in routed["sta"].items():
        assert not d["warnings"], d["warnings"]
        assert set(d["loops"]) == {f"{a}-{b}" for a, b in pairs}
        assert all(v["cycle"] > 0 for v in d["loops"].values())
        path = d["paths"]["req_in->req_out"]
        assert path["endpoint"] == "req_out" and path["arrival"] > 0, path["report"]
    tt, ss = routed["sta"]["tt"], routed["sta"]["ss"]
    assert ss["cycle_ns"] > tt["cycle_ns"]
    assert ss["paths"]["req_in->req_out"]["arrival"] > tt["paths"]["req_in->req_out"]["arrival"]
    # the estimate and the transistor-level measurement describe the same circuit (within a factor 2)
    assert 0.5 < tt["cycle_ns"] / routed["spice"]["cycle_ns"] < 2


def test_sdc_cut_checked_by_sta(routed, tmp_path):
    """An SDC that leaves one handshake loop to OpenSTA's own choice is reported."""
    run = Path(routed["run"])
    sdc = (blocks_config.BLOCKS / NAME / f"{NAME}.sdc").read_text()
    bad = sdc.replace("s1 s2a s3a", "s1 s3a")
    assert bad != sdc
    (tmp_path / "bad.sdc").write_text(bad)
    pairs = blocks_sta.handshake_pairs(blocks_sta.stages((blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text()))
    conn = blocks_sta.connectivity((blocks_config.BLOCKS / NAME / f"{NAME}.v").read_text())
    tmp_run = tmp_path / "run"
    tmp_run.mkdir()
    for f in (f"{NAME}_routed.v", f"{NAME}.spef"):
        (tmp_run / f).symlink_to(run / f)
    res = blocks_sta.run_sta(tmp_run, NAME, tmp_path / "bad.sdc", pairs, "tt", conn)
    assert any("does not cut s2a/B" in w for w in res["warnings"]), res["warnings"]
