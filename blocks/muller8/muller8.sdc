# muller8 timing constraints (OpenSTA / OpenROAD).
#
# A self-timed pipeline has no clock.  A virtual clock only gives the ports a
# reference so that paths are reported; the interesting numbers are path
# delays, read with `report_checks -unconstrained`.
create_clock -name vclk -period 100
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# Handshake loops.  Every stage k closes a loop with its successor j:
#   c_k -A->Q of s_j-> c_j -> INV -> reset gate (RSTN A/B->Q) -> B->Q of s_k -> c_k
# These are real loops: a timing graph cannot hold them, so one arc per loop
# is cut here ON PURPOSE: the acknowledge arc of every stage (B->Q, and C->Q
# of the C3 join).  What remains are the request (forward) paths
# req_in -> entry gate -> stages -> req_out.  Each handshake cycle (forward
# arc of one stage plus the acknowledge of the other, rising and falling) is
# summed per stage pair by zicel.blocks from OpenSTA's arc delays
# (reports/block.md).
set two_input_stages {s1 s2a s3a s4a s2b s3b s4b s6 s7 s8}
set join_stage s5
foreach s $two_input_stages { set_disable_timing -from B -to Q [get_cells $s] }
set_disable_timing -from C -to Q [get_cells $join_stage]
