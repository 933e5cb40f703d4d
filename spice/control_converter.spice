* control_converter: vctrl to load_gate

.subckt control_converter vctrl load_gate tail_bias run VDD VSS

* PMOS diode on VDD
* 24 um, twice each 12 um load at the loads' L, so every load carries half the diode
* current whatever the rail
xdiode load_gate load_gate VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* steering pair
* vctrl steers the full-scale current between the diode and VDD against the reference.
* 60 um / 0.3 um keeps Vgs low, so the input device still carries most of the current at
* full control at 1.08 V, where load_gate falls to about 0.4 V and the device leaves saturation.
xsteer_in load_gate vctrl steer_in VSS sg13_lv_nmos w=60u l=0.3u ng=15 as=12p ad=12p ps=70u pd=70u
xsteer_ref VDD reference steer_ref VSS sg13_lv_nmos w=60u l=0.3u ng=15 as=12p ad=12p ps=70u pd=70u

* degeneration
* about 0.3 kohm between the sources widens the steering to about 0.6 V of control
xdegen steer_in steer_ref VSS rppd w=1u l=1u

* full-scale current
* Two copies of 18 tail units each, 450 uA in all, so full control puts 0.375 of a stage's tail
* current into each load. More speeds the top of the range, but the loads' conductance then
* pulls the stage's gain at its crossing under 2 at ff_hot. Uncascoded, the copies ran 8 %
* high at ff_hot, where their drains sit 0.3 V above the reference's.
xfull_in full_in tail_bias VSS VSS sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
xfull_ref full_ref tail_bias VSS VSS sg13_lv_nmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u

* cascodes
* gates on the reference, which puts the copies' drains near 0.16 V at ss_cold and 0.2 V at ff_hot
xcascode_in steer_in reference full_in VSS sg13_lv_nmos w=72u l=0.3u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
xcascode_ref steer_ref reference full_ref VSS sg13_lv_nmos w=72u l=0.3u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u

* floor current
* one tail unit keeps load_gate defined below the steering range
xfloor load_gate tail_bias VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference
* A tail unit copied through a PMOS mirror into rppd and an NMOS diode sets the pair's
* other gate one Vgs plus about 0.13 V above VSS, so the steering point follows Vtn and
* not the rail, and 0.6 V of control sits in the upper half of the range at tt.
xreference_copy reference_middle tail_bias VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The cascode's gate on the reference holds the copy's drain still as the rail moves, which
* took the reference's drift from 32 mV to 5 mV over the supply range at ss_cold.
xreference_cascode reference_gate reference reference_middle VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* The cascode's gate on its own output makes zero current a stable state. While the
* reference is low, a weak inverter powered from run turns on a pull-down on the PMOS diode,
* which starts the loop, and once the reference passes about 0.4 V it lets go. Asleep run
* is low, so the inverter cannot turn it on.
xstart_inverter_p start_gate reference run VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstart_inverter_n start_gate reference VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart reference_gate start_gate VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreference_mirror reference_gate reference_gate VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreference_source reference reference_gate VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreference_resistor reference reference_foot VSS rppd w=1u l=40u
xreference_diode reference_foot reference_foot VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference hold
* 0.5 pF of cmim holds the reference against the rail steps
xreference_cap reference VSS cap_cmim w=18u l=18u

* park switches
xpark load_gate run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpark_reference_gate reference_gate run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference park
* The cmim would keep the reference's charge through a short sleep, and a wake above the
* start-up's trip then finds the loop near zero current and takes over 100 ns to recover, so
* the reference is pulled to VSS asleep. The block has no run_b, so an inverter on run drives it.
xsleep_p sleep run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsleep_n sleep run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4 um pulls the 0.5 pF from 0.58 V to about 30 mV within 1 ns of run falling at ss_cold
xpark_reference reference sleep VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends control_converter
