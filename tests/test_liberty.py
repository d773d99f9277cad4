"""Liberty (zicel/characterise): regeneration equals the committed libs, every arc
of every cell re-simulated off-grid at every corner, a damaged delay is caught at every corner,
OpenSTA reads every lib with the Muller ring; plus the logic-derived parts
(statetable, arcs) on their own, without simulation."""
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from zicel import cells, corners, kit, logic, spice, tools
from zicel.characterise import bench, checks, keys, leakage, reader, timing, writer
from zicel.characterise import config as lib_config
from zicel.characterise import sta as lib_sta
from zicel.cells import Cell
from zicel.errors import ZicelError

CORNERS = list(corners.CORNERS)
SEED = lib_config.RESIM_SEED


# --- no simulation ------------------------------------------------------------------
def test_statetable_from_set_reset():
    lg = logic.Logic(cells.get("C2_CMA_INV"))
    assert lg.statetable("Q") == ("A B", ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"])


def test_three_input_statetable_and_arcs():
    c = Cell(name="C3", kind="core", pins={"A": "input", "B": "input", "C": "input", "Q": "output"},
             logic={"Q": {"set": "A & B & C", "reset": "!A & !B & !C"}})
    lg = logic.Logic(c)
    ins, rows = lg.statetable("Q")
    assert ins == "A B C" and len(rows) == 8
    assert rows[0] == "L L L : - : L" and rows[-1] == "H H H : - : H"
    assert all(r.endswith(": N") for r in rows[1:-1])
    arcs = {a.key: a for a in lg.arcs()}
    assert set(arcs) == {f"{p}{e}_Q{e}" for p in "ABC" for e in "rf"}
    a = arcs["Ar_Qr"]                        # A rising sets Q with B, C already high
    assert a.pre.vec == (0, 1, 1) and a.pre.qs == (0,)
    assert all(lg.sense(p, "Q") == "positive_unate" for p in "ABC")


def test_asymmetric_cell_has_no_b_fall_arc():
    keys = {a.key for a in logic.Logic(cells.get("C2_ASYM_INV")).arcs()}
    assert "Br_Qr" in keys and not any(k.startswith("Bf") for k in keys)


def test_reset_arcs():
    lg = logic.Logic(cells.get("C2_RSTN_INV"))
    keys = {a.key for a in lg.arcs()}
    assert {"RNf_Qf", "RNr_Qr"} <= keys and lg.sense("RN", "Q") == "positive_unate"


def test_walk_changes_held_inputs_together():
    """A C-element leaves its hold in one step (B, C, D fall together while A holds Q
    high); a gate's inputs never change together when that would switch or glitch the
    output (AND2 11 -> 00 switches X, 01 -> 10 passes 11)."""
    c4 = logic.Logic(cells.get("C4_CSU_INV"))
    hi, lo = logic.State((1, 1, 1, 1), (1,)), logic.State((1, 0, 0, 0), (1,))
    assert c4.path(hi, lo, True) == [lo] and len(c4.path(hi, lo)) == 3
    and2 = logic.Logic(cells.get("AND2"))
    assert not and2.holds(logic.State((1, 1), ()), (0, 0))
    assert not and2.holds(logic.State((0, 1), ()), (1, 0))
    assert and2.holds(logic.State((0, 0), ()), (0, 0))


def test_schedule_walks_once_per_c_element_arc():
    """The timing deck's walk: one unmeasured step per measured arc of a C-element (each
    arc ends with all inputs equal, none starts there), none for an inverter whose arcs
    chain, one step per arc for the four-input C-element (three before issue 17)."""
    for name, walks_per_arc in (("C2_CMA_INV", 1), ("C4_CMA_INV", 1), ("INV_1", 0), ("NOR2", 0)):
        lg = logic.Logic(cells.get(name))
        arcs = lg.arcs()
        steps = bench.schedule(lg, [(a.pre, a.pin, (i, a)) for i in range(7) for a in arcs], lg.initial())
        measured = [tg for _, tg in steps if tg is not None]
        assert sorted(measured, key=str) == sorted([(i, a) for i in range(7) for a in arcs], key=str), name
        assert len(steps) - len(measured) == walks_per_arc * len(measured), (name, len(steps), len(measured))


def test_number_format():
    assert [writer.num(x) for x in (0.0, 1.0, 0.123456, 1.23456e-5, -0.0, 2.0, 123456.7)] == \
        ["0", "1", "0.12346", "0.000012346", "0", "2", "123460"]


def test_bilinear_on_grid_and_between():
    i1, i2, rows = [1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 4.0]]
    assert checks.bilinear(i1, i2, rows, 1.0, 10.0) == 1.0
    assert math.isclose(checks.bilinear(i1, i2, rows, 1.5, 15.0), 2.5)


