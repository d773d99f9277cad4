"""The routed block simulated with the library's Verilog models (iverilog)."""
from __future__ import annotations

import re
from pathlib import Path


from .. import cells as cells_mod
from .. import kit, tools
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
