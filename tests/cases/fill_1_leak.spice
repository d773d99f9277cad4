* FILL_1 with a planted 1 GOhm path from VDD to VSS (tests/test_holdstate.py:
* the DC test must catch it). Written for the test, not extracted.
.subckt FILL_1 VDD VSS
R0 VDD VSS 1G
C0 VDD VSS 0.36f
.ends