# --- simulation ------------------------------------------------------------------------
def test_ngspice_runs_on_one_thread(extracted):
    """Every run's folder has the kit's .spiceinit plus spice.THREADS, and ngspice keeps to one
    thread under it: no more CPU than wall time for a timing deck (with ngspice's default second
    OpenMP thread: 1.57 CPU s in 1.1 s for this deck)."""
    folder = spice.workdir("test_threads")
    kit_init = (kit.root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    assert (folder / ".spiceinit").read_text() == kit_init + spice.THREADS
    job = timing.TimingBench.job(cells.get("C2_CMA_INV"), corners.corner("tt"), 0.02)
    (folder / "t.sp").write_text(job.deck + ".end\n")
    t = time.time()
    p = subprocess.Popen(["ngspice", "-b", "t.sp"], cwd=folder, env=kit.env(), stdout=subprocess.DEVNULL,
                         stderr=subprocess.DEVNULL)
    _, status, ru = os.wait4(p.pid, 0)
    wall = time.time() - t
    assert os.waitstatus_to_exitcode(status) == 0
    assert ru.ru_utime + ru.ru_stime <= 1.1 * wall, (ru.ru_utime + ru.ru_stime, wall)


def test_leakage_dc_decks_run_without_transient_op(extracted):
    """TIELO at tt_m40, whose DC state only 100 gmin steps find (bench.OP_HELP): its DC decks run
    in a folder of their own whose .spiceinit turns the transient op off, so a deck whose
    stepping fails ends as an abort, none starts a transient op, and the state is found (the
    tie cell has no path between the rails: leakage 0)."""
    out = bench.characterise([cells.get("TIELO")], "tt_m40", say=lambda *_: None, fresh=True)
    assert out["TIELO"]["leakage"] == [{"states": [{"when": "", "power": 0.0}]}]
    folder = tools.BUILD / "sim" / "lib" / "tt_m40" / "TIELO" / "leakage"
    assert (folder / ".spiceinit").read_text().endswith(spice.THREADS + leakage.NO_OPTRAN)
    logs = {f.name: f.read_text() for f in folder.glob("leak_dc_*.log")}
    assert logs and not any("Transient op started" in t for t in logs.values())
    assert any("simulation(s) aborted" in t for t in logs.values())


@pytest.fixture(scope="session")
def checked(extracted):
    """CI's check of every committed Liberty (checks.lib_check): every deck built and every key
    computed; the cells whose key or text does not match the file, and the fixed cold list,
    simulated; the whole file regenerated. {corner: its result}."""
    return {c: checks.lib_check(c, say=lambda *_: None) for c in CORNERS}


@pytest.fixture(scope="session")
def regenerated(checked):
    """{corner: the regenerated Liberty} (build/lib/<corner>.lib: the text CI made, equal to the
    committed file when the text test passes)."""
    out = {}
    for c, r in checked.items():
        p = lib_config.record_path(c).with_suffix(".lib")
        tools.write_atomic(p, r["regen"]["text"])
        out[c] = p
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_every_group_has_its_key_and_text_hash(checked, corner):
    """Every group of the committed Liberty has a key line, and its text matches the hash there."""
    assert checked[corner]["errors"]["recorded"] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_resimulated_tables_equal_the_committed(checked, corner):
    """Every cell simulated (its key changed, its text did not match, or it is on the cold list)
    gives the committed tables, entry for entry."""
    r = checked[corner]
    assert set(lib_config.COLD.values()) <= set(r["regen"]["simulated"]), r["regen"]["simulated"]
    assert r["errors"]["tables"] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_cold_list_regenerates_byte_equal(checked, corner):
    """The fixed cold list, every deck simulated (none from a cache): each group, key line
    included, byte-equal to the committed one."""
    r = checked[corner]
    assert r["regen"]["cold"] == sorted(lib_config.COLD.values())
    assert r["errors"]["cold"] == []


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_lib_equals_regenerated(checked, corner):
    """The whole file written again from the tables (the committed ones, or the simulated) with
    the keys computed now: the committed file, byte for byte (a change to the writer, or a key
    left stale, shows here)."""
    assert checked[corner]["errors"]["text"] == []


def test_cold_list_holds_every_family():
    """One cell of every family (cells.FAMILIES), each of the family its key names, and the one
    whose benches cost the least in the committed report's cold run (reports/characterisation.md,
    its cells listed cheapest first)."""
    assert set(lib_config.COLD) == set(cells.FAMILIES)
    for family, name in lib_config.COLD.items():
        assert cells.get(name).family == family, (family, name)
    assert {c.family for c in cells.select("all")} <= set(cells.FAMILIES)
    text = (tools.REPORTS / "characterisation.md").read_text()
    rows = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(
        r"^\| (\w+) \| ([^|]+) \| (\w+) \| \d+ \|$", text[text.index("## The fixed cold list"):], re.M)}
    assert set(rows) == set(cells.FAMILIES), rows
    for family, (listed, chosen) in rows.items():
        costs = [(float(c.split()[1]), c.split()[0]) for c in listed.split(", ")]
        assert chosen == lib_config.COLD[family] == costs[0][1], (family, listed)
        assert all(a[0] <= b[0] for a, b in zip(costs, costs[1:])), (family, listed)
        assert {n for _, n in costs} == {c.name for c in cells.select("all") if c.family == family}, family


