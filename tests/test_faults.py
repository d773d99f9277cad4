"""The fault sweep (zicel.verify.faults, `zicel faults all`, reports/faults.md): every
drawn internal net of every C-element cut, every signal pin shifted; each
fault caught by a check that names its cause, or shown to change nothing."""
import json
from pathlib import Path

import pytest

import faults as own
from zicel import cells, logic, tools
from zicel.verify import faults


@pytest.fixture(scope="session")
def sweep(extracted):
    errors = faults.faults(cells.select("all"), say=lambda *_: None)
    cuts = json.loads((tools.BUILD / "faults" / "cuts.json").read_text())
    shifts = json.loads((tools.BUILD / "faults" / "pins.json").read_text())
    return errors, cuts, shifts


def test_sweep_covers_every_drawn_internal_net(sweep):
    _, cuts, _ = sweep
    want = {(c.name, n) for c in cells.select("all") if logic.is_state_holding(c)
            for n in faults.cut_nets(c)}
    assert {(r["cell"], r["net"]) for r in cuts} == want
    assert len(want) >= 40


def test_every_cut_caught_for_its_reason_or_unchanged(sweep):
    errors, cuts, _ = sweep
    assert not [e for e in errors if " cut " in e], errors
    for r in cuts:
        for k in ("lvs", "netgen", "proof"):       # every check ran on every cut
            assert r[k]["state"] != "broken", (r["cell"], r["net"], k, r[k])
        if r["verdict"] == "no change":              # shown so: both extractions still match the table
            assert r["lvs"]["state"] == r["netgen"]["state"] == "match", r
            continue
        assert r["verdict"] == "caught" and r["caught_by"], r
        for k in r["caught_by"]:
            why = r[k]["why"]
            assert (r["net"].upper() in why.upper()) or k == "proof", r   # LVS / netgen name the net or its devices
            if k == "proof":
                assert "SPICE settled" in why or "SPICE end" in why, r


def test_report_lists_every_cut_and_shift(sweep):
    _, cuts, shifts = sweep
    text = faults.REPORT.read_text()
    for r in cuts:
        assert f"| {r['cell']} | {r['net']} |" in text
    assert f"{len(cuts)} cuts" in text and len({(r['cell'], r['pin']) for r in shifts}) >= 50


def test_half_track_y_shift_of_every_pin_caught(sweep):
    _, _, shifts = sweep
    ys = [r for r in shifts if r["shift"].startswith("y")]
    assert len(ys) == 2 * sum(len(c.pins) for c in cells.select("all"))
    for r in ys:
        assert "PIN.a" in r["rules"], r


def test_x_shift_caught_exactly_when_fewer_than_two_sites(sweep):
    """The deck's verdict on every x-shifted pin, against the sites counted here."""
    _, _, shifts = sweep
    xs = [r for r in shifts if r["shift"].startswith("x")]
    assert xs
    caught = 0
    for r in xs:
        n = own.via1_sites(Path(r["gds"]), r["top"], r["pin"])
        assert n == r["sites"], r
        assert ("PIN.a" in r["rules"]) == (n < 2), (r, n)
        caught += n < 2
    assert 0 < caught < len(xs)      # both outcomes occur: the sweep is not one-sided


def test_intact_cells_take_the_signoffs_kit_lvs(sweep):
    """The sweep's intact-cell device counts come from the sign-off's kit LVS results (stored
    with their keys in build/signoff/lvs): no intact cell is run again in the sweep's folders."""
    from zicel.verify import lvs
    for c in cells.select("all"):
        if logic.is_state_holding(c):
            r = lvs.result(c)
            assert r and r["match"] and r["key"] == lvs.key(c), c.name
            assert Path(r["log"]).parent == tools.BUILD / "lvs" / c.name, r["log"]
    assert not list((tools.BUILD / "faults" / "cuts").glob("*__intact"))
