"""LEF abstract: derived from the GDS, committed, checked back against the GDS, read by OpenROAD."""
import re

import klayout.db as db
import pytest

from zicel.views import lef, lef_check


@pytest.fixture(scope="session")
def lef_text(generated):
    return lef.lef_text(generated)


@pytest.fixture(scope="session")
def fresh_lef(lef_text, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "zicel_hv.lef"
    path.write_text(lef_text)
    return path


def test_committed_lef_is_regenerated_equal(lef_text):
    assert lef.LEF_PATH.exists(), "run `zicel lef` and commit lef/zicel_hv.lef"
    assert lef.LEF_PATH.read_text() == lef_text, "lef/zicel_hv.lef is stale: run `zicel lef`"


def test_lef_is_deterministic(generated, lef_text):
    assert lef.lef_text(list(reversed(generated))) == lef_text


def test_header_and_every_cell(generated, lef_text):
    head = lef_text.split("MACRO", 1)[0]
    assert "VERSION 5.8 ;" in head and 'BUSBITCHARS "[]" ;' in head and 'DIVIDERCHAR "/" ;' in head
    assert re.search(r"SITE zicel_hv_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0\.480 BY 4\.620 ;", head)
    macros = re.findall(r"^MACRO (\S+)$", lef_text, re.M)
    assert macros == sorted(c.name for c in generated)


def test_classes(generated, lef_text):
    classes = dict(re.findall(r"^MACRO (\S+)\n  CLASS ([A-Z ]+) ;", lef_text, re.M))
    for cell in generated:
        want = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(cell.kind, "CORE")
        if cell.kind == "tie":
            want = "CORE TIEHIGH" if cell.name == "TIEHI" else "CORE TIELOW"
        assert classes[cell.name] == want, cell.name


def test_check_lef_passes_on_all_cells(generated, fresh_lef):
    assert lef_check.check_lef(generated, fresh_lef) == []


def _damage(text, macro, pin, dx):
    """Move the first RECT of MACRO's PIN by dx um."""
    lines = text.splitlines(keepends=True)
    i = lines.index(f"MACRO {macro}\n")
    i = lines.index(f"  PIN {pin}\n", i)
    while not lines[i].lstrip().startswith("RECT"):
        i += 1
    v = lines[i].split()
    x1, y1, x2, y2 = (float(t) for t in v[1:5])
    lines[i] = f"        RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;\n"
    return "".join(lines)


def test_moved_pin_is_caught(generated, lef_text, tmp_path):
    bad = tmp_path / "moved.lef"
    bad.write_text(_damage(lef_text, "INV_1", "A", 0.24))
    assert bad.read_text() != lef_text
    errors = lef_check.check_lef(generated, bad)
    assert errors and all(e.startswith("INV_1 A:") for e in errors), errors


def test_dropped_obs_and_wrong_size_are_caught(generated, lef_text, tmp_path):
    macro = next(c.name for c in generated if c.name.startswith("C2_"))
    block = lef_text[lef_text.index(f"MACRO {macro}\n"):]
    obs_rect = block[block.index("  OBS\n"):].split("\n")[2]
    assert obs_rect.lstrip().startswith("RECT")
    bad = tmp_path / "obs.lef"
    bad.write_text(lef_text.replace(block, block.replace(obs_rect + "\n", "", 1), 1))
    errors = lef_check.check_lef(generated, bad)
    assert any(e.startswith(f"{macro}: OBS") for e in errors), errors
    bad.write_text(lef_text.replace("  SIZE 1.440 BY 4.620 ;\n  SYMMETRY X Y ;\n  SITE zicel_hv_site ;\n  PIN A",
                                    "  SIZE 1.920 BY 4.620 ;\n  SYMMETRY X Y ;\n  SITE zicel_hv_site ;\n  PIN A", 1))
    assert any("SIZE" in e for e in lef_check.check_lef(generated, bad))


def test_rects_are_an_exact_decomposition():
    r = db.Region()
    r.insert(db.Polygon([db.Point(*p) for p in
                         [(0, 0), (0, 400), (200, 400), (200, 100), (500, 100), (500, 0)]]))
    boxes = lef.rects(r)
    back = db.Region()
    for b in boxes:
        back.insert(b)
    assert (back ^ r).is_empty() and sum(b.area() for b in boxes) == r.area()


def test_openroad_reads_the_lef(fresh_lef, tmp_path):
    rc, bad = lef_check.openroad_read(fresh_lef, tmp_path)
    assert rc == 0
    assert not [b for b in bad if "ERROR" in b or "Error" in b], bad
    assert not bad, f"OpenROAD warnings: {bad}"
