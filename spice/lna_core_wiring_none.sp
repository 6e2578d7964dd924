* Drawn resistance of lna_core for runs on its schematic, where the gate resistance is the RF card's
* and the core has no wires
.param rdrawn_gate_m1=0 rdrawn_gate_m2=0 rdrawn_in=0 rdrawn_src=0 rdrawn_drain=0
