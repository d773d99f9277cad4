"""ngspice with the kit's models: deck headers, runs, measurements.

Every simulation of the project goes through run(): one ngspice process, one
thread, in its own folder under build/ (with the kit's .spiceinit beside the
deck, which loads the PSP OSDI model), returning the .meas values.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import kit, netlist, tools
from .cells import Cell
from .corners import Corner
from .errors import ZicelError


def header(c: Corner, options: str = "reltol=1e-4") -> str:
    """Model section, temperature, options and the supplies VDD / VSS."""
    return (f".lib {c.models} {c.section}\n.temp {c.temp}\n.option {options}\n"
            f"VDD VDD 0 {c.vdd}\nVSS VSS 0 0\n")


def driver_pwl(events: list[tuple[float, int]], vdd: float, level: int = 0, edge: float = 100e-12) -> str:
    """PWL for an INV_1 driver's input: the complement of the wanted logic levels EVENTS
    ((time, level), LEVEL at t = 0), each change an EDGE-long ramp centred on its time."""
    pts = [(0.0, 0.0 if level else vdd)]
    for t, v in events:
        if v == level:
            continue
        a, b = (vdd, 0.0) if v == 1 else (0.0, vdd)
        pts += [(t - edge / 2, a), (t + edge / 2, b)]
        level = v
    return " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in pts)


def subckts(cells: list[Cell]) -> str:
    return "".join(netlist.spice(cell) for cell in cells)


# ngspice built with OpenMP loads the devices on num_threads threads, 2 unless set (it ignores
# OMP_NUM_THREADS): for a cell's few devices the second thread adds CPU and saves no time
# (C2_CMA_INV's timing deck at tt under kit.env: 1.57 CPU s on 2 threads, 1.13 on one, both
# in 1.1 s, the same .meas values), and the pools already run one ngspice per core
THREADS = "set num_threads=1\n"


def init_text(init: str = "") -> str:
    """The .spiceinit of a run folder: the kit's, THREADS, then INIT."""
    kit_init = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.exists():
        raise ZicelError(f"{kit_init} missing: the kit's ngspice setup loads the OSDI models")
    return kit_init.read_text() + THREADS + init


def workdir(*parts: str, init: str = "") -> Path:
    """A folder under build/sim for ngspice runs, with init_text(INIT) as their .spiceinit
    (INIT: commands for every run in the folder, so such runs get a folder of their own)."""
    d = tools.build("sim", *parts, ".keep").parent
    text = init_text(init)
    here = d / ".spiceinit"
    if not here.exists() or here.read_text() != text:  # atomic: parallel runs share a folder
        tools.write_atomic(here, text)
    return d


class Aborted(ZicelError):
    """ngspice ended a transient early (e.g. "Timestep too small") and still exited 0."""


class Timeout(ZicelError):
    """ngspice did not finish within the time a deck may take."""


ABORTED = re.compile(r"Timestep too small[^\n]*|simulation\(s\) aborted")
MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


# CPU seconds of the last ngspice run of the calling thread (run() sets it: a pool's benches
# add up their own decks' CPU)
LAST = threading.local()


def run(deck: str, name: str, folder: Path, timeout: int = 1800) -> dict[str, float]:
    """Run DECK (full text, without .end) as FOLDER/NAME.sp; return its .meas results.
    A measurement that failed is absent from the dict. LAST.cpu: the run's CPU seconds."""
    tools.tool("ngspice")
    path = folder / f"{name}.sp"
    path.write_text(deck.rstrip() + "\n.end\n")
    env = kit.env()
    log = folder / f"{name}.log"
    LAST.cpu = 0.0
    reaped: dict = {}
    with open(log, "w") as fh:
        p = subprocess.Popen([shutil.which("ngspice"), "-b", path.name], cwd=folder, env=env,
                             stdout=fh, stderr=subprocess.STDOUT)

        def reap():   # wait4: the exit status and the process's own CPU time
            _, status, ru = os.wait4(p.pid, 0)
            reaped.update(code=os.waitstatus_to_exitcode(status), cpu=ru.ru_utime + ru.ru_stime)
        waiter = threading.Thread(target=reap, daemon=True)
        waiter.start()
        waiter.join(timeout)
        if waiter.is_alive():
            p.kill()
            waiter.join()
            p.returncode = reaped.get("code", -9)
            raise Timeout(f"ngspice ran past {timeout} s on {path}; see {log}")
        p.returncode = reaped["code"]
    LAST.cpu = reaped["cpu"]
    text = log.read_text(errors="replace")
    if "Error opening osdi" in text:
        raise ZicelError(f"ngspice could not load the kit's OSDI models for {path}; see {log}")
    aborted = ABORTED.search(text)   # ngspice exits 0 or 1 after an aborted transient
    if aborted:
        raise Aborted(f"ngspice aborted {path}: {aborted.group(0).strip()}; see {log}")
    if p.returncode != 0:
        raise ZicelError(f"ngspice failed on {path} (exit {p.returncode}); see {log}")
    wanted = {m.lower() for m in re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)", deck, re.M | re.I)}
    return {m.group(1).lower(): float(m.group(2)) for m in MEAS.finditer(text) if m.group(1).lower() in wanted}