def cell_blocks(text: str) -> dict:
    return {m.group(1): m.group(2) for m in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}\n", text, re.S | re.M)}


def pin_blocks(cell_text: str) -> dict:
    return {m.group(1): m.group(2) for m in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", cell_text, re.S | re.M)}


def test_lib_content(regenerated):
    """What the issue asks of every cell, read back from a written lib."""
    text = regenerated["tt"].read_text()
    blocks = cell_blocks(text)
    assert set(blocks) == set(cells.names())
    assert len(re.findall(r"index_1 \(\"([^\"]*)\"\)", text)[0].split(",")) >= 7
    lef = {m.group(1): float(m.group(2)) * float(m.group(3)) for m in re.finditer(
        r"^MACRO (\w+)\n.*?^  SIZE ([0-9.]+) BY ([0-9.]+) ;", (tools.ROOT / "lef" / "zicel_hv.lef").read_text(),
        re.S | re.M)}
    problems = []
    for name, body in blocks.items():
        cell = cells.get(name)
        lg = logic.Logic(cell)
        area = float(re.search(r"area : ([0-9.]+);", body).group(1))
        if abs(area - lef[name]) > 1e-3 * lef[name]:
            problems.append(f"{name}: area {area} != LEF SIZE {lef[name]:.4f}")
        pins = pin_blocks(body)
        for p in cell.inputs:
            if not re.search(r"\bcapacitance : [0-9.]+;", pins[p]):
                problems.append(f"{name}.{p}: no capacitance")
        for p in cell.outputs:
            if "max_capacitance" not in pins[p] or "max_transition" not in pins[p]:
                problems.append(f"{name}.{p}: no max_capacitance / max_transition")
            arcs = [a for a in lg.arcs() if a.out == p]
            for rel in {a.pin for a in arcs}:
                t = re.search(rf'timing \(\) \{{\n\s*related_pin : "{rel}";(.*?)\n      \}}', pins[p], re.S)
                kinds = {f"cell_{'rise' if a.out_rise else 'fall'}" for a in arcs if a.pin == rel}
                if not t or any(k not in t.group(1) for k in kinds):
                    problems.append(f"{name} {rel}->{p}: missing {kinds}")
                ip = re.search(rf'internal_power \(\) \{{\n\s*related_pin : "{rel}";(.*?)\n      \}}', pins[p], re.S)
                if not ip or any(k.replace("cell_", "") + "_power" not in ip.group(1) for k in kinds):
                    problems.append(f"{name} {rel}->{p}: internal_power missing")
        if cell.devices and lg.inputs:
            n = len(re.findall(r"leakage_power \(\)", body))
            if n != len(lg.reachable()):
                problems.append(f"{name}: {n} leakage_power groups, {len(lg.reachable())} reachable states")
        for o in lg.state_outs:
            q = pins[o]
            if f'function : "I{o}"' not in q or f'internal_node : "I{o}"' not in q:
                problems.append(f"{name}: {o} lacks function / internal_node I{o}")
            senses = set(re.findall(r'related_pin : "(\w+)";\n\s*timing_sense : (\w+);', q))
            want = {(p, lg.sense(p, o)) for p in {a.pin for a in lg.arcs() if a.out == o}}
            if senses != want:
                problems.append(f"{name}: {o} arcs {sorted(senses)}, the logic says {sorted(want)}")
    symmetric = [n for n in blocks if n.startswith("C2_") and cells.get(n).logic.get("Q") == {"set": "A & B", "reset": "!A & !B"}]
    assert len(symmetric) >= 18, symmetric
    for name in symmetric:
        rows = re.search(r'table : "(.*?)";', blocks[name], re.S).group(1)
        rows = [r.strip(" \\\n") for r in rows.split(",")]
        assert rows == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"], (name, rows)
    asym = pin_blocks(blocks["C2_ASYM_INV"])["Q"]
    b_timing = re.search(r'related_pin : "B";.*?\n      \}', asym, re.S).group(0)
    assert "cell_rise" in b_timing and "cell_fall" not in b_timing
    assert 'related_pin : "RN"' in pin_blocks(blocks["C2_RSTN_INV"])["Q"]
    assert not problems, problems


def damage(text: str, cell: str, rel: str, kind: str, at: tuple | None) -> str:
    """Halve the table KIND of CELL's timing arc from REL: the entry nearest AT
    (slew, load), or the whole table if AT is None."""
    cm = re.search(rf"^  cell \({cell}\) \{{\n.*?^  \}}\n", text, re.S | re.M)
    tm = re.search(rf'timing \(\) \{{\n\s*related_pin : "{rel}";.*?\n      \}}\n', cm.group(0), re.S)
    km = re.search(rf"{kind} \((\w+)\) \{{\s*values \( \\\n(.*?)\);", tm.group(0), re.S)
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', km.group(2))]
    if at is None:
        rows = [[v / 2 for v in r] for r in rows]
    else:
        i = min(range(len(lib_config.SLEWS)), key=lambda k: abs(math.log(lib_config.SLEWS[k] / at[0])))
        lds = lib_config.loads(cells.get(cell))
        j = min(range(len(lds)), key=lambda k: abs(math.log(lds[k] / at[1])))
        rows[i][j] /= 2
    new_vals = km.group(2)
    for old, new in zip(re.findall(r'"[^"]*"', km.group(2)), rows):
        new_vals = new_vals.replace(old, writer.nums(new), 1)
    table = km.group(0).replace(km.group(2), new_vals)
    timing = tm.group(0).replace(km.group(0), table)
    cell_txt = cm.group(0).replace(tm.group(0), timing)
    out = text.replace(cm.group(0), cell_txt)
    assert out != text
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("whole", [True, False], ids=["table", "nearest_entry"])
def test_halved_delay_is_caught(regenerated, tmp_path, whole, corner):
    name = "C2_CMA_INV"
    cell, a, s, l = next(p for p in checks.resim_points(corner, SEED) if p[0].name == name and p[1].out_rise)
    kind = "cell_rise"
    bad = tmp_path / "damaged.lib"
    bad.write_text(damage(regenerated[corner].read_text(), name, a.pin, kind, None if whole else (s, l)))
    errors = checks.resim_check(corner, SEED, lib=bad, cell_list=[cell], say=lambda *_: None)
    hit = [e for e in errors if e.startswith(f"{name} {a.key} {kind} ")]
    assert hit, errors                                  # the damaged arc, and its delay table
    assert all(e.startswith(f"{name} {a.key} {kind} ") for e in errors), errors   # nothing else


def accuracy_figures() -> dict:
    """Worst deviations (fractions) written by `zicel lib --accuracy` into the committed report."""
    text = (tools.REPORTS / "characterisation.md").read_text()
    row = re.search(r"^\| library \| .*$", text, re.M).group(0)
    pct = [float(x) / 100 for x in re.findall(r"\| ([0-9.]+) % \(", row)]
    interp = re.search(r"interpolation error at the grid-cell centres: delay ([0-9.]+) %, transition ([0-9.]+) %",
                       text)
    return {"delay": pct[0], "trans": pct[1], "energy": pct[2],
            "interp_delay": float(interp.group(1)) / 100, "interp_trans": float(interp.group(2)) / 100}


def test_tolerances_follow_the_measured_accuracy():
    """RESIM_TOL and PINCAP_AGREE are the sums their comments state, of figures that
    `zicel lib --accuracy` measured (committed report), rounded up to the next 0.5 %."""
    f = accuracy_figures()
    up = lambda x: math.ceil(x * 200 - 1e-9) / 200  # noqa: E731
    assert lib_config.PINCAP_AGREE == up(2 * f["energy"])
    assert lib_config.RESIM_TOL == up(max(f["delay"], f["trans"]) + max(f["interp_delay"], f["interp_trans"]))


def test_sta_reads_every_lib(regenerated):
    errors = [e for path in regenerated.values() for e in lib_sta.sta_errors(path)]
    assert not errors, errors


# --- characterisation keyed by content: planted changes -------------------------------------------
# Each case damages a copy of the session's regeneration (build/lib/<corner>.lib: the committed
# tables under the keys computed now), so it simulates the cells it damages alone, whether or not
# the committed file's keys are current.
CHEAP = "NAND2"      # a cell off the cold list whose benches cost little: the planted cases re-simulate it


def group_of(text: str, name: str) -> str:
    return next(g for g in re.findall(r"^  cell \(\w+\) \{\n.*?^  \}\n", text, re.S | re.M)
                if g.startswith(f"  cell ({name}) {{"))


def planted_check(tmp_path, text: str, corner: str = "tt") -> dict:
    """lib_check of TEXT (a damaged copy of a committed Liberty) at CORNER, without the cold list."""
    lib = tmp_path / lib_config.lib_path(corner).name
    lib.write_text(text)
    return checks.lib_check(corner, committed=lib, cold=set(), say=lambda *_: None, record=tmp_path / "record")


def test_value_edited_in_its_last_digit_fails_naming_cell_corner_table(regenerated, tmp_path):
    """One entry of NAND2's A->Y cell_rise table one unit up in its last digit: the group no longer
    matches its hash, NAND2 is simulated again and the entry is named; no other cell is touched."""
    text = regenerated["tt"].read_text()
    g = group_of(text, CHEAP)
    m = re.search(r'related_pin : "A";.*?cell_rise \(\w+\) \{\s*values \( \\\n\s*"([^"]*)"', g, re.S)
    row = m.group(1).split(", ")
    j = next(k for k, v in enumerate(row) if len(v.replace(".", "").lstrip("0")) == writer.SIGFIG and v[-1] != "9")
    first, up = row[j], row[j][:-1] + str(int(row[j][-1]) + 1)     # one unit in the last digit
    row[j] = up
    bad_g = g.replace(m.group(1), ", ".join(row), 1)
    r = planted_check(tmp_path, text.replace(g, bad_g))
    e = r["errors"]
    assert set(r["regen"]["simulated"]) == {CHEAP}, r["regen"]["simulated"]
    assert e["recorded"] and all(x.startswith(f"{CHEAP} tt: the group's text does not match") for x in e["recorded"])
    assert e["tables"] == [f"{CHEAP} tt: A->Y cell_rise [slew {lib_config.SLEWS[0]:g} ns, load"
                           f" {lib_config.loads(cells.get(CHEAP))[j] * 1e3:g} fF]: committed {float(up):g},"
                           f" simulated {float(first):g}"], e["tables"]


@pytest.mark.parametrize("how", ["removed", "garbled", "other_cell"])
def test_key_line_removed_or_garbled_fails(regenerated, tmp_path, how):
    """NAND2's key line deleted, cut short, or naming another cell: the check names NAND2 and
    tt, and NAND2 is simulated again (its tables still equal the committed ones)."""
    text = regenerated["tt"].read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith(f"  /* zicel key: {CHEAP} tt "))
    new = {"removed": None, "garbled": line[:-20] + " */", "other_cell": line.replace(f" {CHEAP} tt ", " NOR2 tt ")}[how]
    damaged = text.replace(line + "\n", "" if new is None else new + "\n")
    r = planted_check(tmp_path, damaged)
    e = r["errors"]
    want = {"removed": "no key line", "garbled": "garbled key line", "other_cell": "is for NOR2 tt"}[how]
    assert len(e["recorded"]) == 1 and e["recorded"][0].startswith(f"{CHEAP} tt: ") and want in e["recorded"][0], e
    assert set(r["regen"]["simulated"]) == {CHEAP} and e["tables"] == []
    assert e["text"] and "differs from its regeneration" in e["text"][0]


