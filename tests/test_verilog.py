"""verilog/zicel_hv.v: committed file = regeneration from the tables; iverilog
compiles it (with and without power pins); every cell's model does what its
table's `logic` says (exhaustive truth table for combinational outputs; the
hold-state walk of zicel.verify.proof for state-holding outputs)."""
import itertools

import pytest

from zicel import cells, logic, tools
from zicel.verify import proof
from zicel.views import verilog

NAMES = cells.names()


def test_committed_file_equals_regeneration():
    assert verilog.VERILOG.exists(), "verilog/zicel_hv.v missing: run `zicel verilog`"
    assert verilog.VERILOG.read_text() == verilog.text(), \
        "verilog/zicel_hv.v is stale: run `zicel verilog` and commit it"


def test_every_table_has_a_module():
    text = verilog.VERILOG.read_text()
    for name in NAMES:
        assert f"\nmodule {name} (" in text, name


@pytest.mark.parametrize("power", [False, True])
def test_iverilog_compiles(tmp_path, power):
    import subprocess
    args = ["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "lib.vvp")]
    if power:
        args.append("-DUSE_POWER_PINS")
    p = subprocess.run(args + [str(verilog.VERILOG)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "warning" not in p.stderr.lower(), p.stderr


def test_bad_logic_is_one_clear_error():
    from zicel.errors import ZicelError
    inv = cells.get("INV_1")
    for bad, needle in [({"Y": "!Z"}, "not an input pin"), ({"Y": "!(A"}, "parentheses"),
                        ({"Y": {"set": "A"}}, "set and reset"), ({}, "no `logic` entry")]:
        inv.logic = bad
        with pytest.raises(ZicelError, match=needle):
            logic.functions(inv)


def test_evaluate():
    assert logic.evaluate("!RN | (!A & !B)", {"RN": 1, "A": 0, "B": 0}) == 1
    assert logic.evaluate("!RN | (!A & !B)", {"RN": 1, "A": 1, "B": 0}) == 0
    assert logic.evaluate("A ^ B", {"A": 1, "B": 1}) == 0
    assert logic.evaluate("1", {}) == 1 and logic.evaluate("1'b0", {}) == 0


@pytest.mark.parametrize("name", NAMES)
def test_cell_logic(name):
    cell = cells.get(name)
    if not cell.pins:  # TAP / FILL: an empty module that compiles
        assert not logic.functions(cell)
        return
    funcs = logic.functions(cell)
    folder = tools.build("verilog_test", ".keep").parent
    if logic.is_state_holding(cell):
        vec = proof.vectors(cell)
        got = proof.verilog_run(cell, vec, verilog.VERILOG)
        for o in vec.outputs:
            first = vec.first_defined(o)
            assert first > 0 and all(v == "x" for v in got[o][:first]), (o, got[o])
            for k in range(first, len(vec.steps)):
                assert got[o][k] == str(vec.expect[k][o]), (o, k, vec.describe(k))
        # every set and every reset vector, and holds entered from both states
        seen = {(tuple(s.values()), e[o]) for s, e in zip(vec.steps, vec.expect) for o in vec.outputs}
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            vals = dict(zip(cell.inputs, bits))
            for o in vec.outputs:
                f = funcs[o]
                if logic.evaluate(f.reset, vals):
                    assert (bits, 0) in seen
                elif logic.evaluate(f.set, vals):
                    assert (bits, 1) in seen
        return
    vec = proof.Vectors(cell.name, cell.inputs, [])
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        vec.steps.append(dict(zip(cell.inputs, bits)))
    if not vec.steps or not cell.inputs:
        vec.steps = [{}]
    got = proof.iverilog([verilog.VERILOG], proof.testbench(cell, vec), folder, name)
    lines = [ln for ln in got.splitlines() if ln.startswith("STEP")]
    assert len(lines) == len(vec.steps)
    for k, s in enumerate(vec.steps):
        for o in cell.outputs:
            want = logic.evaluate(funcs[o], s)
            assert f" {o}={want}" in lines[k] + " ", (o, s, lines[k])


def test_no_line_librelane_drops():
    """LibreLane (3.0.12, common/toolbox.py create_blackbox_model) drops every line matching this
    pattern, meant for cell instances, from the models it lints and synthesises with: a one-line
    `if (...) x = ...;` would vanish and leave a dangling `else`."""
    import re
    dropped = re.compile(r"^\s+(\w+|(\\\S+?))\s*\(.*\).*;")
    bad = [ln for ln in verilog.VERILOG.read_text().splitlines() if dropped.search(ln)]
    assert bad == [], bad[:3]


@pytest.mark.parametrize("old,new,needle", [
    ("{net: Y, m1: [[m1", "{net: Yy, m1: [[m1", "names net 'Yy'"),
    ("{net: A, contact: [g0", "{net: A, contact: [g3", "no gate of A at g3"),
    ("logic: {Y: \"!A\"}", "logic: {Y: \"!B\"}", "'B', not an input pin")])
def test_verilog_refuses_a_table_that_does_not_load(monkeypatch, tmp_path, capsys, old, new, needle):
    """The rule (zicel/views/verilog.py): a table whose wires, drawing or logic do not load fails
    `zicel verilog` with one line naming the file, and no Verilog is written."""
    import shutil

    from zicel import cli
    d = tmp_path / "cells"
    shutil.copytree(cells.CELLS_DIR, d)
    text = (d / "INV_1.yaml").read_text()
    assert old in text, old
    (d / "ZZ_TYPO.yaml").write_text(text.replace("name: INV_1", "name: ZZ_TYPO").replace(old, new))
    monkeypatch.setattr(cells, "CELLS_DIR", d)
    out_v = tmp_path / "zicel_hv.v"
    monkeypatch.setattr(verilog, "VERILOG", out_v)
    assert cli.main(["verilog"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "cells/ZZ_TYPO.yaml" in err[0] and needle in err[0], err
    assert not out_v.exists()
    # the same folder without the typo writes every module
    (d / "ZZ_TYPO.yaml").unlink()
    assert cli.main(["verilog"]) == 0
    assert out_v.read_text().count("\nmodule ") == len(list(d.glob("*.yaml")))
