# fifo8 timing constraints (OpenSTA / OpenROAD).
#
# Self-timed: a virtual clock only gives the ports a reference so that paths
# are reported; the figures are arc and path delays (report_dcalc, report_checks
# -unconstrained), read by zicel/blocks/benches/fifo8.py.
create_clock -name vclk -period 100
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# Handshake loops: stage k and its successor close the loop
#   c_k -> DLY2 / AND2 -> s_{k+1} A->Q -> c_{k+1} -> INV_2 -> n_{k+1} -> s_k B->Q -> c_k.
# One arc per loop is cut on purpose: the acknowledge arc B->Q of every stage.
# What remains: the request path req_in -> req_out and the data path din -> dout.
foreach s {s1 s2 s3 s4 s5 s6 s7 s8} { set_disable_timing -from B -to Q [get_cells $s] }