def test_changed_netlist_resimulates_that_cell_at_every_corner_and_no_other(regenerated, tmp_path):
    """One device of INV_1 widened in a copy of the build's extraction (w=1.41u -> 1.42u in both
    netlists): INV_1's key changes at every corner and no other cell's; each corner simulates
    INV_1 alone, and its tables differ from the committed ones (named)."""
    build = tmp_path / "build"
    for sub in ("gds", "pex"):
        shutil.copytree(tools.BUILD / sub, build / sub)
    for f in (build / "pex" / "INV_1" / "INV_1_rc.spice", build / "pex" / "INV_1" / "INV_1_c.spice"):
        t = f.read_text()
        assert t.count("w=1.41u") == 1, f
        f.write_text(t.replace("w=1.41u", "w=1.42u"))
    before = {c: {x.name: keys.cell_key(x, corners.corner(c)) for x in lib_config.lib_cells()} for c in CORNERS}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(tools, "BUILD", build)
        after = {c: {x.name: keys.cell_key(x, corners.corner(c)) for x in lib_config.lib_cells()} for c in CORNERS}
        for c in CORNERS:
            assert {n for n in after[c] if after[c][n] != before[c][n]} == {"INV_1"}, c
            r = checks.lib_check(c, committed=regenerated[c], cold=set(), say=lambda *_: None,
                                 record=tmp_path / "record")
            assert set(r["regen"]["simulated"]) == {"INV_1"}, (c, r["regen"]["simulated"])
            assert r["regen"]["stats"]["per_cell"]["INV_1"]["simulations"] > 0
            assert r["errors"]["recorded"] == []
            assert r["errors"]["tables"] and all(x.startswith(f"INV_1 {c}: ") for x in r["errors"]["tables"]), c


