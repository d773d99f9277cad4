"""The routed block simulated: with the library's Verilog models (iverilog), and the head of
its transistor-level deck (ngspice; each bench adds its environments)."""
from __future__ import annotations

import re
import resource
import time
from pathlib import Path


from .. import cells as cells_mod
from .. import corners, kit, spice, tools
from ..errors import ZicelError
from ..views import verilog


# --- simulation ------------------------------------------------------------------
def models_path(run: Path, masters: list[str]) -> tuple[Path, str]:
    """verilog/zicel_hv.v if it is current; else the models of the netlist's
    cells, generated from their tables into the run folder."""
    try:
        if verilog.VERILOG.exists() and verilog.VERILOG.read_text() == verilog.text():
            return verilog.VERILOG, "verilog/zicel_hv.v"
    except ZicelError:
        pass
    p = run / "zicel_hv.v"
    tools.write_atomic(p, verilog.text([cells_mod.get(m) for m in masters]))
    return p, f"{p} (verilog/zicel_hv.v missing or stale: the netlist's cells regenerated from their tables)"


def run_iverilog(run: Path, name: str, src: Path, netlist_path: Path, masters: list[str]) -> dict:
    try:
        models, which = models_path(run, masters)
    except ZicelError as e:
        return {"pass": False, "why": f"no Verilog models: {e}", "models": ""}
    tb = src / f"{name}_tb.v"
    d = run / "iverilog"
    d.mkdir(parents=True, exist_ok=True)
    vvp = d / "tb.vvp"
    log = d / "iverilog.log"
    rc = kit.run([tools.tool("iverilog"), "-g2005", "-o", str(vvp), "-s", f"{name}_tb",
                    str(models), str(netlist_path), str(tb)], log)
    if rc != 0:
        return {"pass": False, "why": f"iverilog failed; see {log}", "models": which}
    log2 = d / "vvp.log"
    rc = kit.run([tools.tool("vvp"), "-n", str(vvp)], log2, timeout=300)
    text = log2.read_text(errors="replace")
    ok = rc == 0 and bool(re.search(rf"^PASS {name}\b", text, re.M)) and "FAIL" not in text
    m = re.search(r"^PASS .*", text, re.M)
    info = re.findall(r"^INFO .*", text, re.M)
    return {"pass": ok, "why": "" if ok else "; ".join(re.findall(r"^FAIL .*", text, re.M)) or f"see {log2}",
            "summary": m.group(0) if m else "", "info": info, "models": which, "log": str(log2)}


# --- ngspice -------------------------------------------------------------------------
OPTIONS = "reltol=3e-3 abstol=1e-10 vntol=1e-4 method=gear"


def spice_dut(run: Path, name: str, masters: list[str], corner_name: str, title: str) -> list[str]:
    """The first lines of a block's transistor-level deck: TITLE, the corner's header, the
    cells' schematic SPICE (from the tables), the routed netlist (OpenROAD write_cdl) and
    its instance Xdut, every port on a net of its own name."""
    top = (run / f"{name}_top.cdl").read_text()
    ports = re.search(rf"^\.SUBCKT {name} (.*?)\n(?!\+)", top, re.M | re.S).group(1).replace("\n+", " ").split()
    return [f"* {title}", spice.header(corners.corner(corner_name), OPTIONS),
            spice.subckts([cells_mod.get(m) for m in masters]), top, f"Xdut {' '.join(ports)} {name}"]


def run_deck(deck: str, name: str) -> tuple[dict, dict]:
    """ngspice on block NAME's DECK in build/sim/block/NAME -> (its .meas results, the run:
    {"seconds", "cpu_seconds", "deck", "log"})."""
    folder = spice.workdir("block", name)
    t0 = time.time()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    m = spice.run(deck, name, folder, timeout=3600)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return m, {"seconds": round(time.time() - t0, 1),
               "cpu_seconds": round(r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime, 1),
               "deck": str(folder / f"{name}.sp"), "log": str(folder / f"{name}.log")}
