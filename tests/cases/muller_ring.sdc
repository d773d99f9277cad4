# Muller ring of muller_ring.v: the handshake loops are real; cut each one on
# purpose (the cut is chosen, not guessed by OpenSTA):
#   c0 B->Q  cuts q0 -> c1 -> q1 -> u1 -> c0      (stages 0/1 backward loop)
#   c1 B->Q  cuts q1 -> c2 -> q2 -> u2 -> c1      (stages 1/2)
#   c2 B->Q  cuts q2 -> cen -> c0 -> q0 -> u0 -> c2 (stages 2/0)
#   cen A->Q cuts the forward ring q0 -> c1 -> c2 -> cen -> c0
# What stays: en -> cen -> c0 -> c1 -> c2 and q0 -> ob -> out.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports en]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.2 [get_ports en]
set_load 0.01 [get_ports out]
set_disable_timing -from B -to Q [get_cells c0]
set_disable_timing -from B -to Q [get_cells c1]
set_disable_timing -from B -to Q [get_cells c2]
set_disable_timing -from A -to Q [get_cells cen]
