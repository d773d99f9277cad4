"""`zicel lib`: NLDM Liberty of every cell from ngspice runs on the extracted
(Magic R+C) netlists; `zicel sta`: OpenSTA reads the result.

    write_lib(corner)          -> lib/zicel_hv_<corner name>.lib (committed), keyed by content
    lib_check(corner)          -> CI's check of a committed lib (keys, changed cells, cold list, text)
    resim_check(corner, seed)  -> error lines (every arc of every cell re-simulated off-grid)
    sta()                      -> error lines (OpenSTA on each lib + tests/cases/muller_ring.v)

The package (zicel.characterise), one module per stage:
  config     axes, thresholds, settling windows, precision, tolerances, the cold list (here)
  keys       the key of every deck and of every cell at a corner; the key lines
  bench      decks, jobs, the registry of benches and the pool that runs them
  timing, leakage, pincap   the benches; each registers itself (bench.register)
  reader     a Liberty written here read back: its tables, its groups and key lines
  writer     the Liberty text, deterministic, numbers to SIGFIG digits; which cells to
             simulate (plan) and the file regenerated from the tables (regenerate)
  checks     the written Liberty checked: arcs re-simulated off the grid, pin caps, lib_check
  sta        OpenSTA reads every Liberty with a Muller ring
  accuracy   the simulator settings and the tables' interpolation against a reference
  report     reports/characterisation.md
  compare    our cells beside the kit's on one bench (reports/compare.md)
Arcs, sensitising states, statetables and leakage states come from zicel.logic.

Measurement conventions (also in each lib's header comment):
  delay 50 % in -> 50 % out; transition 20-80 %, input slews given 20-80 %
  (the ideal PWL ramp runs 0-100 % in slew / 0.6); internal energy from the
  VDD source over the step window, minus C_load * VDD^2 on a rising output
  (the energy that ends up in / passes through the load, which the tool books
  as switching power); pin capacitance = charge drawn from an ideal source
  during a slow (1 ns) edge / VDD, cross-checked by the charge through PINCAP_R
  from a fast step (a second copy, the same states); leakage = VDD *
  the DC supply current in each reachable state (C-only netlist).

Simulator settings (SPICE_OPTIONS, TSTEP) are checked against a tight
reference by accuracy() (reports/characterisation.md). ngspice's truncation-error
control allows trtol x reltol x max(|q|, chgtol) per charge: the default chgtol
(1e-14 C) hides the fF nodes of these cells, so chgtol is lowered (5e-16) and
trtol (0.5) shares the tightening. The corner at the middle of each measured ramp
(timing) puts a timepoint at the input's 50 % crossing, which took most of the
delay error at slow slews. Measured with this package's decks (accuracy set plus
C4_CSU_INV and C2_CVB_INV_4, tt; worst delay / transition / energy against the
reference, and ngspice iterations x devices): trtol 1 chgtol 1e-16 (the setting
until issue 17) 2.43 / 3.07 / 1.74 %, 3.07 M; trtol 0.7 chgtol 1e-16 1.66 / 2.14 /
1.78 %, 3.42 M; trtol 0.5 chgtol 5e-16 1.40 / 2.01 / 1.64 %, 2.86 M; trtol 0.7
chgtol 5e-16 2.15 / 4.00 / 1.47 %, 2.61 M. Without the middle corner (trtol 1,
chgtol 1e-16) the delay missed by 7.45 %. Looser control (trtol 3 or 7, chgtol
1e-15, Gear) saved up to half the timepoints but missed transitions by 5.5-131 %;
a larger maximum step (0.5, 1 ns) saved under 10 % and missed energies by up to 11 %.
"""
# the benches register themselves in bench.BENCHES when imported
from . import leakage, pincap, timing  # noqa: E402,F401
