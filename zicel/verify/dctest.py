"""DC tests of the cells without logic, on their Magic R+C netlists (zicel pex).

Ties: the output while the tie sources (TIEHI) or sinks (TIELO) TIE_CURRENT
must stay within TIE_TOL of its rail. TIE_CURRENT is a stress, not a use: a
tie output only feeds gates (pA of leakage); 1 uA is some 10^5 of that. (At
10 uA TIEHI's H sat 46 mV below VDD at tt and 76 mV at ss: its PMOS gate is
held one threshold above VSS by the diode-connected NMOS.)
Taps and fills: the VDD current must stay at or below LEAK_MAX, i.e. the
VDD-VSS resistance of the extracted netlist at or above VDD / LEAK_MAX (a
short through a device, a bridge of resistors); the netlist's own
subcircuit must keep VDD and VSS as two ports (zicel pex checks that).

Each test is one short transient (the values are read at its end, DC reached)
at the corner given; results like zicel.verify.proof.run_all's.
"""
from __future__ import annotations

from pathlib import Path

from .. import corners, netlist, spice, tools
from ..cells import Cell
from ..corners import Corner
from ..errors import ZicelError
from . import extract

TIE_CURRENT = 1e-6     # A sourced by TIEHI's H, sunk by TIELO's L
TIE_TOL = 0.01         # of VDD
LEAK_MAX = 1e-9        # A from VDD in a tap or fill: VDD-VSS resistance >= VDD / 1 nA
T_END = 20e-9          # s: the transient that settles the operating point


def deck(cell: Cell, c: Corner, dut: Path) -> str:
    """The cell's netlist DUT between the supplies, the tie output loaded."""
    ports = netlist.ports(cell)
    lines = [f"* DC test of {cell.name}, corner {c.name}", spice.header(c).rstrip(),
             f".include {dut}", f"XDUT {' '.join(ports)} {cell.name}"]
    for pin in cell.outputs:
        if cell.logic[pin] == "1":       # source current out of H
            lines.append(f"ILOAD {pin} VSS DC {TIE_CURRENT:g}")
        elif cell.logic[pin] == "0":     # sink current into L
            lines.append(f"ILOAD VDD {pin} DC {TIE_CURRENT:g}")
        else:
            raise ZicelError(f"{cell.name}: output {pin} is not a constant; the DC test is for ties, taps, fills")
        lines.append(f".meas tran v_{pin.lower()} find v({pin}) at={T_END:.3e}")
    lines += [f".tran {T_END / 200:.3e} {T_END:.3e}", f".meas tran i_vdd find i(VDD) at={T_END:.3e}"]
    return "\n".join(lines) + "\n"


def check(cell: Cell, corner: str, dut: Path | None = None) -> dict:
    """-> {cell, corner, netlist, errors, levels: {pin: V}, i_vdd_A, r_vdd_vss_ohm}."""
    c = corners.corner(corner)
    if cell.inputs:
        raise ZicelError(f"{cell.name} has inputs: it gets the logic proof (zicel hold), not the DC test")
    dut = dut or extract.rc_path(cell.name)
    if not dut.exists():
        raise ZicelError(f"{dut} missing: run zicel pex {cell.name}")
    m = spice.run(deck(cell, c, dut), f"dc_{cell.name}_{c.name}", spice.workdir("dctest", cell.name))
    errors, levels = [], {}
    for pin in cell.outputs:
        v = m.get(f"v_{pin.lower()}")
        if v is None:
            raise ZicelError(f"{cell.name} {c.name}: no value of {pin} in the ngspice output (a broken bench)")
        levels[pin] = v
        rail = c.vdd if cell.logic[pin] == "1" else 0.0
        if abs(v - rail) > TIE_TOL * c.vdd:
            errors.append(f"{cell.name} {c.name}: {pin} {v:.4f} V with {TIE_CURRENT * 1e6:g} uA load,"
                          f" not within {TIE_TOL:.0%} of {rail:g} V")
    drawn = None
    if not cell.outputs:               # tap, fill: nothing may flow from VDD
        i = m.get("i_vdd")
        if i is None:
            raise ZicelError(f"{cell.name} {c.name}: no VDD current in the ngspice output (a broken bench)")
        drawn = -i   # i(VDD) < 0 when the source delivers current
        if abs(drawn) > LEAK_MAX:
            errors.append(f"{cell.name} {c.name}: {abs(drawn):.3g} A from VDD, limit {LEAK_MAX:g} A"
                          f" (VDD-VSS at least {c.vdd / LEAK_MAX:.3g} ohm); see {dut}")
    return {"cell": cell.name, "corner": c.name, "netlist": "rc", "errors": errors, "levels": levels,
            "i_vdd_A": drawn, "r_vdd_vss_ohm": None if not drawn else c.vdd / abs(drawn)}


def run_all(cell_list: list[Cell], corner: str, say=lambda *_: None) -> list[dict]:
    def progress(cell, r):
        what = ", ".join(f"{p} {v:.4f} V" for p, v in r["levels"].items() if v is not None) or \
            f"I(VDD) {abs(r['i_vdd_A']):.3g} A"
        say(f"  {cell.name:14s} {corner} dc    {what} " + ("pass" if not r["errors"] else "FAIL " + r["errors"][0]))
    return tools.parallel(lambda cell: check(cell, corner), cell_list, progress)
