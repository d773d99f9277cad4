"""Template deck (decks/template.drc, zicel tdeck).

Every generated cell passes; for every rule a damaged copy of a generated cell
(made here with klayout.db, never committed) fails with exactly the rules
listed. The cells are generated into a temporary build folder, so the tests
work on a clean clone and do not race with other builds in build/.
"""
from __future__ import annotations

import json
import re

import klayout.db as db
import pytest

from zicel import cells, tools
from zicel.layout import draw
from zicel.verify import tdeck
from zicel.template import TEMPLATE as T
from zicel.template import template_json

CORE, TAP = "INV_1", "TAP"
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal1.text": (8, 25), "pSD": (14, 0),
     "DigiBnd": (16, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "prBoundary": (189, 4)}
D = 0.005   # one grid step: every "shifted edge" case moves an edge by this much
HW = T.rail_width / 2
OV = T.side_overhang
H = T.height


@pytest.fixture(scope="module")
def build(generated):
    """The session's build of every cell (tests/conftest.py); yield (folder, template.json)."""
    return tools.BUILD, template_json()


# --- damage: each takes (layout, top cell, cell width um) and edits it in place --------------------

def um(v):
    return int(round(v / 0.001))


def box(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


def edit(layer, add=None, sub=None, replace=None):
    def fn(ly, top, w):
        li = ly.layer(*L[layer])
        r = db.Region(top.shapes(li))
        if replace is not None:
            r = replace(w)
        if add is not None:
            r = r + add(w)
        if sub is not None:
            r = r - sub(w)
        top.shapes(li).clear()
        top.shapes(li).insert(r)
    return fn


def insert(layer, coords):
    """Add one more (unmerged) rectangle to LAYER."""
    def fn(ly, top, w):
        top.shapes(ly.layer(*L[layer])).insert(db.Box(*(um(v) for v in coords(w))))
    return fn


def many(*fns):
    def fn(ly, top, w):
        for f in fns:
            f(ly, top, w)
    return fn


def label(text, x, y):
    def fn(ly, top, w):
        top.shapes(ly.layer(*L["Metal1.text"])).insert(db.Text(text, db.Trans(um(x), um(y))))
    return fn


# an off-site width drawn consistently: every layer reaching the right edge runs D further
off_site = many(
    edit("prBoundary", replace=lambda w: box(0, 0, w + D, H)),
    edit("Metal1", add=lambda w: box(w, -HW, w + D, HW) + box(w, H - HW, w + D, H + HW)),
    edit("NWell", add=lambda w: box(w + OV, T.nwell_y, w + OV + D, H)),
    edit("pSD", add=lambda w: box(w + OV, T.psd_y, w + OV + D, H)),
    edit("ThickGateOx", add=lambda w: box(w + OV, 0, w + OV + D, H)),
    edit("DigiBnd", add=lambda w: box(w + OV, 0, w + OV + D, H)),
)

CASES = {
    # name: (cell, damage, rules that must be reported - and no others)
    "boundary_two_shapes": (CORE, insert("prBoundary", lambda w: (0, 0, T.site_width, H)), {"TPL.a"}),
    "boundary_not_rectangle": (CORE, edit("prBoundary", sub=lambda w: box(0, H - 0.1, 0.1, H)), {"TPL.a"}),
    "boundary_off_origin": (CORE, edit("prBoundary", replace=lambda w: box(D, 0, w + D, H)), {"TPL.b"}),
    "boundary_height": (CORE, edit("prBoundary", replace=lambda w: box(0, 0, w, H + D)), {"TPL.c"}),
    "boundary_width_off_site": (CORE, off_site, {"TPL.d"}),
    "vss_rail_narrowed": (CORE, edit("Metal1", sub=lambda w: box(0, -HW, w, -HW + D)), {"TPL.e"}),
    "vss_rail_short": (TAP, edit("Metal1", sub=lambda w: box(w - D, -HW, w, HW)), {"TPL.e"}),
    "vdd_rail_narrowed": (CORE, edit("Metal1", sub=lambda w: box(0, H + HW - D, w, H + HW)), {"TPL.f"}),
    "vss_rail_stub": (CORE, edit("Metal1", add=lambda w: box(0.6, HW, 0.8, HW + 0.08)), {"TPL.g"}),
    "vss_rail_edge_up_partly": (CORE, edit("Metal1", add=lambda w: box(0.2, HW, 1.0, HW + D)), {"TPL.g"}),
    "vdd_rail_edge_down": (TAP, edit("Metal1", add=lambda w: box(0, H - HW - D, w, H - HW)), {"TPL.g"}),
    "vss_rail_shifted_up": (CORE, edit("Metal1", sub=lambda w: box(0, -HW, w, -HW + D),
                                       add=lambda w: box(0, HW, w, HW + D)), {"TPL.e", "TPL.g"}),
    "vss_keepout_metal": (CORE, edit("Metal1", add=lambda w: box(0.6, HW + 0.03, 0.8, HW + 0.13)), {"TPL.h"}),
    "vdd_keepout_metal": (CORE, edit("Metal1", add=lambda w: box(0.6, H - HW - 0.17, 0.8, H - HW - 0.01)), {"TPL.h"}),
    "vdd_keepout_metal_tap": (TAP, edit("Metal1", add=lambda w: box(1.2, H - HW - 0.17, 1.4, H - HW - 0.01)), {"TPL.h"}),
    "nwell_edge_up": (CORE, edit("NWell", replace=lambda w: box(-OV, T.nwell_y + D, w + OV, H)), {"TPL.i"}),
    "nwell_edge_up_tap": (TAP, edit("NWell", replace=lambda w: box(-OV, T.nwell_y + D, w + OV, H)), {"TPL.i"}),
    "nwell_right_edge_in": (CORE, edit("NWell", replace=lambda w: box(-OV, T.nwell_y, w + OV - D, H)), {"TPL.i"}),
    "nwell_top_over": (CORE, edit("NWell", add=lambda w: box(-OV, H, w + OV, H + D)), {"TPL.i"}),
    "psd_edge_down": (CORE, edit("pSD", replace=lambda w: box(-OV, T.psd_y - D, w + OV, H)), {"TPL.j"}),
    "psd_missing": (CORE, edit("pSD", replace=lambda w: db.Region()), {"TPL.j"}),
    "tap_psd_over_ntie": (TAP, edit("pSD", add=lambda w: box(0.27, 2.97, 1.17, 3.43)), {"TPL.k"}),
    "tap_psd_hole_at_top": (TAP, edit("pSD", sub=lambda w: box(0.27, H - 0.2, 1.17, H)), {"TPL.k"}),
    "tap_psd_core_style": (TAP, edit("pSD", add=lambda w: box(-OV, T.psd_y, w + OV, H)), {"TPL.k"}),
    "tgo_shrunk": (CORE, edit("ThickGateOx", replace=lambda w: box(-OV, 0, w + OV - D, H)), {"TPL.l"}),
    "tgo_bottom_up": (TAP, edit("ThickGateOx", replace=lambda w: box(-OV, D, w + OV, H)), {"TPL.l"}),
    "digibnd_left_in": (CORE, edit("DigiBnd", replace=lambda w: box(-OV + D, 0, w + OV, H)), {"TPL.m"}),
    "activ_outside": (CORE, edit("Activ", add=lambda w: box(-0.1, 0.5, 0.1, 0.9)), {"TPL.n"}),
    "poly_outside": (CORE, edit("GatPoly", add=lambda w: box(0.49, H - 0.3, 0.94, H + D)), {"TPL.o"}),
    "vss_rail_wider_outward": (CORE, edit("Metal1", add=lambda w: box(0, -HW - D, w, -HW)), {"TPL.o"}),
    "vdd_rail_past_right_edge": (TAP, edit("Metal1", add=lambda w: box(w, H - HW, w + D, H + HW)), {"TPL.o"}),
    "label_outside": (CORE, label("X", 0.5, -HW - 0.1), {"TPL.o"}),
}


def damage(src, dst, cell, fn):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    w = ly.dbu * db.Region(top.shapes(ly.layer(*L["prBoundary"]))).bbox().width()
    fn(ly, top, w)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(dst), opt)


