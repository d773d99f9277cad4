"""What a strike hits: the memory states of a cell (from its logic) and its nets
found again in the Magic R+C netlist.

Magic names only the labelled nets (the pins, VDD, VSS); an internal net comes
out as a_X_Y, split by extresist into terminal nodes a_X_Y.t0, .t1 ... (one
per device terminal) and inner nodes .n0 ... Which extracted net is the table's
P or QI is found by matching the two device graphs (net_map): colour
refinement from the pins, with one net fixed at a time where two nets still
look alike, and the match checked device by device (netgen already proved the
two netlists the same circuit; this only names the nets).
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass

from .. import logic
from ..cells import SUPPLIES, Cell
from ..errors import ZicelError

_TERM = re.compile(r"\.[tn]\d+$")


def base(node: str) -> str:
    """Magic's R+C node Q.t3 / a_386_44.n0 -> its net Q / a_386_44."""
    return _TERM.sub("", node)


# --- memory states --------------------------------------------------------------------
def memory_states(cell: Cell) -> list[logic.State]:
    """Every reachable state whose input vector holds a state output (a hold
    vector: inputs alone do not set it), each with every stored value it can
    have: for a two-input C-element A!=B with Q = 0 and Q = 1, four states."""
    lg = logic.Logic(cell)
    if not lg.state_outs:
        raise ZicelError(f"{cell.name}: no state-holding output in its logic; zicel seu is for cells that store")
    none = (None,) * len(lg.state_outs)
    return [s for s in lg.reachable() if None in lg.step(s.vec, none)]


def internal_nets(cell: Cell) -> list[str]:
    """The table's nets other than pins and supplies, in table order."""
    return [n for n in cell.nets if n not in cell.pins and n not in SUPPLIES]


# --- graph match ----------------------------------------------------------------------
@dataclass(frozen=True)
class Dev:
    type: str      # nmos | pmos
    w: float       # um, parallel devices summed
    g: str
    sd: tuple      # the two diffusion nets, sorted


def _merged(devs: list[tuple]) -> list[Dev]:
    """(type, w, d, g, s) -> Dev, devices in parallel (fingers) merged into one."""
    acc: dict = {}
    for t, w, d, g, s in devs:
        k = (t, g, tuple(sorted((d, s))))
        acc[k] = acc.get(k, 0.0) + w
    return [Dev(t, round(w, 4), g, sd) for (t, g, sd), w in sorted(acc.items())]


def table_devices(cell: Cell) -> list[Dev]:
    return _merged([(d.type, d.w, d.d, d.g, d.s) for d in cell.devices])


