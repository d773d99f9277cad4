"""Constants of the metastability bench, search, fit and MTBF terms (reasons beside each)."""
from __future__ import annotations




# --- bench constants ----------------------------------------------------------------
EDGE = 100e-12          # s, ideal source edge before the two driver inverters
T_PRE = 0.1e-9          # s, defining vector -> memory state
T0 = 1.2e-9             # s, X changes (the race starts)
SETTLE = {"tt": 6e-9, "ss": 12e-9, "ff": 5e-9}   # s after T0 (doubled while a probe is unsettled)
SETTLE_MAX = 64e-9
FANOUT = 4
GND = "0"               # VSS of every instance: ground itself, no 0 V source (see deck())
RES_LEVEL = 0.9         # resolved: the balance node's last crossing of 90 % of VDD (10 % when it falls)
NOFLIP_GUARD = 1e-9     # s after Y from which the balance node back at its kept rail ends the run
OPTIONS = {"reltol": 1e-6, "abstol": 1e-15, "vntol": 1e-9, "chgtol": 1e-18}
TMAX = 10e-12           # s, maximum time step (20 ps: t_res of C2_CMA_INV tt jitters by 10-20 ps near 1e-16 s)
BRACKET = (-0.5e-9, 2.0e-9)   # s, starting skew bracket (Y - X at the sources)
PREC = 1e-19            # s, final bracket width
GUIDE_BELOW = 1e-12     # s, bracket width from which the probes are placed by predict()
MIN_TMAX = TMAX / 4     # the maximum step is halved while the outcome is not monotone, down to this
# a probe that ngspice aborts is run once more with more Newton iterations for its operating point
# (default itl1 = 100: with mismatch draws, 6 of 20 C2_CVB_INV samples at tt found no operating point,
# gmin and source stepping failing at the driver inverters; with 1000 they do, and finish)
OP_RETRY = {"itl1": 1000}
# first stage: the same bracketing with loose options (about 15x cheaper per probe)
# down to COARSE_PREC; the tight stage starts from that bracket widened by COARSE_MARGIN
COARSE_OPTIONS = {"reltol": 1e-4, "abstol": 1e-13, "vntol": 1e-7}
COARSE_PREC = 1e-12
COARSE_MARGIN = 5e-12
DECADES = (-18.0, -10.0)      # sweep: log10 of the distance from the balance point
PER_DECADE = 2
FIT_MIN = 5
FIT_R2 = 0.999
FIT_RESID = 0.1         # max |residual| in units of tau
# MTBF example (3.3 V domain handshake): settling time, sampling and data rates
T_S = 5e-9
F_C = 100e6
F_D = 10e6
V_E_FRACTION = 0.3      # the paper's ~0.3 V at 1 V

KIT_LATCH = "sg13g2_dlhq_1"
KIT_INV = "sg13g2_inv_1"
NOT_PORTABLE = "not portable: SG13G2 has no low-Vt thick-oxide device"

