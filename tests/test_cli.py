"""Bad input: one clear line, non-zero exit, no half-written output."""
import os
import subprocess
import sys

import pytest



def zicel(*args, env=None):
    e = dict(os.environ, **(env or {}))
    return subprocess.run([sys.executable, "-m", "zicel.cli", *args], capture_output=True, text=True, env=e)


def test_template_show_prints_every_field():
    out = zicel("template", "show").stdout
    for field in ("height", "site", "rails", "pins", "NWell", "pSD", "DigiBnd", "ThickGateOx", "tap spacing"):
        assert field in out, field
    assert "11 Metal1 tracks" in out


def test_help_of_every_command():
    """`zicel --help` lists every command; each command's --help prints its own (a '%' in a help
    text once broke both)."""
    from zicel.cli import COMMANDS
    r = zicel("--help")
    assert r.returncode == 0, r.stderr
    assert all(name in r.stdout for name in COMMANDS) and "ZICEL_JOBS" in r.stdout
    for name in COMMANDS:
        r = zicel(name, "--help")
        assert r.returncode == 0 and r.stdout.startswith("usage: zicel " + name), (name, r.stderr[-300:])


def test_unknown_cell(tmp_path):
    r = zicel("gen", "NO_SUCH_CELL", env={"ZICEL_BUILD": str(tmp_path)})
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "unknown cell 'NO_SUCH_CELL'" in lines[0]


@pytest.mark.parametrize("value,needle", [("", "PDK_ROOT is not set"), ("/nonexistent", "holds no ihp-sg13g2")])
def test_bad_pdk_root(tmp_path, value, needle):
    env = {"ZICEL_BUILD": str(tmp_path), "PDK_ROOT": value}
    r = zicel("gen", "INV_1", env=env)
    assert r.returncode != 0
    assert len(r.stderr.strip().splitlines()) == 1 and needle in r.stderr


def test_missing_tool(tmp_path):
    r = zicel("gen", "INV_1", env={"ZICEL_BUILD": str(tmp_path), "PATH": str(tmp_path)})
    assert r.returncode != 0
    assert r.stderr.strip().splitlines() == ["zicel: klayout not found on PATH; install it or add its folder to PATH"]


def test_failed_placer_leaves_no_gds(tmp_path):
    """A placer that dies after writing part of its output leaves no GDS behind."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "klayout").write_text("#!/bin/sh\nfor a; do case $a in out=*) echo partial > ${a#out=}.tmp;; esac; done\nexit 3\n")
    (fake / "klayout").chmod(0o755)
    build = tmp_path / "build"
    r = zicel("gen", "INV_1", env={"ZICEL_BUILD": str(build), "PATH": f"{fake}:{os.environ['PATH']}"})
    assert r.returncode != 0
    assert "INV_1: placer failed" in r.stderr
    assert not (build / "gds" / "INV_1.gds").exists()


def _typo_table(monkeypatch, tmp_path, old, new):
    """cells/ZZ_TYPO.yaml in a copy of cells/ (INV_1 with OLD replaced by NEW), made the cells folder."""
    import shutil

    from zicel import cells
    d = tmp_path / "cells"
    shutil.copytree(cells.CELLS_DIR, d)
    text = (d / "INV_1.yaml").read_text()
    assert old in text
    (d / "ZZ_TYPO.yaml").write_text(text.replace("name: INV_1", "name: ZZ_TYPO").replace(old, new))
    monkeypatch.setattr(cells, "CELLS_DIR", d)


@pytest.mark.parametrize("old,new,needle", [
    ("{net: Y, m1: [[m1", "{net: Yy, m1: [[m1", "wire 3 names net 'Yy', which no device has"),
    ("{net: A, contact: [g0", "{net: A, contact: [g3", "no gate of A at g3"),
    ("family: gate\n", "family: gates\n", "family 'gates' is none of")])
def test_table_typo_names_the_file_once(monkeypatch, tmp_path, capsys, old, new, needle):
    """A typo in a table's wires: one line, naming cells/ZZ_TYPO.yaml, printed once, exit 1."""
    from zicel import cli
    _typo_table(monkeypatch, tmp_path, old, new)
    assert cli.main(["gen", "ZZ_TYPO"]) == 1
    out = capsys.readouterr()
    both = out.out + out.err
    assert both.count(needle) == 1, both
    line = next(ln for ln in both.splitlines() if needle in ln)
    assert "cells/ZZ_TYPO.yaml: " in line, line
