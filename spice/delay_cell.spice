* delay_cell: dual-delay-path ring stage

.subckt delay_cell inp inn secp secn outp outn common load_gate tail_bias run VDD VSS

* swing resistors
* 4.25 squares of rppd, about 1.15 kohm, put the loads-off frequency at ff_hot near 1.79 GHz
* with the drawn wiring. Shorter raises the top of the range but takes gain at the crossing.
xres_n outn VDD VSS rppd w=1u l=4.25u
xres_p outp VDD VSS rppd w=1u l=4.25u

* primary pair
* 32 um at 300 uA a side, gm/ID near 12 at ff_hot. The pair's gate is the largest load on the
* node before it, so gain times speed at ff_hot rose from 4.0 to 4.4 GHz going from 64 to 32 um,
* and the gain at the smallest swing is held by the stage current instead.
xprimary_p outn inp common VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xprimary_n outp inn common VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* tail
* 48 fingers of the 4 um / 1 um mirror unit, 600 uA, at the reference's density so that
* its Vdsat stays under the common node at the crossing at 1.08 V. The stage's gain at the
* crossing is gm x R, so at a given speed it grows with the current, and 450 uA left it
* under 2 at ff_hot at full control.
xtail common tail_bias tail_source VSS sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u

* secondary pair, gates from two stages back
* NMOS, because at this swing a PMOS pair would sit below threshold
xsecondary_n outn secp secondary_common VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsecondary_p outp secn secondary_common VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* secondary tail
* four mirror units, 50 uA
xsecondary_tail secondary_common tail_bias tail_source VSS sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20u pd=20u

* sleep cut
* Asleep the tails see about 1 V, and without the cut the macro drew 19.8 uA at ff_hot.
* 64 um keeps its drop near 9 mV at ss_hot at the stage's 650 uA, counted in the tail's
* headroom; 40 um dropped 15 mV there.
xtail_cut tail_source run VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* cross-coupled latch
* 1 um, so it adds a little negative conductance at the low level and never holds the stage
xlatch_n outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatch_p outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loads on load_gate
* 12 um, half the converter diode. Wider loads add drain capacitance and no speed, since the
* top of the range is set by the stage's gain, not by the loads' drive.
xload_n outn load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload_p outp load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* park switches
* minimum width, since asleep the resistors already hold the outputs at VDD
xpark_n outn run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpark_p outp run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends delay_cell
