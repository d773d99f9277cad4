"""Configuration of the characterisation: corners' Liberty files, axes, thresholds,
settling windows, precision, the tolerances of its checks (each with its reason)."""
from __future__ import annotations

import math
from pathlib import Path

from .. import cells as cells_mod
from .. import corners, tools
from ..cells import Cell

LIB_DIR = tools.ROOT / "lib"
LIBRARY = "zicel_hv"
# ns, 20-80 %, every cell. 1.4 ns between 1 and 2: at slow edges a cell's delay falls ever faster
# as the slew grows (C2_CVB_INV at fs, 17.7 fF: 229, 151, 16 ps at 1, 1.4, 2 ns), and with only the
# 1 and 2 ns points the tables' bilinear interpolation missed it by up to 11 % (tt_125, fs)
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.4, 2.0)
LOADS_X1 = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)  # pF for drive 1; x drive for stronger cells
X1_PMOS_W = 1.41          # um of output PMOS that counts as drive 1 (INV_1's full P row)
MAX_TRANSITION = 2.0      # ns, every output: the largest slew of the table axis
SLEW_LO, SLEW_HI, MID = 0.2, 0.8, 0.5
SPICE_OPTIONS = "reltol=1e-3 trtol=0.5 chgtol=5e-16"   # see the package docstring: measured against a reference
TSTEP = 0.2e-9            # s, maximum time step of the timing and pin-capacitance decks
T0 = 0.2e-9               # s before the first step
# The unmeasured steps that switch no output (the holds a C-element walks through between
# its arcs, about half of all steps): a slow edge and a short window. Measured on
# C2_CMA_INV at 20 fF: 49 timepoints per such step with a 20 ps edge and 1 ns after it,
# 35 with a 1 ns edge and 0.3 ns after it (the nodes follow a slow edge, so little is
# left to settle, and ngspice restarts from a tiny step after each ramp corner).
WALK_SLEW = 1.0           # ns, 20-80 %
WALK_SETTLE = 0.3e-9      # s after the ramp
SETTLE0 = 1.0e-9          # s after the ramp, plus SETTLE_PER_PF * load / drive
SETTLE_PER_PF = 40e-9     # s per pF per drive unit (x3, x9 windows on retry)
SETTLED = 0.02            # output within 2 % of its rail at the end of each step
PINCAP_SLEW = 1.0         # ns, slow edge of the charge method
PINCAP_LOAD = 0.01        # pF on each output during the pin-capacitance bench
PINCAP_R = 20e3           # ohm, the cross-check drives the pin through this
PINCAP_EDGE = 0.01        # ns, the cross-check's step
# Both methods integrate the charge of the same full transition (gate and Miller charge
# do not depend on the edge rate once the output has switched): they differ by the
# integration error of the simulator settings alone, at most the library settings'
# worst energy (charge) error against the reference, 0.92 % (lib --accuracy,
# reports/characterisation.md), in each of the two runs: 2 x 0.92 % -> 2 %.
PINCAP_AGREE = 0.02
# leakage DC: tight tolerances; itl1 lets Newton converge from the nodesets, not via
# gmin stepping, which forgets them (and then found the other state of C2_CVB_STD)
DC_ABSTOL = 1e-15         # A: DC currents are resolved to this; a smaller supply current is written as 0
DC_OPTIONS = f"reltol=1e-6 abstol={DC_ABSTOL:g} itl1=1000"
LEAK_WALK = 10e-9         # s per state of the leakage bench's walk (its nodes seed the DC states)
# The walk only seeds the DC solves; it keeps the settings they were validated from (the
# timing settings until issue 17): seeded by a walk at SPICE_OPTIONS, C4_CMA_INV's
# !A&B&!C&D&!Q at ff solved to Q = 1 from every start, seeded by this one to its state.
LEAK_WALK_OPTIONS = "reltol=1e-3 trtol=1 chgtol=1e-16"
SIGFIG = 5
# A re-simulated point against the table: the table's bilinear interpolation error
# (worst 5.54 % at the grid-cell centres of the accuracy cells, since the 1.4 ns slew point)
# plus the library settings' error against the reference (worst 2.01 %: the 1 fF transition
# of INV_1 Af_Yr at a 2 ns slew; the two benches' time grids need not share it), both measured
# by `zicel lib --accuracy` (reports/characterisation.md): 7.55 % -> 8 %.
RESIM_TOL = 0.08
RESIM_SEED = 5             # the off-grid points of resim_check (zicel lib and the tests draw the same)


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"{LIBRARY}_{corners.corner(corner).lib_name}.lib"


def record_path(corner: str, record: Path | None = None) -> Path:
    """RECORD/<corner>.json (default build/lib/): the tables, keys and statistics of a corner's
    last regeneration (writer.record_run)."""
    return (record or tools.BUILD / "lib") / f"{corner}.json"


def drive(cell: Cell) -> int:
    """Drive unit: output PMOS width / INV_1's, rounded to a power of two (>= 1)."""
    w = sum(d.w for d in cell.devices if d.type == "pmos" and (d.d in cell.outputs or d.s in cell.outputs))
    x = max(1.0, w / X1_PMOS_W)
    return 2 ** round(math.log2(x))


def loads(cell: Cell) -> tuple:
    k = drive(cell)
    return tuple(round(c * k, 6) for c in LOADS_X1)


def lib_cells() -> list[Cell]:
    return [cells_mod.get(n) for n in cells_mod.names()]
# The cells CI re-simulates cold at every corner on every run, whatever their keys, and whose
# groups must come out byte-equal to the committed ones: one cell of every family (cells.FAMILIES),
# the one whose benches cost the least ngspice CPU (reports/characterisation.md, the cold list's
# cost). The list is fixed: the same on every run.
COLD = {
    "c2": "C2_CMA_STD", "c2_variant": "C2_ASYM_INV", "c3": "C3_CSU_INV", "c4": "C4_CSU_INV", "dice": "C2_DICE_INV",
    "mutex": "MUTEX", "latch": "LATCH", "delay": "DLY2", "gate": "INV_1", "tie": "TIEHI", "tap": "TAP",
    "fill": "FILL_1",
}
