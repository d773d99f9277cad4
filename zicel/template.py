"""The zicel row template: the one place where the row geometry is fixed.

Every view (layout, LEF, pin deck, template deck, OpenROAD tracks) reads these
numbers; reports/template.md explains the choice of height. Units are um,
origin at the cell's lower-left corner, VSS rail on y = 0, VDD rail on y = H.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

from . import tools

DBU = 0.001  # um per database unit (kit GDS grid is 5 nm; we stay on it)


@dataclass(frozen=True)
class Template:
    library: str = "zicel_hv"
    site: str = "zicel_hv_site"
    # Metal1 runs horizontally on the kit pitch; the row is a whole number of tracks.
    m1_pitch: float = 0.42
    m1_offset: float = 0.0
    tracks: int = 11
    # Metal2 runs vertically; the site width is one Metal2 pitch, tracks sit at
    # half a pitch so that a cell mirrored about Y keeps its pins on the grid.
    m2_pitch: float = 0.48
    m2_offset: float = 0.24
    site_width_m2: int = 1
    # Supply rails on Metal1, centred on the cell's top and bottom edges.
    rail_layer: str = "Metal1"
    rail_width: float = 0.44
    rail_keepout: float = 0.18          # M1.b: nothing else on Metal1 this close to a rail
    pin_layer: str = "Metal1"
    # Via1 landing used by the pin deck (kit tech LEF Via1_XX / Via1_XY).
    via1_size: float = 0.19
    via1_m1_enc: tuple = (0.05, 0.01)   # (along the wire, across the wire)
    # Device rows: N transistors above VSS, P transistors below VDD.
    n_activ_bottom: float = 0.40
    n_activ_top_max: float = 1.39
    p_activ_bottom_min: float = 2.81
    p_activ_top: float = 4.22
    gap_tracks: tuple = (4, 5, 6)       # Metal1 tracks between the rows, for gate pins and wires
    # Tracks 3 and 7 run over the rows' inner ends: usable where every strip they
    # pass belongs to a device no wider than these limits (M1.b 0.18 to the strip end).
    inner_tracks: tuple = (3, 7)
    inner_n_activ_top_max: float = 0.975
    inner_p_activ_bottom_min: float = 3.225
    # Wells and implants: one horizontal edge for each, across every cell.
    nwell_y: float = 2.10               # NWell from here to the top edge (continues into the next row)
    psd_y: float = 2.10                 # pSD from here to the top edge (PMOS half)
    psd_min: float = 0.31               # pSD.a / pSD.b: a TAP's hole around its N+ tie keeps this off the band's edges
    # ThickGateOx, DigiBnd, NWell and pSD run past the left and right cell edges by
    # this much (TGO.a 0.27 for Activ 0.15 from the edge of a lone cell); abutting
    # cells merge them.
    side_overhang: float = 0.27
    thickgateox: str = "cell box + side overhang"   # every device is 3.3 V
    digibnd: str = "cell box + side overhang"       # halves NW.c1/d1/e1/f1
    gate_length: float = 0.45           # Gat.a3 (NFET); PFET uses the same (Gat.a4 allows 0.40)
    gate_pitch: float = 0.83            # PCell pitch: contacted S/D (0.30) + 2 x Cnt.f gap + L
    first_sd_x: float = 0.15            # left edge of the first S/D diffusion (Act.b / 2 + margin)
    # Latch-up: LU.a / LU.b allow 20 um from any N+ or P+ Activ to a tie.
    lu_distance: float = 20.0
    tap_pitch_max: float = 36.0         # tap-to-tap in a row: every point within 18 um of a tie

    @property
    def height(self) -> float:
        return round(self.tracks * self.m1_pitch, 3)

    @property
    def site_width(self) -> float:
        return round(self.site_width_m2 * self.m2_pitch, 3)

    def m1_track_y(self, k: int) -> float:
        return round(self.m1_offset + k * self.m1_pitch, 3)

    def m2_track_x(self, k: int) -> float:
        return round(self.m2_offset + k * self.m2_pitch, 3)

    def m2_tracks(self, width: float) -> list[float]:
        n = int(round(width / self.m2_pitch))
        return [self.m2_track_x(k) for k in range(n)]

    def as_dict(self) -> dict:
        d = asdict(self)
        d["height"] = self.height
        d["site_width"] = self.site_width
        return d

    def lines(self) -> list[str]:
        t = self
        gy = ", ".join(f"{t.m1_track_y(k):.2f}" for k in t.gap_tracks)
        return [
            f"library        {t.library}",
            f"site           {t.site}  {t.site_width:.2f} x {t.height:.2f} um"
            f" (width = {t.site_width_m2} x Metal2 pitch {t.m2_pitch})",
            f"height         {t.tracks} Metal1 tracks x {t.m1_pitch} = {t.height:.2f} um",
            f"rails          {t.rail_layer}, width {t.rail_width} um, VSS at y=0, VDD at y={t.height:.2f};"
            f" keep-out {t.rail_keepout} um beyond each rail edge",
            f"pins           {t.pin_layer} (8/0 + 8/2 pin + 8/25 label); Metal1 tracks y = {t.m1_offset} + k*{t.m1_pitch},"
            f" Metal2 tracks x = {t.m2_offset} + k*{t.m2_pitch}; every signal pin holds >= 2 Via1 sites",
            f"gap tracks     y = {gy} um (between the device rows)",
            f"inner tracks   {', '.join(str(k) for k in t.inner_tracks)} (y = "
            f"{', '.join(f'{t.m1_track_y(k):.2f}' for k in t.inner_tracks)}) over N Activ ending <= "
            f"{t.inner_n_activ_top_max} / P Activ starting >= {t.inner_p_activ_bottom_min}",
            f"N row Activ    y {t.n_activ_bottom:.2f} .. <= {t.n_activ_top_max:.2f}",
            f"P row Activ    y >= {t.p_activ_bottom_min:.2f} .. {t.p_activ_top:.2f}",
            f"NWell          y {t.nwell_y:.2f} .. top edge (TAP too: the N+ tie sits in it)",
            f"pSD            y {t.psd_y:.2f} .. top edge (TAP: also around its P+ tie, with a hole around its N+ tie"
            f" kept {t.psd_min} um off the band's edges)",
            f"ThickGateOx    y 0 .. top edge, x -{t.side_overhang} .. width+{t.side_overhang}",
            f"DigiBnd        y 0 .. top edge, x -{t.side_overhang} .. width+{t.side_overhang}",
            f"side overhang  NWell, pSD, ThickGateOx, DigiBnd run {t.side_overhang} um past the left/right edges",
            f"gate length    {t.gate_length} um (sg13_hv_nmos / sg13_hv_pmos)",
            f"tap spacing    <= {t.tap_pitch_max} um tap to tap (LU.a / LU.b: {t.lu_distance} um to a tie)",
        ]


TEMPLATE = Template()


def template_json() -> Path:
    """build/template.json: the decks' only source of numbers (what `zicel template json` prints)."""
    path = tools.build("template.json")
    text = json.dumps(TEMPLATE.as_dict(), indent=1) + "\n"
    if not path.exists() or path.read_text() != text:
        tools.write_atomic(path, text)
    return path