def fake_kit(tmp_path, changed: str) -> Path:
    """A kit folder of links to the real kit's files, but for CHANGED (a path inside the kit),
    a copy with one comment line added."""
    real = kit.root()
    root = tmp_path / "pdk" / "ihp-sg13g2"
    for dirpath, dirnames, filenames in os.walk(real):
        rel = Path(dirpath).relative_to(real)
        (root / rel).mkdir(parents=True, exist_ok=True)
        for f in filenames:
            if str(rel / f) == changed:
                (root / rel / f).write_bytes((Path(dirpath) / f).read_bytes() + b"\n* a comment\n")
            else:
                (root / rel / f).symlink_to(Path(dirpath) / f)
    return root.parent


@pytest.mark.parametrize("what", ["model file", "OSDI library", "ngspice"])
def test_stale_fingerprint_invalidates_every_key(regenerated, tmp_path, what):
    """A kit model file or OSDI library, or the ngspice binary, that differs from the one the keys
    were made with: every cell's key changes, so every cell would be simulated again."""
    cl = lib_config.lib_cells()
    c = corners.corner("tt")
    before = {x.name: keys.cell_key(x, c) for x in cl}
    with pytest.MonkeyPatch.context() as mp:
        if what == "ngspice":
            bindir = tmp_path / "bin"
            bindir.mkdir()
            (bindir / "ngspice").write_bytes(keys.ngspice_binary().read_bytes() + b"\0")
            (bindir / "ngspice").chmod(0o755)
            mp.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
        else:
            changed = {"model file": "libs.tech/ngspice/models/cornerMOShv.lib",
                       "OSDI library": "libs.tech/ngspice/osdi/psp103.osdi"}[what]
            mp.setenv("PDK_ROOT", str(fake_kit(tmp_path, changed)))
        after = {x.name: keys.cell_key(x, c) for x in cl}
        plan = writer.plan("tt", regenerated["tt"], cl)
    assert all(after[n] != before[n] for n in before), [n for n in before if after[n] == before[n]]
    assert set(plan["simulate"]) == {x.name for x in cl}
    assert all(any("inputs changed" in r for r in rs) for rs in plan["simulate"].values())


