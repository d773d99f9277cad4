"""A generated block of a user's scale (issue 18): hs1k, about 1,200 instances from
blocks/hs1k/block.yaml (zicel.blocks.generate), routed at >= 85 % utilisation with the taps,
signed off with the kit's DRC, the kit's LVS kept hierarchical, netgen, the pin deck, OpenSTA,
iverilog and a transistor-level run of one ring. One flow run per session."""
import re
from pathlib import Path

import pytest

import background

from zicel import cells
from zicel.blocks import config as blocks_config
from zicel.blocks import generate, sim
from zicel.blocks import signoff as blocks_signoff
from zicel.blocks.benches import generated as bench
from zicel.errors import ZicelError
from zicel.template import TEMPLATE

NAME = "hs1k"
SRC = blocks_config.BLOCKS / NAME
MIN_UTILISATION = 85.0      # issue 18: >= 85 % of the core with the taps


@pytest.fixture(scope="session")
def large(generated):
    return background.result(NAME)


def test_sources_are_the_generators(tmp_path):
    """The committed sources are what block.yaml gives, byte for byte (the generator is deterministic)."""
    b = generate.build(NAME, generate.load(NAME))
    from zicel.blocks.testbench import testbench
    made = {f"{NAME}.v": generate.verilog(b), f"{NAME}.sdc": generate.sdc(b), f"{NAME}_tb.v": testbench(b),
            "roles.yaml": generate.roles(b)}
    for f, text in made.items():
        assert (SRC / f).read_text() == text, f"blocks/{NAME}/{f} differs from `zicel generate {NAME}`"
    assert generate.verilog(generate.build(NAME, generate.load(NAME))) == made[f"{NAME}.v"]


def test_block_uses_every_cell_at_scale():
    insts = blocks_config.instances((SRC / f"{NAME}.v").read_text())
    assert len(insts) >= 1000
    logic = {c.name for c in cells.select("all") if c.kind not in ("tap", "fill")}
    assert {c for c, _ in insts} == logic


def test_bad_parameters_are_one_line_errors(tmp_path, monkeypatch):
    monkeypatch.setattr(generate, "BLOCKS", tmp_path)
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "block.yaml").write_text("generate: {pipelines: 2, lanes: 3}\n")
    with pytest.raises(ZicelError, match=r"block.yaml: unknown parameter\(s\) lanes"):
        generate.load("x")
    (tmp_path / "x" / "block.yaml").write_text("generate: {pipelines: 1, data_pipelines: 1, rings: 1}\n")
    with pytest.raises(ZicelError, match="the block leaves out C4_"):
        generate.build("x", generate.load("x"))
    (tmp_path / "x" / "block.yaml").write_text("generate: {ring: 3}\n")
    with pytest.raises(ZicelError, match="ring >= 4"):
        generate.load("x")


def test_bad_flow_settings_and_sweep_targets_are_one_line_errors(tmp_path, monkeypatch):
    from zicel.blocks import sweep
    monkeypatch.setattr(blocks_config, "BLOCKS", tmp_path)
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "block.yaml").write_text("flow: {utilisation: 0.9, density: 0.8}\n")
    with pytest.raises(ZicelError, match="want 0 < utilisation <= density <= 1"):
        blocks_config.settings("x")
    (tmp_path / "x" / "block.yaml").write_text("flow: {rows: 3}\n")
    with pytest.raises(ZicelError, match=r"unknown flow setting\(s\) rows"):
        blocks_config.settings("x")
    assert blocks_config.settings("muller8_absent") == {"utilisation": blocks_config.UTILISATION,
                                                       "density": blocks_config.DENSITY}
    with pytest.raises(ZicelError, match=r"want utilisations in \(0, 1\]"):
        sweep.sweep(NAME, [0.8, 1.2])


