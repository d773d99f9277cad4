"""`zicel montecarlo CELL|all [--corner ss,ff] [--samples N] [--seed S] [--tau-samples M]`
(zicel.montecarlo): every state-holding cell under device mismatch, after the logic proof
(zicel.verify.proof) and tau (zicel.metastability), whose benches it reuses.

Models: the kit's mismatch sections (cornerMOShv.lib: mos_ss_mismatch, mos_ff_mismatch,
mos_tt_mismatch; zicel.corners.mismatch). Each device instance of the deck evaluates the
kit's agauss() expressions of its own (sg13g2_moshv_mod_mismatch.lib: delvto, factuo, w,
l; one sigma = sg13g2_moshv_mismatch.lib's constant / sqrt(m W L / um^2)) from ngspice's
random generator, seeded per sample by `.option seed=S`. Measured here (walk.draws(), from
`listing expand` of each sample's own deck): every device of a cell gets its own value, the
same seed gives the same values again, another seed other values, and delvto / sigma has a
mean of about 0 and a sigma of about 1 over devices and samples (reports/montecarlo.md). The
coarse and tight options of the tau bench draw the same values for one seed (the draws
follow the netlist, not the options: measured on a two-device deck).

Walk (walk.py): the logic proof's walk and bench on the cell's Magic R+C netlist, one seed
per sample, the leakage stress toward VSS in even seeds and VDD in odd ones. A sample fails
'did not switch' (Q not at its new rail SETTLE after the edge of a step that must change it)
or 'did not hold' (any other Q sample off the logic's rail); an aborted simulation raises.
Margins per cell and corner: the worst level of Q from its rail (limit RAIL_TOL of VDD) and
the worst switching delay (limit SETTLE), each with the seed of the sample, and the mean and
sigma of the delay over the samples; the nominal walk (no mismatch, both leakage directions)
beside them. Samples are cached in build/montecarlo/CELL_mc_CORNER/ by the deck's content.

tau spread (spread.py): zicel.metastability.measure per sample (Bench.seed) at tt for one
cell per topology, with the CI settings of tests/test_tau.py.

Report (report.py): `zicel montecarlo all` -> reports/montecarlo.md.
"""
