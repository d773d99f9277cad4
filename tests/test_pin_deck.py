"""The pin deck (decks/pins.rb via zicel.verify.pins): generated cells pass, damaged
copies fail the rule they break and only that rule.

Cells come from the session's build (tests/conftest.py); damaged copies are
made in tmp folders.
"""
from __future__ import annotations

import json

import klayout.db as kdb
import pytest

import faults as own
from zicel import cells, tools
from zicel.layout import draw
from zicel.verify import pins
from zicel.template import TEMPLATE as T

ALL = cells.names()


@pytest.fixture(scope="module")
def build(generated):
    """The session's build of every cell (tests/conftest.py)."""
    return tools.BUILD


def damaged(src, dst, cell, pin, dx=0.0, dy=0.0, label_dx=None, label_dy=None):
    """Copy SRC to DST moving PIN's Metal1 (8/0), Metal1.pin (8/2) and label (8/25)."""
    ly, top = own.read(src, cell)
    d = kdb.Trans(own.um(dx), own.um(dy))
    ld = kdb.Trans(own.um(dx if label_dx is None else label_dx), own.um(dy if label_dy is None else label_dy))
    at = own.label_point(ly, top, pin)
    probe = kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    moved = 0
    for layer in (own.PIN, own.PIN_SHAPE):
        shapes = top.shapes(ly.layer(*layer))
        hit = [s for s in shapes.each() if not s.is_text() and
               not kdb.Region(s.polygon).interacting(probe).is_empty()]
        assert hit, f"no {layer} under label {pin}"
        for s in hit:
            s.transform(d)
            moved += 1
    for s in top.shapes(ly.layer(*own.LABEL)).each():
        if s.is_text() and s.text.string == pin:
            s.transform(ld)
    assert moved >= 2
    return own.write(ly, dst)


def deck(build, gds, cell, tag):
    return pins.check_gds(gds, cell, out=build / "test" / f"{tag}.json")


def by_pin(res):
    return {p["pin"]: p for p in res["pins"]}


def rules(res, pin=None):
    return sorted({e["rule"] for e in res["errors"] if pin is None or e["pin"] == pin})


# --- generated cells ----------------------------------------------------------------

@pytest.fixture(scope="module")
def all_pins(build):
    """`zicel pins all` once (parallel runs of the deck): error lines and printed lines."""
    lines = []
    errors = pins.pins([cells.get(n) for n in ALL], say=lines.append)
    return errors, lines


@pytest.mark.parametrize("name", ALL)
def test_generated_cell_passes(build, all_pins, name):
    root = build
    cell = cells.get(name)
    errors, lines = all_pins
    res = json.loads((root / "signoff" / "pins" / f"{name}.json").read_text())
    assert [e for e in errors if e.startswith(f"{name}:")] == []
    assert res["pass"]
    assert {p["pin"] for p in res["pins"]} == set(cell.pins)
    for p in res["pins"]:
        assert p["count"] >= 2
        for s in p["sites"]:   # every site really is on both grids
            kx = (s["x"] - T.m2_offset) / T.m2_pitch
            ky = (s["y"] - T.m1_offset) / T.m1_pitch
            assert abs(kx - round(kx)) < 1e-6 and abs(ky - round(ky)) < 1e-6
    line = next(ln for ln in lines if ln.split()[0] == name)
    assert ("no signal pins" in line) == (not cell.pins), line


def test_all_cells_summary(all_pins):
    errors, lines = all_pins
    assert errors == [] and lines[-1].startswith(f"pins: {len(ALL)}/{len(ALL)} cells pass")


# --- damaged INV_1 ------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv(build, all_pins):
    errors, _ = all_pins
    assert not [e for e in errors if e.startswith("INV_1:")], errors
    return build / "gds" / "INV_1.gds"


def test_inv_baseline(build, inv):
    res = deck(build, inv, "INV_1", "inv_ok")
    assert res["pass"], res["errors"]
    a = by_pin(res)["A"]
    assert a["count"] == 2
    assert sorted((s["x"], s["y"]) for s in a["sites"]) == [(0.24, 1.68), (0.72, 1.68)]


def test_half_pitch_shift_fails_pin_a(build, inv, tmp_path):
    half = T.m2_pitch / 2   # 0.24
    g = damaged(inv, tmp_path / "half.gds", "INV_1", "A", dx=half)
    res = deck(build, g, "INV_1", "inv_half")
    assert not res["pass"]
    assert rules(res) == ["PIN.a"]            # nothing else is broken
    assert rules(res, "Y") == []             # Y is untouched and still passes
    a = by_pin(res)["A"]
    # the wire now spans x 0.335 .. 1.105: only the crossing at 0.72 keeps its
    # 0.05 end enclosure (0.24 and 1.20 are 0.095 / 0.095 short at the ends)
    assert a["count"] == 1
    assert [(s["x"], s["y"]) for s in a["sites"]] == [(0.72, 1.68)]
    err = [e for e in res["errors"] if e["rule"] == "PIN.a"]
    assert err and err[0]["pin"] == "A"


def test_whole_pitch_shift_passes(build, inv, tmp_path):
    # +0.48 keeps the wire (0.575 .. 1.345) inside the 1.44 cell: still two sites.
    # (It now overlaps Y's drain strip: a short the pin deck does not look for;
    # LVS does.)
    g = damaged(inv, tmp_path / "whole.gds", "INV_1", "A", dx=T.m2_pitch)
    res = deck(build, g, "INV_1", "inv_whole")
    assert res["pass"], res["errors"]
    assert sorted((s["x"], s["y"]) for s in by_pin(res)["A"]["sites"]) == [(0.72, 1.68), (1.2, 1.68)]


