"""Datasheets (docs/cells): every figure on a page is the one its source holds -- read back
from the page and compared, number by number, with the committed Liberty files (read
here on their own, not through the page's code path) and the tau results; a cell a
Liberty lacks is reported as not characterised there, never filled in."""
import json
import re

import pytest

from zicel import cells, corners
from zicel.characterise.config import LIB_DIR, LIBRARY
from zicel.template import TEMPLATE
from zicel.docs import datasheet as ds

LIBS = sorted(LIB_DIR.glob(f"{LIBRARY}_*.lib"))
CORNER_OF = {f"{LIBRARY}_{c.lib_name}": n for n, c in corners.CORNERS.items()}


def raw_cell(lib_text: str, name: str) -> str | None:
    m = re.search(rf"^  cell \({name}\) \{{\n(.*?)^  \}}\n", lib_text, re.S | re.M)
    return m.group(1) if m else None


def grid_value(lib_text: str, body: str, related: str, out: str, kind: str) -> float:
    """The table entry at (TYP_SLEW, TYP_LOAD), located by its index values in the template."""
    pin = re.search(rf"^    pin \({out}\) \{{\n(.*?)^    \}}\n", body, re.S | re.M).group(1)
    for grp in re.findall(r"^      (?:timing|internal_power) \(\) \{\n(.*?)^      \}\n", pin, re.S | re.M):
        if f'related_pin : "{related}"' not in grp:
            continue
        m = re.search(rf"{kind} \((\w+)\) \{{\s*values \( \\\n(.*?)\);", grp, re.S)
        if not m:
            continue
        t = re.search(rf"(?:lu_table_template|power_lut_template) \({m.group(1)}\) \{{[^}}]*?index_1 \(\"([^\"]*)\"\);"
                      rf"\s*index_2 \(\"([^\"]*)\"\);", lib_text)
        i1 = [float(x) for x in t.group(1).split(",")]
        i2 = [float(x) for x in t.group(2).split(",")]
        assert ds.TYP_SLEW in i1 and ds.TYP_LOAD in i2, "the typical point must be a grid point"
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(2))]
        return rows[i1.index(ds.TYP_SLEW)][i2.index(ds.TYP_LOAD)]
    raise AssertionError(f"{related}->{out} {kind} not in the Liberty")


def timed_arcs(body: str) -> list[tuple[str, str, str]]:
    """(related, out, rise | fall) of every cell_rise / cell_fall table in the cell."""
    out = []
    for pin, pb in re.findall(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", body, re.S | re.M):
        for grp in re.findall(r"^      timing \(\) \{\n(.*?)^      \}\n", pb, re.S | re.M):
            rel = re.search(r'related_pin : "(\w+)"', grp).group(1)
            out += [(rel, pin, e) for e in ("rise", "fall") if f"cell_{e} (" in grp]
    return out


def md_table(md: str, heading: str) -> tuple[list[str], list[list[str]]]:
    """(header, rows) of the first table after HEADING."""
    lines = md[md.index(heading):].splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.startswith("|"))
    tab = []
    for ln in lines[start:]:
        if not ln.startswith("|"):
            break
        tab.append([c.strip() for c in ln.strip().strip("|").split("|")])
    return tab[0], tab[2:]


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    out = tmp_path_factory.mktemp("docs")
    names = cells.names()
    ds.write([cells.get(n) for n in names], out_dir=out, say=lambda *_: None)
    return {n: (out / f"{n}.md").read_text() for n in names}


def characterised():
    """(corner, lib text, cell) for every cell every committed Liberty holds."""
    out = []
    for p in LIBS:
        text = p.read_text()
        for name in cells.names():
            if raw_cell(text, name) is not None:
                out.append((CORNER_OF[p.stem], text, name))
    return out


def test_there_is_something_to_compare():
    assert LIBS, "no lib/zicel_hv_*.lib"
    assert len(characterised()) >= 3 * 20


def test_pages_carry_the_liberty_figures(pages):
    checked = 0
    for corner, text, name in characterised():
        body, md, cell = raw_cell(text, name), pages[name], cells.get(name)
        num = lambda key, b=body: float(re.search(rf"^\s*{key} : ([-\d.eE+]+);", b, re.M).group(1))  # noqa: E731
        # area
        assert f"{num('area'):g} um^2" in md
        w = float(re.search(r"^(\d+\.\d+) x 4.62 um = ([\d.]+) um\^2", md, re.M).group(1))
        assert w * TEMPLATE.height == pytest.approx(num("area"), abs=1e-3)
        if cell.pins:
            head, rows = md_table(md, "### Pins")
            col = head.index(corner)
            for pin, direction, *vals in rows:
                pb = re.search(rf"^    pin \({pin}\) \{{\n(.*?)^    \}}\n", body, re.S | re.M).group(1)
                want = num("capacitance" if direction == "input" else "max_capacitance", pb) * 1e3
                assert float(vals[col - 2]) == pytest.approx(want, abs=6e-4), (name, corner, pin)
                checked += 1
        arcs = timed_arcs(body)
        if arcs:
            head, rows = md_table(md, "### Delay, transition, energy")
            col = head.index(corner)
            got = {r[0]: r[col] for r in rows}
            for a, o, edge in arcs:
                d, t, e = (float(x) for x in got[f"{a} -> {o} {edge}"].split(" / "))
                assert d == pytest.approx(grid_value(text, body, a, o, f"cell_{edge}") * 1e3, abs=0.051)
                assert t == pytest.approx(grid_value(text, body, a, o, f"{edge}_transition") * 1e3, abs=0.051)
                assert e == pytest.approx(grid_value(text, body, a, o, f"{edge}_power") * 1e3, abs=0.051)
                checked += 3
            assert len(rows) == len(arcs), (name, corner, "the page has arcs the Liberty does not")
        head, rows = md_table(md, "### Leakage")
        col = head.index(corner)
        got = {r[0]: r[col] for r in rows}
        assert float(got["cell"]) == pytest.approx(num("cell_leakage_power"), rel=6e-4, abs=1e-12)
        for v, when in re.findall(r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : \"([^\"]*)\";", body):
            assert float(got[f"`{when}`"]) == pytest.approx(float(v), rel=6e-4), (name, corner, when)
            checked += 1
    assert checked > 500