def test_pin_access_and_routing_clean(large):
    o = large["openroad"]
    assert not o["no_access"], f"DRT-0073/0074 in {large['run']}/openroad.log"
    assert o["std_cell_pin_no_ap"] and not any(o["std_cell_pin_no_ap"]), o["std_cell_pin_no_ap"]
    assert o["drt_violations"] == 0
    assert not (Path(large["run"]) / "drt.rpt").read_text().strip()


def test_utilisation_with_taps(large):
    assert large["openroad"]["utilisation"] >= MIN_UTILISATION
    assert max(large["tap_gaps"]) <= TEMPLATE.tap_pitch_max


def test_kit_drc_clean(large):
    d = large["drc"]
    assert d["problems"] == [], d["problems"]
    assert d["rules_ran"] >= d["rules_defined"] > 300
    assert d["violations"] == {} and d["exit"] == 0, d["lyrdb"]


def test_pin_deck_clean(large):
    assert large["pins"]["pass"], large["pins"]["errors"]
    insts = blocks_config.instances((SRC / f"{NAME}.v").read_text())
    pins = {c: len(cells.get(c).pins) for c in {c for c, _ in insts}}
    assert large["pins"]["count"] >= sum(pins[c] for c, _ in insts)


def test_kit_lvs_hierarchical_match(large):
    """The kit LVS matches with the cells kept as subcircuits: one per instance of the netlist."""
    lvs = large["lvs"]
    assert lvs["match"], lvs["why"]
    assert lvs["instances"] == len(blocks_config.instances((SRC / f"{NAME}.v").read_text()))
    assert lvs["devices"] > 10000


def test_netgen_match(large):
    ng = large["netgen"]
    assert ng["match"], ng["why"]
    assert ng["devices"][0] == ng["devices"][1] == large["lvs"]["devices"], (ng["devices"], large["lvs"]["devices"])


def swap_inputs(cdl: str, cell: str) -> tuple[str, set]:
    """CDL with the input nets of the first two CELL instances (of different inputs) swapped; the
    nets of the two (inputs and outputs)."""
    lines = cdl.splitlines()
    picked = [k for k, ln in enumerate(lines) if ln.startswith("X") and ln.split()[-1] == cell]
    a = picked[0]
    b = next(k for k in picked[1:] if lines[k].split()[1] != lines[a].split()[1])
    fa, fb = lines[a].split(), lines[b].split()
    nets = {fa[1], fb[1], fa[2], fb[2]}
    fa[1], fb[1] = fb[1], fa[1]
    lines[a], lines[b] = " ".join(fa), " ".join(fb)
    return "\n".join(lines) + "\n", nets


def test_planted_swap_fails_kit_lvs(large, tmp_path):
    """The hierarchical LVS is not vacuous: two inverters with swapped inputs in the schematic fail, and
    the mismatch names the nets."""
    bad, nets = swap_inputs(Path(large["lvs"]["schematic"]).read_text(), "INV_1")
    (tmp_path / "bad.cdl").write_text(bad)
    res = blocks_signoff.kit_lvs(Path(large["run"]) / f"{NAME}.gds", tmp_path / "bad.cdl", NAME, tmp_path / "lvs")
    assert not res["match"]
    assert res["extracted"] == large["lvs"]["extracted"]
    assert {n.upper() for n in nets} & set(res["mismatch"]["nets"]), res["mismatch"]


