* ring_core: four-stage dual-delay-path ring

.include delay_cell.spice

.subckt ring_core p4 n4 load_gate tail_bias run VDD VSS

* stages
* Order: inp inn secp secn outp outn common. The wrap from stage 4 to stage 1 is crossed
* for every path through it: stage 1 primary and secondary, and stage 2 secondary.
xstage1 n4 p4 n3 p3 p1 n1 common1 load_gate tail_bias run VDD VSS delay_cell
xstage2 p1 n1 n4 p4 p2 n2 common2 load_gate tail_bias run VDD VSS delay_cell
xstage3 p2 n2 p1 n1 p3 n3 common3 load_gate tail_bias run VDD VSS delay_cell
xstage4 p3 n3 p2 n2 p4 n4 common4 load_gate tail_bias run VDD VSS delay_cell

* start hold
* Holds n1 at VDD until tail_bias passes the detector's trip point, so the tails find
* stage 1 unbalanced, and then lets go for good while the ring is still small.
xhold n1 hold_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold balance
* An off copy of the hold device puts the same drain load on p1, so stage 1 stays symmetric.
xhold_balance p1 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias detector
* A long, weak PMOS against a short NMOS puts the trip point just above the NMOS
* threshold, so the hold lets go once the tails conduct. While the tails run, the PMOS keeps
* the detector's own current below 1 uA (0.81 uA at ff_cold), and asleep tail_bias is at VSS
* and nothing flows.
xsense_n sense tail_bias VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_p sense tail_bias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhold_drive_n hold_b sense VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_drive_p hold_b sense VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy buffer loads
* Two clock_buffer input gates (4 um, 2 fingers) on each node, as p4 and n4 carry. Their
* channels sit on the next stage's common node, which follows the common mode and draws
* nothing, so the load on each node does not move with the rail.
xdummy_p1a common2 p1 common2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p1b common2 p1 common2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n1a common2 n1 common2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n1b common2 n1 common2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p2a common3 p2 common3 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p2b common3 p2 common3 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n2a common3 n2 common3 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n2b common3 n2 common3 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p3a common4 p3 common4 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_p3b common4 p3 common4 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n3a common4 n3 common4 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdummy_n3b common4 n3 common4 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* dummy swing resistors
* One at each end of the drawn row of stage resistors, the size of those, so that the end
* resistors see the same neighbours as the others. Both ends sit on VDD, so they carry nothing.
xres_dummy_left VDD VDD VSS rppd w=1u l=4.25u
xres_dummy_right VDD VDD VSS rppd w=1u l=4.25u

.ends ring_core
