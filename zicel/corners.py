"""Every process / voltage / temperature corner of the project, in one table:
the benches, the logic proof, the Liberty, tau, the blocks and the studies all
take their corners from here.

CORNERS: the library's corners (thick-oxide models, cornerMOShv.lib). The
Liberty file of a corner is named after it (Corner.lib_name): tt_3p30V_25C.
KIT: the kit's 1.2 V sg13g2_stdcell corners (cornerMOSlv.lib), for the benches
that put a kit cell beside ours (compare, tau's kit latch).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from .errors import ZicelError

HV_MODELS = "cornerMOShv.lib"
LV_MODELS = "cornerMOSlv.lib"


@dataclass(frozen=True)
class Corner:
    name: str          # the key everyone uses: --corner NAME
    section: str       # model section of the model file
    vdd: float
    temp: float
    models: str = HV_MODELS

    @property
    def lib_name(self) -> str:
        """tt_3p30V_25C: process, voltage, temperature (m for minus)."""
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.section.split('_', 1)[1]}_{self.vdd:.2f}V_{t}C".replace(".", "p")


CORNERS = {c.name: c for c in (
    Corner("tt", "mos_tt", 3.3, 25.0),
    Corner("ss", "mos_ss", 3.0, 125.0),
    Corner("ff", "mos_ff", 3.6, -40.0),
    Corner("tt_m40", "mos_tt", 3.3, -40.0),
    Corner("tt_125", "mos_tt", 3.3, 125.0),
    Corner("fs", "mos_fs", 3.3, 25.0),
    Corner("sf", "mos_sf", 3.3, 25.0),
)}
SIGNOFF = ("tt", "ss", "ff")     # the corners of the logic proof, tau and the blocks' simulations
# every process section of cornerMOShv.lib, for the studies that sweep them all
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KIT = {c.name: c for c in (
    Corner("tt", "mos_tt", 1.2, 25.0, LV_MODELS),
    Corner("ss", "mos_ss", 1.08, 125.0, LV_MODELS),
    Corner("ff", "mos_ff", 1.32, -40.0, LV_MODELS),     # the kit's sg13g2_stdcell_fast_1p32V_m40C
)}


def mismatch(c: Corner) -> Corner:
    """C with its model section's mismatch twin (mos_ss -> mos_ss_mismatch, in the same model
    file): every device instance draws its own delvto, factuo, w and l (agauss in the kit's
    sg13g2_mos*_mod_mismatch.lib), from the random seed of the deck (`.option seed=N`)."""
    return replace(c, section=f"{c.section}_mismatch")


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise ZicelError(f"unknown corner {name!r}; use one of {', '.join(CORNERS)}")
    return CORNERS[name]
