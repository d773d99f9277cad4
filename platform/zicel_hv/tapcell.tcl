# Well taps: the cells are tapless. A TAP at both ends of every row and in between at most
# 36 um apart (template tap_pitch_max; LU.a / LU.b: 20 um to a tie). tapcell's -distance is
# half the in-row pitch: its checkerboard shifts every other row by -distance.
tapcell -tapcell_master TAP -endcap_master TAP -distance 18
