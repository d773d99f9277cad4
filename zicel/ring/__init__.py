"""Muller rings read through a divider chain (issue 14; the method of Deeg et al., ref. 002, eq. 4 and 5).

One ring per C-element topology (CMA, CSU, CVB, CMO): five C2_<T>_INV stages with
inverters on the reverse links, two tokens (the fastest steady state: design.py says
why), reset gates that put the ring in a known two-token state, a tap inverter, and a
four-stage divider of master-slave toggles built from LATCH cells. Each is a block
(blocks/ring_<t>/, written by design.write_blocks) routed and signed off by
zicel.blocks.flow like muller8; its bench (zicel/blocks/benches/ring.py) adds

  sta.py      the ring's period and per-stage delay from OpenSTA's arc delays (Liberty at
              the routed loads), as the maximum cycle mean of the ring's event graph;
  sim.py      ngspice decks: the Magic R+C extraction of the routed GDS, and the routed
              netlist at transistor level without wires; waveforms read back;
  measure.py  ring period on the ring node, divided period, eq. 4 / eq. 5, edge counts;
  report.py   reports/ring.md and reports/ring.svg (`zicel ring all`).

This package does not import zicel.blocks (the bench there imports it).
"""