def test_whole_pitch_shift_out_of_cell_fails(build, inv, tmp_path):
    # -0.48 pushes the left site to x = -0.24, outside the cell: one site left.
    g = damaged(inv, tmp_path / "left.gds", "INV_1", "A", dx=-T.m2_pitch)
    res = deck(build, g, "INV_1", "inv_left")
    assert rules(res) == ["PIN.a"]
    assert [(s["x"], s["y"]) for s in by_pin(res)["A"]["sites"]] == [(0.24, 1.68)]


def test_half_track_shift_in_y_fails(build, inv, tmp_path):
    g = damaged(inv, tmp_path / "y.gds", "INV_1", "A", dy=T.m1_pitch / 2)
    res = deck(build, g, "INV_1", "inv_y")
    assert rules(res) == ["PIN.a"]
    assert by_pin(res)["A"]["count"] == 0


def stretched(src, dst, cell, pin, box):
    """Copy SRC to DST adding BOX (um) to PIN's Metal1 (8/0) and Metal1.pin (8/2)."""
    ly, top = own.read(src, cell)
    b = kdb.DBox(*box).to_itype(ly.dbu)
    for layer in (own.PIN, own.PIN_SHAPE):
        top.shapes(ly.layer(*layer)).insert(b)
    return own.write(ly, dst)


def test_pin_in_rail_keepout_fails_pin_b(build, inv, tmp_path):
    # Y's drain strip ends at y 0.40, exactly on the VSS keep-out edge
    # (rail edge 0.22 + 0.18): the baseline passes. Stretched 0.05 down it
    # enters the band (still 0.13 from the rail: no short, sites unchanged).
    y_low = T.rail_width / 2 + T.rail_keepout - 0.05
    g = stretched(inv, tmp_path / "rail.gds", "INV_1", "Y", (1.05, y_low, 1.21, 0.40))
    res = deck(build, g, "INV_1", "inv_rail")
    assert rules(res) == ["PIN.b"] and rules(res, "Y") == ["PIN.b"]
    assert by_pin(res)["Y"]["count"] == 2
    # A moved down whole Metal1 pitches to track 1 (wire y 0.315 .. 0.525):
    # in the band with both Via1 sites intact -> PIN.b, not PIN.a (it also
    # lands on MN's VSS source strip: a short the pin deck leaves to LVS)
    g2 = damaged(inv, tmp_path / "rail2.gds", "INV_1", "A", dy=T.m1_track_y(1) - T.m1_track_y(4))
    res2 = deck(build, g2, "INV_1", "inv_rail2")
    assert rules(res2) == ["PIN.b"] and by_pin(res2)["A"]["count"] == 2


def test_label_off_pin_fails_pin_c(build, inv, tmp_path):
    g = damaged(inv, tmp_path / "label.gds", "INV_1", "A", dx=0, dy=0, label_dx=0, label_dy=0.84)
    res = deck(build, g, "INV_1", "inv_label")
    assert rules(res) == ["PIN.c"]


def test_pin_not_on_metal_fails_pin_d(build, inv, tmp_path):
    """Metal1 drawing cut away under the right end of A's pin shape: PIN.d (and the
    sites there lost: A keeps one)."""
    ly, top = own.read(inv, "INV_1")
    at = own.label_point(ly, top, "A")
    pin = kdb.Region(top.shapes(ly.layer(*own.PIN_SHAPE))).interacting(
        kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).bbox()
    m1 = ly.layer(*own.PIN)
    cut = kdb.Region(kdb.Box(pin.right - own.um(0.3), pin.bottom, pin.right, pin.top))
    kept = kdb.Region(top.shapes(m1)) - cut
    top.shapes(m1).clear()
    top.shapes(m1).insert(kept)
    res = deck(build, own.write(ly, tmp_path / "d.gds"), "INV_1", "inv_d")
    assert "PIN.d" in rules(res, "A") and rules(res, "Y") == [], res["errors"]


def test_label_not_in_table_fails_pin_e(build, inv, tmp_path):
    """Label A renamed Z: the table's A has no label, Z is no pin of the table (PIN.e twice)."""
    ly, top = own.read(inv, "INV_1")
    for s in top.shapes(ly.layer(*own.LABEL)).each():
        if s.is_text() and s.text.string == "A":
            s.text = kdb.Text("Z", s.text.trans)
    res = pins.check_cell(cells.get("INV_1"), gds=own.write(ly, tmp_path / "INV_1.gds"),
                          out=tmp_path / "INV_1.json")
    e = sorted((x["rule"], x["pin"]) for x in res["errors"])
    assert e == [("PIN.e", "A"), ("PIN.e", "Z")], res["errors"]
    assert not res["pass"]


def test_error_lines_name_cell_pin_rule_file(build, inv, tmp_path):
    bad = damaged(inv, tmp_path / "bad.gds", "INV_1", "A", dx=T.m2_pitch / 2)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(tools, "BUILD", tmp_path / "build")
        gds = draw.gds_path("INV_1")
        gds.write_bytes(bad.read_bytes())
        lines = []
        errors = pins.pins([cells.get("INV_1")], say=lines.append)
    assert len(errors) == 1
    e = errors[0]
    assert e.startswith("INV_1: pin A PIN.a:") and "INV_1.json" in e
    assert "FAIL PIN.a" in lines[0] and lines[-1].startswith("pins: 0/1")