def rc_devices(text: str, name: str) -> tuple[list[Dev], list[list[str]]]:
    """Devices of subckt NAME in a Magic netlist on their nets (terminals folded
    by base()), and the raw device lines (d g s b model params) by terminal."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ZicelError(f"no .subckt {name} in the R+C netlist")
    raw, devs = [], []
    for ln in m.group(0).splitlines()[1:]:
        t = ln.split()
        if not t or t[0][0] not in "xXmM" or len(t) < 6 or not t[5].startswith("sg13_hv_"):
            continue
        w = next((float(p[2:].rstrip("u")) for p in t[6:] if p.lower().startswith("w=")), None)
        if w is None:
            raise ZicelError(f"{name}: device line without w= in the R+C netlist: {ln}")
        typ = "nmos" if "nmos" in t[5] else "pmos"
        raw.append(t)
        devs.append((typ, w, base(t[1]), base(t[2]), base(t[3])))
    return _merged(devs), raw


def _refine(devs: list[Dev], colour: dict, table: dict) -> dict:
    """One round of colour refinement: a net's new colour is its old one and the
    multiset of (device, role, colours of the device's other nets) it touches."""
    sig = {n: [] for n in colour}
    for d in devs:
        a, b = d.sd
        sig[d.g].append(("g", d.type, d.w, tuple(sorted((colour[a], colour[b])))))
        sig[a].append(("sd", d.type, d.w, colour[d.g], colour[b]))
        sig[b].append(("sd", d.type, d.w, colour[d.g], colour[a]))
    return {n: table.setdefault((colour[n], tuple(sorted(sig[n]))), f"c{len(table)}") for n in colour}


def _stable(ga: list[Dev], gb: list[Dev], ca: dict, cb: dict) -> tuple[dict, dict]:
    while True:
        table: dict = {}
        na, nb = _refine(ga, ca, table), _refine(gb, cb, table)
        if len(set(na.values())) == len(set(ca.values())) and len(set(nb.values())) == len(set(cb.values())):
            return na, nb
        ca, cb = na, nb


def _check(ga: list[Dev], gb: list[Dev], m: dict) -> bool:
    want = Counter((d.type, d.w, m[d.g], tuple(sorted((m[d.sd[0]], m[d.sd[1]])))) for d in ga)
    have = Counter((d.type, d.w, d.g, d.sd) for d in gb)
    return want == have


def _match(ga, gb, ca, cb):
    ca, cb = _stable(ga, gb, ca, cb)
    if Counter(ca.values()) != Counter(cb.values()):
        return None
    classes: dict = {}
    for n, c in ca.items():
        classes.setdefault(c, []).append(n)
    open_ = sorted((sorted(v) for v in classes.values() if len(v) > 1), key=len)
    if not open_:
        inv = {c: n for n, c in cb.items()}
        m = {n: inv[c] for n, c in ca.items()}
        return m if _check(ga, gb, m) else None
    a = open_[0][0]
    for b in sorted(n for n, c in cb.items() if c == ca[a]):   # fix a = b, refine again
        fa, fb = dict(ca), dict(cb)
        fa[a] = fb[b] = f"fixed {a}"
        m = _match(ga, gb, fa, fb)
        if m:
            return m
    return None


def net_map(cell: Cell, rc_text: str) -> dict:
    """Table net -> extracted net (Magic's base name) for every net of CELL."""
    ga, (gb, _) = table_devices(cell), rc_devices(rc_text, cell.name)
    pins = set(cell.pins) | set(SUPPLIES)
    na = {n for d in ga for n in (d.g, *d.sd)}
    nb = {n for d in gb for n in (d.g, *d.sd)}
    ca = {n: (n if n in pins else "net") for n in na}
    cb = {n: (n if n in pins else "net") for n in nb}
    m = _match(ga, gb, ca, cb) if len(ga) == len(gb) and len(na) == len(nb) else None
    if m is None:
        raise ZicelError(f"{cell.name}: the R+C netlist's devices do not match the table's "
                         f"({len(gb)} merged devices on {len(nb)} nets against {len(ga)} on {len(na)}); "
                         f"run `zicel pex {cell.name}` and read build/pex/{cell.name}/netgen.txt")
    return m


def terminals(text: str, name: str, net: str) -> list[str]:
    """Every R+C node of extracted net NET in subckt NAME: the net's own name first (a
    port, or a node Magic left unsplit), then its terminals .t0 .. and inner nodes .n0 ..."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    found = {t for ln in m.group(0).splitlines()[1:] if ln[:1] in "xXmMrRcC"
             for t in ln.split()[1:5] if base(t) == net}
    if not found:
        raise ZicelError(f"{name}: no node of net {net} in the R+C netlist")
    return sorted(found, key=lambda t: (t != net, t))


def strike_terminal(cell: Cell, rc_text: str, net: str, high: bool, nmap: dict | None = None) -> tuple[str, str]:
    """The R+C node where a strike on table net NET is injected, and what it is.
    A node held high collects at a reverse-biased n+ diffusion (an NMOS drain or
    source on it), a node held low at a p+ one (PMOS): the first such device
    terminal; where the net has none, its first diffusion terminal of the other
    type (the current source of the model still applies there)."""
    nmap = nmap or net_map(cell, rc_text)
    target = nmap[net]
    _, raw = rc_devices(rc_text, cell.name)
    want = "nmos" if high else "pmos"
    found: dict = {"nmos": [], "pmos": []}
    for t in raw:
        typ = "nmos" if "nmos" in t[5] else "pmos"
        for term in (t[1], t[3]):
            if base(term) == target:
                found[typ].append((term, t[0]))
    for typ in (want, "pmos" if want == "nmos" else "nmos"):
        if found[typ]:
            term, dev = sorted(found[typ])[0]
            return term, f"{typ} diffusion of {dev}"
    raise ZicelError(f"{cell.name}: net {net} ({target}) has no diffusion terminal in the R+C netlist")