def test_key_is_path_free(extracted, tmp_path):
    """The same netlist under another path gives the same key; another netlist another key."""
    deck = timing.TimingBench.job(cells.get("INV_1"), corners.corner("tt"), 0.02).deck
    src = bench.netlist_path(cells.get("INV_1"))
    copy = tmp_path / "elsewhere" / "x.spice"
    copy.parent.mkdir()
    copy.write_bytes(src.read_bytes())
    assert keys.deck_key(deck.replace(str(src), str(copy))) == keys.deck_key(deck)
    copy.write_text(src.read_text().replace("w=1.41u", "w=1.42u"))
    assert keys.deck_key(deck.replace(str(src), str(copy))) != keys.deck_key(deck)
    copy.unlink()
    with pytest.raises(ZicelError, match="does not exist"):
        keys.deck_key(deck.replace(str(src), str(copy)))


def test_missing_or_unreadable_committed_lib_fails(regenerated, tmp_path):
    """No committed file: lib_check fails; a group whose table is cut out: named, not taken."""
    with pytest.raises(ZicelError, match="missing"):
        checks.lib_check("tt", committed=tmp_path / "none.lib", cold=set(), say=lambda *_: None)
    text = regenerated["tt"].read_text()
    g = group_of(text, CHEAP)
    cut = re.sub(r"        fall_transition \(\w+\) \{.*?\n        \}\n", "", g, count=1, flags=re.S)
    assert cut != g
    old = reader.read_lib(text.replace(g, cut), "tt")
    assert old[CHEAP]["tables"] is None
    assert any("tables not readable" in p and "fall_transition" in p for p in old[CHEAP]["problems"]), old[CHEAP]
    assert all(not o["problems"] for n, o in old.items() if n != CHEAP)


