"""`zicel sta`: OpenSTA reads each committed Liberty with a Muller ring (tests/cases)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import corners, tools
from .config import lib_path


CASES = tools.ROOT / "tests" / "cases"
STA_NETLIST = CASES / "muller_ring.v"
STA_SDC = CASES / "muller_ring.sdc"
STA_TOP = "muller_ring"
# OpenSTA lines that are expected and not warnings about the library
STA_EXPECTED = (re.compile(r"combinational loop", re.I),)


def sta_run(lib: Path, netlist: Path = STA_NETLIST, sdc: Path = STA_SDC, top: str = STA_TOP) -> tuple[int, str]:
    folder = tools.build("sta", lib.stem, ".keep").parent
    script = folder / "sta.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {netlist}\nlink_design {top}\n"
                      f"read_sdc {sdc}\ncheck_setup\nreport_checks -path_delay max\n"
                      "report_checks -path_delay min\nexit\n")
    p = subprocess.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=folder, timeout=600)
    text = p.stdout + p.stderr
    (folder / "sta.log").write_text(text)
    return p.returncode, text


def sta_errors(lib: Path) -> list[str]:
    """OpenSTA on LIB + the Muller ring: every warning / error line except the
    loop notice, a non-zero exit, or no reported path."""
    rc, text = sta_run(lib)
    bad = [ln for ln in text.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)
           and not any(p.search(ln) for p in STA_EXPECTED)]
    if rc != 0:
        bad.append(f"sta exit {rc}")
    if "Startpoint" not in text or "No paths found" in text:
        bad.append("no timing path reported")
    return [f"sta {lib.name}: {b} (log {tools.BUILD / 'sta' / lib.stem / 'sta.log'})" for b in bad]


def sta(names=tuple(corners.CORNERS), say=print) -> list[str]:
    """OpenSTA reads each committed Liberty and the Muller ring of tests/cases/;
    any warning or error except the loop notice, or a missing path, is an error."""
    errors = []
    for corner in names:
        lib = lib_path(corner)
        if not lib.exists():
            errors.append(f"{lib} missing: run zicel lib --corner {corner}")
            continue
        e = sta_errors(lib)
        errors += e
        text = (tools.BUILD / "sta" / lib.stem / "sta.log").read_text()
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", text, re.M)
        say(f"sta {lib.name}: {'ok' if not e else 'FAIL'}" + (f", en -> out {m.group(1)} ns (max)" if m else ""))
    return errors
