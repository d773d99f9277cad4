"""Soft errors (`zicel seu`): the critical charge Qcrit of every internal node and
output of a state-holding cell, in each of its memory states, on its Magic R+C
netlist.

    nodes     memory states (zicel.logic), table nets found in the R+C netlist
    bench     level run (walk into the state) and strike probes (.ic start), cached
    search    Qcrit of one node by bracketing and bisection to 1 %
    measure   Qcrit of every net in every memory state of a cell, the weakest, result files
    command   `zicel seu CELL|all`
    report    reports/seu.md (`zicel seu all`), the sensitivity run, C2_DICE_INV's cost

A strike is the reference paper's double-exponential current (config.TAU_A,
TAU_B) on one R+C node of the net, with the polarity that can flip it: out of a
net held high (the electrons a struck n+ drain collects), into a net held low
(holes at a p+ drain). A flip: an output ends more than VDD/2 from the rail it
held and has settled there (not returning). Results: build/seu/CELL_CORNER[_tauS].json.
"""