@pytest.fixture(scope="module")
def damaged(build, tmp_path_factory):
    """Run the deck on every damaged copy (a few KLayout processes for all of them, as
    `zicel tdeck` runs the cells); {case: reported rules, or why the deck did not run}."""
    folder, template = build
    tmp = tmp_path_factory.mktemp("damaged")
    names = list(CASES)
    items = []
    for name in names:
        cell, fn, _ = CASES[name]
        gds = tmp / f"{name}.gds"
        damage(folder / "gds" / f"{cell}.gds", gds, cell, fn)
        items.append((gds, cell, cells.get(cell).kind, tmp / f"{name}.lyrdb"))
    got = tdeck.run_many(items, template, label="tdeck damaged", say=lambda *_: None)
    return {n: (g if isinstance(g, str) else {r: k for r, k in g[0].items() if k}) for n, g in zip(names, got)}


def test_all_cells_pass(build):
    folder, _ = build
    all_cells = cells.select("all")
    lines = []
    errors = tdeck.tdeck(all_cells, say=lines.append)
    assert errors == [], "\n".join(lines + errors)
    assert lines[-1].startswith(f"tdeck: {len(all_cells)}/{len(all_cells)} cells pass")
    for c in all_cells:
        res = json.loads((folder / "signoff" / "tdeck" / f"{c.name}.json").read_text())
        assert res["cell"] == c.name
        assert res["violations"] and not any(res["violations"].values()), res
        expected = "TPL.k" if c.kind == "tap" else "TPL.j"
        assert expected in res["violations"]


@pytest.mark.parametrize("name", list(CASES))
def test_damaged_cell_fails(damaged, name):
    res = damaged[name]
    assert not isinstance(res, str), res
    assert set(res) == CASES[name][2], f"{name}: reported {res}, expected exactly {sorted(CASES[name][2])}"


def test_every_rule_has_a_failing_case():
    """Every rule the deck writes (its output calls) has a damaged case, and no case names another."""
    deck_rules = set(re.findall(r"""output\(\s*['"](TPL\.\w+)['"]""", tdeck.DECK.read_text()))
    assert len(deck_rules) >= 15
    assert set().union(*(r for _, _, r in CASES.values())) == deck_rules


def test_error_lines_name_cell_rule_and_report(build, tmp_path):
    """A failing cell gives error lines with the cell, the rule and the lyrdb to open."""
    cell = cells.get(CORE)
    src = draw.gds_path(CORE)
    with pytest.MonkeyPatch.context() as mp:   # a build of its own: the shared build stays intact
        folder = tmp_path / "build"
        mp.setattr(tools, "BUILD", folder)
        damage(src, draw.gds_path(CORE), CORE, CASES["nwell_edge_up"][1])
        errors = tdeck.tdeck([cell], say=lambda s: None)
    assert len(errors) == 1
    assert errors[0].startswith(f"{CORE}: TPL.i")
    assert str(folder / "signoff" / "tdeck" / f"{CORE}.lyrdb") in errors[0]
    res = json.loads((folder / "signoff" / "tdeck" / f"{CORE}.json").read_text())
    assert res["violations"]["TPL.i"] > 0