def test_untapped_wells_fail_kit_lvs(large, tmp_path):
    """The bulk pins are checked, not assumed: with every TAP taken out of the layout the cells' wells
    reach no supply and the LVS fails."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(Path(large["run"]) / f"{NAME}.gds"))
    top, tap = ly.cell(NAME), ly.cell("TAP")
    gone = [i for i in top.each_inst() if i.cell_index == tap.cell_index()]
    assert len(gone) == large["cell_count"]["TAP"]
    for i in gone:
        i.delete()
    ly.write(str(tmp_path / f"{NAME}.gds"))
    res = blocks_signoff.kit_lvs(tmp_path / f"{NAME}.gds", Path(large["lvs"]["schematic"]), NAME, tmp_path / "lvs")
    assert not res["match"]
    assert res["extracted"] == large["lvs"]["extracted"]


def test_sta_at_tt_and_ss(large):
    """OpenSTA ran at tt and ss with a Liberty holding every cell of the block, without a warning, every
    cut of the SDC in effect; ss is slower than tt."""
    assert set(large["sta"]) == set(blocks_config.STA_CORNERS) == {"tt", "ss"}, large["sta_note"]
    b = generate.build(NAME, generate.load(NAME))
    for corner, d in large["sta"].items():
        assert not d["warnings"] and not d["errors"], d["warnings"] + d["errors"]
        assert d["sdc_cuts"] == len(b.cuts)
        assert d["worst"]["arrival"] > 0 and any(v for v in d["paths"].values())
    tt, ss = large["sta"]["tt"], large["sta"]["ss"]
    assert ss["worst"]["arrival"] > tt["worst"]["arrival"]


def test_sdc_cuts_every_loop():
    """The generated SDC leaves no loop of the timing graph whole; without one acknowledge cut, the
    check names the loop through that stage."""
    text, sdc = (SRC / f"{NAME}.v").read_text(), (SRC / f"{NAME}.sdc").read_text()
    assert bench.uncut_loop(text, sdc) == []
    bad = re.sub(r"^set_disable_timing -from B -to Q \[get_cells p0_h1\]\n", "", sdc, flags=re.M)
    assert bad != sdc
    assert "p0_h1" in bench.uncut_loop(text, bad)
    ring = re.sub(r"^set_disable_timing -from A -to Q \[get_cells r2_s0\]\n", "", sdc, flags=re.M)
    assert {"r2_s0", "r2_s5"} <= set(bench.uncut_loop(text, ring))


def test_iverilog_liveness(large):
    iv = large["iverilog"]
    assert iv["pass"], iv["why"]
    assert "every one of" in iv["summary"] and "idle at end" in iv["summary"]


@pytest.mark.parametrize("fault, repl, why", [
    (r"(r1_gh \(\.A\(\w+\), \.B\()\w+", r"\1tie_hi", "ring stage"),       # hold gate of ring 1 tied high: stuck
    (r"OR2(\s+d1_s5_l1 )", r"AND2\1", "FAIL d1 token"),                   # one XOR's OR2 made an AND2: wrong data
    (r"MUTEX\s+m0 \(\.R1\((\w+)\), \.R2\((\w+)\), \.G1\((\w+)\), \.G2\((\w+)\)\);",  # no arbitration
     r"BUF_2 m0a (.A(\1), .X(\3)); BUF_2 m0b (.A(\2), .X(\4));", "FAIL MUTEX 0: both grants high"),
    (r"(MUTEX\s+m1 \(\.R1\(\w+\), \.R2\()\w+", r"\1tie_lo", "FAIL MUTEX 1 granted"),  # client 2 never asks
])
def test_testbench_catches_a_fault(large, tmp_path, fault, repl, why):
    """The testbench is not vacuous: a stalled ring, a wrong data gate, a MUTEX that grants both
    clients at once and one that never grants a client are reported."""
    text = (SRC / f"{NAME}.v").read_text()
    bad = re.sub(fault, repl, text, count=1)
    assert bad != text
    (tmp_path / f"{NAME}.v").write_text(bad)
    masters = sorted({c for c, _ in blocks_config.instances(text)})
    iv = sim.run_iverilog(tmp_path, NAME, SRC, tmp_path / f"{NAME}.v", masters)
    assert not iv["pass"] and why in iv["why"], iv["why"]


def test_ring_at_transistor_level(large):
    s = large["spice"]
    assert s["pass"], s["why"]
    assert s["ran"] and s["cells"] >= 2 * generate.load(NAME)["ring"]
    assert 1 < s["period_ns"] < 50
