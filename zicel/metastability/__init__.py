"""`zicel tau` (zicel.metastability): metastability resolution time constant tau and the MTBF terms of
the paper's equation (1), by bisection on the extracted (R+C) netlist.

    MTBF = exp(t_s / tau) / (t_w * f_c * f_d)

Bench (deck()): the DUT's Magic R+C netlist (build/pex/CELL/CELL_rc.spice,
made by `zicel pex` and extracted here if missing); every input is driven from
an ideal PWL source (EDGE) through two INV_1 of the library (their R+C
netlist), so the DUT sees real edges; the state output Q drives four INV_1
(FO4). The kit latch sg13g2_dlhq_1 runs on the same bench with the kit's
schematic netlist, sg13g2_inv_1 drivers / loads and the sg13_lv models.

Race (scenario()): found from the table's `logic`: a memory state (Q = q0)
and two inputs X, Y such that X alone makes Q flip (set) and Y, changing
after X, takes the set away again (preferably into a hold vector), while Y
first keeps Q = q0. For a two-input C-element: A = 0, B = 1, Q = 0; A rises
at T0, B falls at T0 + skew. Small skew: Q stays 0; large skew: Q rises.
The kit latch: D = 0, GATE = 1 (transparent), D rises, GATE closes.
A hold memory state is entered from a defining vector at T_PRE (the DC
operating point is taken there), the race starts at T0.

Balance (coarse() then bisect()): the skew at which Q balances, bracketed
by parallel batches of K probes. A coarse stage with loose options
(COARSE_OPTIONS, ~15x cheaper per probe) brackets it to COARSE_PREC; the
tight stage starts from that bracket widened by COARSE_MARGIN (both ends
re-simulated with the tight options; widened x10 if they disagree). Plain
round: K skews evenly inside the bracket narrow it K+1-fold. Below
GUIDE_BELOW the probes are placed by the resolution law instead (predict():
the s* that makes t_res of the nearest flip-side probes linear in
ln(s - s*), probes at s* +- delta, +- 3 delta ...); the bracket, not the
model, is the result, so a poor prediction costs a round, never accuracy.
Stop when the bracket is <= PREC (1e-19 s; the issue asks 1e-18 s). Each
probe's outcome is the balance node's side at the end (the run stops as soon
as it is within 5 % of the flipped rail; a probe not within 10 % of a rail at
tstop is rerun with twice the settling time). A probe whose transient ngspice
ended early ("Timestep too small": neither tstop nor a stop condition
reached; ngspice's own aborts are first run once more with OP_RETRY's Newton
iterations for the operating point) has no outcome: it raises SimFailed (its
end state once read as "kept" and failed the option check). Monotone: no kept skew above
the bracket; where the outcome is not (the simulator's noise near the
balance: C3_CSU_INV at ss kept at a skew 4.4e-19 s above one that flipped
with max step 10 ps; monotone with 5 ps), or where a probe failed, the tight
stage runs again with the maximum step halved, down to MIN_TMAX; a bench
still not monotone is reported below the acceptance, one still failing is an error.

Balance node (balance_node()): the node whose escape is timed. Q itself in
STD cells (Q is in the storage loop); in INV cells and the kit latch the
input of Q's output inverter (the paper's P): the loop is isolated from Q
there, and Q = NOT(P) need not hover near VDD/2. Measured on C2_CMA_INV at
tt: P hovers at 1.32 V for up to 2.5 ns while Q creeps from 0.5 V to 2.97 V
(its DC level for that P), so Q's VDD/2 crossing came ~0.5 ns after the race
at any d, and Q's 90 % crossing followed Q's creep, not P's escape (the
slope of that t_res fell from 96 ps to 64 ps per e-fold of d as d went from
1e-13 s to 1e-18 s; timed on P the slope is 130 ps over 1e-16 .. 3e-11 s;
measured during development with max step 20 ps).

Sweep: skews at log-spaced distances d above the balance point (on the side
where Q flips; grid points already covered by a flip-side bisection probe
reuse it); resolution time t_res = the balance node's last crossing of 90 %
of VDD (10 % when it falls) minus the later input's VDD/2 crossing (both at
the DUT pins). Not its VDD/2 crossing: the metastable level can lie on
either side of VDD/2 (P's 1.32 V above), so the last VDD/2 crossing can come
on the way into the hover. The 90 % level adds a constant (the node's last
10 % of swing) to t_res: tau is the same, the intercept (hence g_tv and t_w)
refers to the node reaching a valid level.

Fit (fit()): t_res = c - tau * ln(d / 1 s) over the widest contiguous run of
points (>= FIT_MIN points) with R^2 >= FIT_R2 and every residual <=
FIT_RESID * tau: below the numerical floor (d ~ 1e-20 s) t_res stops
growing, above ~1e-12 s the normal propagation delay takes over; both ends
fall out of the run.

Terms (terms()):
    tau   the slope (s)
    v_e   escape voltage: the paper's ~0.3 V at 1 V, i.e. 0.3 * VDD (the
          circuit's trip points and swing scale with the supply)
    g_tv  voltage-time gain of the balance node, V/s: the initial imbalance
          dV0 = g_tv * d that resolves to v_e in t_res = tau ln(v_e / dV0);
          from the fit, g_tv = v_e * exp(-c / tau)
    t_w   the window of skew (both sides of the balance point) that fails at
          t_s = 0: 2 v_e / g_tv = 2 exp(c / tau) (s). Equation (1) prints
          t_w = g_tv / (2 v_e), a time only if g_tv is read as its inverse
          (s/V); we keep g_tv in V/s as Table I does and t_w as a time.
    MTBF  for the example T_S, F_C, F_D below (t_s counted from the later
          input's VDD/2 crossing, like t_res).

Simulator options (OPTIONS): reltol 1e-6, abstol 1e-15 A, vntol 1e-9 V,
chgtol 1e-18 C, maximum step TMAX; check_options() repeats the measurement
with TMAX / 2 and with reltol / 10 (reports/tau.md records the differences).
With a 0 V source for VSS, reltol 1e-8 or abstol 1e-17 stopped ngspice with
"timestep too small" at the first source corner (why VSS is ground: deck()).

Cache: every probe is a JSON in build/tau/points/CELL_CORNER[TAG]/KEY.json,
KEY = sha256 of the full deck text (cell, corner, netlists, skew, options,
stop time, and the content key of the kit's models and ngspice, zicel.kit.models_key); a measurement in build/tau/CELL_CORNER[TAG].json. A tagged
measurement (the option check, the tests) has its own probe cache. Decks and logs of a
probe go to build/sim/tau/CELL_CORNER[TAG]/ (concurrent measurements of one cell
run the same coarse decks) and are deleted after a clean run.
"""
