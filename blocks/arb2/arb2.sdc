# arb2 timing constraints (OpenSTA / OpenROAD).
#
# Self-timed: a virtual clock only gives the ports a reference so that paths are
# reported (report_checks -unconstrained), read by zicel/blocks/benches/arb2.py.
create_clock -name vclk -period 100
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# Loops: each MUTEX request is held by its own served signal,
#   x_i -> MUTEX -> G_i -> AND2 -> g_i -> C2_CSU_INV -> k_i -> ASYMR B->Q -> x_i.
# Cut on purpose at the hold arc B->Q of hx1 / hx2 (k_i only keeps x_i high; x_i rises with r_i).
foreach h {hx1 hx2} { set_disable_timing -from B -to Q [get_cells $h] }
