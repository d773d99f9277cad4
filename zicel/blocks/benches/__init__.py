"""What is particular to each block: its timing figures (OpenSTA at the block corners), its
transistor-level run (ngspice) and its report sections. One module per kind of block in this
package registers a Bench for the blocks it serves (`@register("muller8")`); zicel.blocks.flow
runs the shared steps (OpenROAD, GDS, kit DRC / LVS, pin deck, iverilog, picture) and then the
block's bench. A new block: its folder blocks/NAME/ (NAME.v, NAME.sdc, NAME_tb.v) and a bench here.

A bench is a class with
  about                    one sentence for the report: what the block is
  sta(run, name, src, text, corner) -> dict    at least {"warnings": [...], "errors": [...]}
                           (errors: what the bench requires of the figures and did not get)
  spice(run, name, masters) -> dict            at least {"pass": bool, "why": str}
  report(r) -> list[str]   the block's own report sections (markdown lines)
"""
from __future__ import annotations

import importlib
import pkgutil

from ...errors import ZicelError

BENCHES: dict = {}


def register(*blocks: str):
    def deco(cls):
        for b in blocks:
            BENCHES[b] = cls()
        return cls
    return deco


def get(name: str):
    """The bench registered for block NAME (every module of this package is imported first)."""
    for m in pkgutil.iter_modules(__path__):
        importlib.import_module(f"{__name__}.{m.name}")
    if name not in BENCHES:
        raise ZicelError(f"block {name!r} has no bench: add a module to zicel/blocks/benches/ that registers it"
                         f" (benches: {', '.join(sorted(BENCHES)) or 'none'})")
    return BENCHES[name]