def _libs_without(tmp_path, name, corners_gone):
    d = tmp_path / "lib"
    d.mkdir()
    for p in LIBS:
        text = p.read_text()
        if CORNER_OF[p.stem] in corners_gone:
            text = re.sub(rf"^  cell \({name}\) \{{\n.*?^  \}}\n", "", text, flags=re.S | re.M)
            assert raw_cell(text, name) is None
        (d / p.name).write_text(text)
    return d


def test_a_cell_missing_from_one_liberty_is_reported_not_invented(tmp_path):
    name, gone = "C2_CMA_INV", "tt"
    libs = ds.libraries(_libs_without(tmp_path, name, {gone}))
    md = ds.page(cells.get(name), libs)
    assert f"- {gone}: {ds.NOT_YET}" in md
    for section in ("### Pins", "### Delay, transition, energy", "### Leakage"):
        head, _ = md_table(md, section)
        assert gone not in head and "ss" in head
    # the other corners still carry their own figures
    full = ds.page(cells.get(name), ds.libraries())
    assert md_table(md, "### Delay, transition, energy")[1][0][1] == md_table(full, "### Delay, transition, energy")[1][0][2]


def test_a_cell_in_no_liberty_has_no_figures(tmp_path):
    name = "INV_1"
    libs = ds.libraries(_libs_without(tmp_path, name, set(CORNER_OF.values())))
    md = ds.page(cells.get(name), libs)
    assert md.count(f": {ds.NOT_YET} (") == len(LIBS)
    assert "### Pins" not in md and "### Delay" not in md
    assert f"Pins, timing, energy and leakage: {ds.NOT_YET}." in md
    idx = ds.index([cells.get(name)], libs)
    assert f"| {ds.NOT_YET} |" in idx


def test_function_and_devices_come_from_the_table(pages):
    md = pages["C2_CMA_INV"]
    _, rows = md_table(md, "Statetable of `Q`")
    assert rows == [["L", "L", "L"], ["L", "H", "N"], ["H", "L", "N"], ["H", "H", "H"]]
    _, rows = md_table(pages["NAND2"], "Truth table")
    assert [r[-1] for r in rows] == ["1", "1", "1", "0"]
    cell = cells.get("C2_CMA_INV")
    _, rows = md_table(md, "## Schematic")
    assert [(r[0], float(r[3]), r[6], r[7], r[8]) for r in rows] == [(d.name, d.w, d.d, d.g, d.s) for d in cell.devices]


def test_tau_from_the_report_and_from_build(tmp_path):
    # reports/tau.md, row by row
    row = next(ln for ln in (ds.tools.REPORTS / "tau.md").read_text().splitlines()
               if ln.startswith("| C2_CMA_INV | C2_CMA | INV | tt "))
    tau_md = float(row.split("|")[6].split()[0])
    res = ds.tau_results("C2_CMA_INV", build=tmp_path)
    assert next(r for r in res if r["corner"] == "tt")["tau_ps"] == tau_md
    # build/tau/CELL_CORNER.json wins when present
    (tmp_path / "tau").mkdir()
    (tmp_path / "tau" / "C2_CMA_INV_tt.json").write_text(json.dumps({
        "terms": {"tau": 1.234e-10, "g_tv": 5e9, "t_w": 4e-10, "mtbf_years": 42.0},
        "fit": {"ok": True}, "bisection": {"monotone": True}}))
    res = ds.tau_results("C2_CMA_INV", build=tmp_path)
    assert [(r["corner"], round(r["tau_ps"], 1), r["source"]) for r in res] == [("tt", 123.4, "build/tau/C2_CMA_INV_tt.json")]
    # a state-holding cell not measured says so
    assert "Not measured yet" in "\n".join(ds.tau_lines(cells.get("C4_CMA_INV"), tau_md=tmp_path / "none.md"))


def test_committed_pages_are_current(pages):
    """docs/cells equals a regeneration (the metastability section aside: it follows build/tau when present)."""
    cut = lambda md: re.sub(r"## Metastability\n.*?(?=\n## |\Z)", "", md, flags=re.S)  # noqa: E731
    for name, md in pages.items():
        p = ds.DOCS / f"{name}.md"
        assert p.exists(), f"{p} missing: run `zicel datasheet all`"
        assert cut(p.read_text()) == cut(md), f"{p} is stale: run `zicel datasheet all`"
    assert (ds.DOCS / "README.md").read_text() == ds.index([cells.get(n) for n in cells.names()], ds.libraries())
