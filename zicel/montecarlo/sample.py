"""One mismatch sample of a state-holding cell: its deck (the logic proof's walk and bench,
zicel.verify.proof, on the cell's netlist with the corner's mismatch models and the sample's
seed), the draws its devices got, and its verdict. A sample is cached by its deck's content,
the kit's models, this module and the proof's code."""
from __future__ import annotations

import hashlib
import json
import math
import re
from pathlib import Path

from .. import corners, kit, netlist, spice, tools
from ..cells import Cell
from ..errors import ZicelError
from ..verify import proof

TAG = "_mc"
MISMATCH_LIB = "sg13g2_moshv_mismatch.lib"     # the kit's one-sigma mismatch constants (cornerMOShv.lib)
# a device line of `listing expand`: n.xdut.x3.nsg13_hv_nmos d g s b xdut.x3:sg13g2_hv_nmos_psp w= ... delvto= ...
DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(xdut\.\S+)\s.*?:sg13g2_hv_(nmos|pmos)_psp\s(.*)$", re.M)
PARAM = re.compile(r"(\w+)=\s*([-+0-9.eE]+)")


def leak_of(seed: int) -> str:
    """The leakage stress of sample SEED: toward VSS for even seeds, VDD for odd ones."""
    return proof.LEAKS[seed % 2]


def sigmas() -> dict:
    """{'nmos' | 'pmos': (delvto sigma V um, factuo sigma um)} from the kit: the one-sigma
    mismatch of a device of 1 um^2 (divided by sqrt(m W L / um^2) per device)."""
    path = kit.root() / "libs.tech" / "ngspice" / "models" / MISMATCH_LIB
    vals = dict(re.findall(r"^\.param\s+sg13g2_hv_(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M))
    try:
        return {t: (float(vals[f"{t}_delvto_mm"]), float(vals[f"{t}_factuo_mm"])) for t in ("nmos", "pmos")}
    except KeyError as e:
        raise ZicelError(f"{path}: no .param sg13g2_hv_{e.args[0]}; the kit's mismatch constants moved") from None


def draws(listing: str) -> list[dict]:
    """The DUT's devices as drawn in one sample (ngspice `listing expand`): name, type, delvto,
    factuo and their deviations z in units of the kit's sigma for the device's m W L."""
    sig = sigmas()
    out = []
    for m in DEVICE.finditer(listing):
        p = {k: float(v) for k, v in PARAM.findall(m.group(3))}
        if not {"w", "l", "delvto", "factuo"} <= set(p):
            raise ZicelError(f"{m.group(1)}: w, l, delvto or factuo missing from its listing line (cut short?)")
        area = p.get("mult", 1.0) * p["w"] * p["l"] * 1e12
        s_vt, s_u = (s / math.sqrt(area) for s in sig[m.group(2)])
        out.append({"dev": m.group(1), "type": m.group(2), "delvto": p["delvto"], "factuo": p["factuo"],
                    "z_vt": p["delvto"] / s_vt, "z_u": (p["factuo"] - 1) / s_u})
    return out


def _switching(vec: proof.Vectors) -> set:
    """Steps at which a state output must change."""
    return {k for k in range(1, len(vec.steps)) for o in vec.outputs
            if vec.expect[k][o] is not None and vec.expect[k][o] != vec.expect[k - 1][o]}


def reason(vec: proof.Vectors, wrong: list) -> str:
    """'did not switch': a step that must change Q is not at the new rail SETTLE after its edge;
    'did not hold': any other sample at a wrong level (a hold step, or the end of a step)."""
    if not wrong:
        return ""
    sw = _switching(vec)
    return "did not switch" if any(lbl == "settled" and k in sw for k, lbl in wrong) else "did not hold"


def deck(cell: Cell, corner: str, seed: int, vec, dut: str) -> str:
    """The walk's deck of sample SEED (the first simulator settings of the proof)."""
    c = corners.mismatch(corners.corner(corner))
    return proof.deck(cell, vec, c, dut, None, leak_of(seed), f"{proof.SETTINGS[0]} seed={seed}")


def drawn(deck_text: str, folder_name: str, seed: int) -> list[dict]:
    """draws() of a deck: the deck run with `listing expand` in place of its transient."""
    folder = spice.workdir("montecarlo", folder_name)
    name = f"draws_{seed}"
    # to a file of its own: on stdout ngspice's warnings about its long .model lines cut into it
    spice.run(deck_text + f".control\nlisting expand > {name}.lst\nquit\n.endc\n", name, folder, timeout=300)
    lst = folder / f"{name}.lst"
    devs = draws(lst.read_text(errors="replace")) if lst.exists() else []
    if not devs:
        raise ZicelError(f"{folder_name} seed {seed}: no device of the cell in the listing {lst}")
    for ext in (".sp", ".log", ".lst"):
        (folder / f"{name}{ext}").unlink(missing_ok=True)
    return devs


def sample(cell: Cell, corner: str, seed: int, vec, vlog, netlist_file: Path, tag: str = TAG) -> dict:
    """One sample: the draws of its DUT devices (a listing of the sample's own deck; the draws
    depend on the netlist and the seed only), then the walk with the leakage stress of
    leak_of(SEED). Cached in build/montecarlo/ by the deck's content, the models and this code."""
    dut = netlist.x_form(Path(netlist_file).read_text())
    text = deck(cell, corner, seed, vec, dut)
    key = hashlib.sha256((text + kit.models_key() + tools.digest(Path(__file__), Path(proof.__file__)))
                         .encode()).hexdigest()[:24]
    cache = tools.build("montecarlo", f"{cell.name}{tag}_{corner}", f"{seed}_{key}.json")
    if cache.exists():
        return json.loads(cache.read_text())
    devs = drawn(text, f"{cell.name}{tag}_{corner}", seed)
    r = proof.check(cell, corner, netlist_file, tag=tag, vec=vec, vlog=vlog, leak_to=leak_of(seed), seed=seed)
    res = {"cell": cell.name, "corner": corner, "seed": seed, "leak_to": r["leak_to"], "ok": not r["errors"],
           "reason": reason(vec, r["wrong"]), "errors": r["errors"][:3], "settings": r["settings"],
           "worst_level_V": r["worst_level_V"], "worst_delay_s": r["worst_delay_s"], "draws": devs}
    if res["ok"]:   # a failing sample's deck and log stay for a look; the rest is re-made by its seed
        hold = spice.workdir("holdstate", f"{cell.name}{tag}_{corner}")
        for ext in (".sp", ".log"):
            (hold / f"hold_{cell.name}{tag}_{corner}_leak{r['leak_to']}_seed{seed}{ext}").unlink(missing_ok=True)
    tools.write_atomic(cache, json.dumps(res, indent=1))
    return res
