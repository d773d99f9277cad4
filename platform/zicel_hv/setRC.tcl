# Layer and via RC of the kit's metal stack (the same for 1.2 V and 3.3 V cells): ORFS's
# ihp-sg13g2 platform numbers, used where they lie; it also sets the routing layers.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