def test_stale_group_with_a_consistent_hash_is_caught_by_the_cold_list(regenerated, tmp_path):
    """INV_1 (on the cold list) with one table entry one unit up and its key line's text hash made
    to match (a group written from other results, not edited afterwards): the key and the hash
    pass, so only simulating it catches it; the cold check names INV_1, the tables check the entry."""
    text = regenerated["tt"].read_text()
    g = group_of(text, "INV_1")
    m = re.search(r'cell_fall \(\w+\) \{\s*values \( \\\n\s*"([^"]*)"', g, re.S)
    row = m.group(1).split(", ")
    j = next(k for k, v in enumerate(row) if len(v.replace(".", "").lstrip("0")) == writer.SIGFIG and v[-1] != "9")
    row[j] = row[j][:-1] + str(int(row[j][-1]) + 1)
    bad_g = g.replace(m.group(1), ", ".join(row), 1)
    line = next(ln for ln in text.splitlines() if ln.startswith("  /* zicel key: INV_1 tt "))
    inputs = keys.KEY_LINE.match(line).group(3)
    damaged = text.replace(line + "\n" + g, keys.key_line("INV_1", "tt", inputs, bad_g) + "\n" + bad_g)
    lib = tmp_path / lib_config.lib_path("tt").name
    lib.write_text(damaged)
    r = checks.lib_check("tt", committed=lib, cold={"INV_1"}, say=lambda *_: None, record=tmp_path / "record")
    e = r["errors"]
    assert e["recorded"] == [] and set(r["regen"]["simulated"]) == {"INV_1"}
    assert len(e["cold"]) == 1 and e["cold"][0].startswith("INV_1 tt: re-simulated cold, its group differs"), e["cold"]
    assert len(e["tables"]) == 1 and e["tables"][0].startswith("INV_1 tt: A->Y cell_fall [slew"), e["tables"]
    assert e["text"], e
