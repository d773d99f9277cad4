"""The fifo8 block: routed with OpenROAD, signed off with the kit's DRC and LVS and the pin
deck, the matched delay of every stage checked by OpenSTA (with the LATCH setup time by
ngspice) at tt / ss / ff, words in and out in order in iverilog (random words) and at
transistor level (ngspice, tt). One flow run per session; planted faults: two data bits
swapped in one stage (iverilog sees the words change), a stage whose request skips its
DLY2 (the matched-delay check names the stage), two latch inputs swapped in the schematic
(kit LVS names the nets)."""
import re
from pathlib import Path

import pytest

import background

from zicel.blocks import config as blocks_config
from zicel.blocks import sim
from zicel.blocks.benches import fifo8 as bench

from blockchecks import signed_off, swap_fails_lvs

NAME = "fifo8"
SRC = blocks_config.BLOCKS / NAME


@pytest.fixture(scope="module")
def routed(generated):
    return background.result("fifo8")


def test_routed_and_signed_off(routed):
    signed_off(routed)
    assert routed["cell_count"]["LATCH"] == 32 and routed["cell_count"]["DLY2"] == 9


def test_matched_delay_at_every_corner(routed):
    assert set(routed["sta"]) == {"tt", "ss", "ff"}, routed["sta_note"]
    for corner, d in routed["sta"].items():
        assert not d["warnings"] and not d["errors"], (corner, d["warnings"], d["errors"])
        assert 0 < d["setup"]["setup"] < 2, d["setup"]
        assert set(d["stages"]) == set(range(1, 9))
        for k, v in d["stages"].items():
            assert v["matched"] >= v["dq"] + d["setup"]["setup"], (corner, k, v)
    assert routed["sta"]["ss"]["setup"]["setup"] > routed["sta"]["tt"]["setup"]["setup"] > routed["sta"]["ff"]["setup"]["setup"]


def test_a_request_without_its_delay_fails_the_matched_check(routed):
    """The same routed delays with stage 5's DLY2 taken out of its request path (margin gone)."""
    tt = routed["sta"]["tt"]
    delays = {k: dict(v) for k, v in _delays(routed, "tt").items()}
    delays[("dly5", "A")][("^", "^")] = 0.0
    st = bench.matched(delays, tt["setup"]["setup"])
    assert st[5]["margin"] < 0 and all(v["margin"] > 0 for k, v in st.items() if k != 5), st


def _delays(routed, corner):
    from zicel.blocks.sta import opensta
    return opensta(Path(routed["run"]), NAME, SRC / f"{NAME}.sdc", corner, bench.arcs())["delays"]


def test_iverilog_random_words_in_order(routed):
    iv = routed["iverilog"]
    assert iv["pass"], iv["why"]
    assert "in order and equal" in iv["summary"] and "capacity=4" in iv["summary"]


def test_swapped_data_bits_fail_the_token_test(tmp_path):
    text = (SRC / f"{NAME}.v").read_text()
    bad = re.sub(r"(l3_0 \(\.D\()q2_0", r"\1q2_1", text)
    bad = re.sub(r"(l3_1 \(\.D\()q2_1", r"\1q2_0", bad)
    assert bad != text
    (tmp_path / f"{NAME}.v").write_text(bad)
    masters = sorted({c for c, _ in blocks_config.instances(text)})
    iv = sim.run_iverilog(tmp_path, NAME, SRC, tmp_path / f"{NAME}.v", masters)
    assert not iv["pass"] and re.search(r"FAIL word \d+: received", iv["why"]), iv["why"]


def test_words_in_order_at_transistor_level(routed):
    sp = routed["spice"]
    assert sp["pass"], sp["why"]
    assert [w["received"] for w in sp["words"]] == list(bench.WORDS)
    assert 1 < sp["latency_ns"] < 40


def test_planted_latch_swap_fails_kit_lvs(routed, tmp_path):
    swap_fails_lvs(routed, NAME, [(r"^(Xl4_0 )q3_0 ", r"\1q3_1 "), (r"^(Xl4_1 )q3_1 ", r"\1q3_0 ")],
                   {"Q3_0", "Q3_1"}, r"L\d_[01]", tmp_path)    # the latches of bit lanes 0 and 1
