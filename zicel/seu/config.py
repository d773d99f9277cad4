"""Constants of the soft-error bench and search (reasons beside each)."""
from __future__ import annotations

# --- the strike: I(t) = Ipeak (exp(-t/TAU_A) - exp(-t/TAU_B)), Ipeak = Q / (TAU_A - TAU_B)
# (the reference paper's equation (1), Messenger's double exponential). TAU_A is the
# junction's collection time constant, TAU_B the ion track's establishment time.
# No heavy-ion or laser data exist for these thick-oxide devices; the values are the
# ones commonly taken for bulk junctions of the 0.25-0.35 um generations that this
# 3.3 V device resembles (L 0.45 um, lightly doped wells: collection by drift and
# diffusion over a few hundred ps), and the sensitivity run (zicel seu --taus
# half,double) measures how much Qcrit moves when both are halved or doubled.
TAU_A = 200e-12         # s, collection (decay)
TAU_B = 50e-12          # s, track establishment (rise)
TAU_SCALES = {"nominal": 1.0, "half": 0.5, "double": 2.0}

# --- the bench --------------------------------------------------------------------
EDGE = 100e-12          # s, input edge (ideal PWL source on the pin)
T_STEP = 2e-9           # s each vector of the path into the memory state is held: the
                        # slowest state-holding cell switches in 0.83 ns (LATCH, ss, R+C)
T_SETTLE = 1e-9         # s after the last vector before the strike
T_IC = 0.2e-9           # s from the start at the levels (.ic) to the strike
T_PRE = 20e-12          # s before the strike: the levels checked (two maximum steps)
WINDOW = 3e-9           # s watched after the strike (times the tau scale when > 1): the
                        # strike's current is spent (5 TAU_A = 1 ns) and the cell has had
                        # 2 ns (5 of its slowest delays) to restore or to flip; doubled (up
WINDOW_MAX = 24e-9      # to WINDOW_MAX) while an output is not within RAIL_TOL of a rail
START_TOL = 0.01        # every net within 1 % of VDD of its walked-in level at the strike:
                        # the .ic start is the state (measured: < 0.1 mV on C2_CSU_INV tt)
RAIL_TOL = 0.10         # an output within 10 % of VDD of a rail has settled there
FANOUT = 4              # Q drives FO4 of INV_1 (every bench of the library)
TMAX = 10e-12           # s, maximum step: TAU_B / 5 (measured on C2_CSU_INV tt, P in !A&B&Q:
                        # Qcrit 86.5 fC at 5 ps, 87.0 fC at 20 ps)
# simulator settings (options, maximum step), tried in turn where ngspice aborts ("Timestep
# too small": a 1 pC strike on a stack node of C2_CMA_STD tt at reltol 1e-4 gear; one on
# C2_CMA_INV_4 tt, !A&B&!Q, with every option at 10 ps, finished by reltol 1e-3 gear at 5 ps);
# the verdict is the flip
SETTINGS = (("reltol=1e-4 method=gear", TMAX), ("reltol=1e-4 method=trap", TMAX),
            ("reltol=1e-3 method=gear", TMAX), ("reltol=1e-3 method=gear", TMAX / 2))

# --- the search ---------------------------------------------------------------------
Q_START = 80e-15        # C, first probe without a guess (Qcrit of C2_CSU_INV tt: 65-215 fC)
Q_FACTOR = 4.0          # bracket growth per probe until one keeps and one flips
PREC = 0.01             # final bracket hi / lo - 1: Qcrit to 1 %
# no flip up to Q_MAX: the node cannot upset the cell. 1 pC is what an ion of LET 100
# MeV cm2/mg (the top of the usual heavy-ion test range) frees in 1 um of silicon
# (10.3 fC/um per MeV cm2/mg).
Q_MAX = 1e-12
Q_MIN = 1e-17           # C: a flip from less than 0.01 fC means the state does not hold
