* hand-written excerpt in the form of an extracted ring_core
.subckt ring_core p4 n4 load_gate tail_bias run VDD VSS
X0 common1 p4 n1 VSS sg13_lv_nmos w=5u l=0.13u
Cw0 p1 VSS 2f
Cw1 p1 n1 1.5f
Cw2 common1 p1 0.5f
Cw3 VDD VSS 3f
Cw4 p2 load_gate 1e-15
Cw5 n4 hold_b 0.25f
.ends ring_core
