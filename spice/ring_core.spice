* ring_core: four-stage dual-delay-path ring

.include delay_cell.spice

.subckt ring_core p4 n4 load_gate tail_bias run kick_b VDD VSS

* stages
* Order: inp inn secp secn outp outn. The wrap from stage 4 to stage 1 is crossed
* for every path through it: stage 1 primary and secondary, and stage 2 secondary.
xstage1 n4 p4 n3 p3 p1 n1 load_gate tail_bias run VDD VSS delay_cell
xstage2 p1 n1 n4 p4 p2 n2 load_gate tail_bias run VDD VSS delay_cell
xstage3 p2 n2 p1 n1 p3 n3 load_gate tail_bias run VDD VSS delay_cell
xstage4 p3 n3 p2 n2 p4 n4 load_gate tail_bias run VDD VSS delay_cell

* start kick
* Holds n1 at VDD until kick_b rises after the tails conduct, so the ring starts
* from an unbalanced state instead of its symmetric point.
xkick n1 kick_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kick balance
* An off copy of the kick device puts the same drain load on p1, so stage 1 stays symmetric.
xkick_balance p1 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy buffer loads
* two clock_buffer input gates (4 um, 2 fingers) on each node, as p4 and n4 carry
xdummy_p1a VSS p1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p1b VSS p1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n1a VSS n1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n1b VSS n1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p2a VSS p2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p2b VSS p2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n2a VSS n2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n2b VSS n2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p3a VSS p3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p3b VSS p3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n3a VSS n3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n3b VSS n3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends ring_core
