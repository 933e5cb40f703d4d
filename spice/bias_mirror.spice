* bias_mirror: wide-swing cascoded tail mirror

.subckt bias_mirror iref tail_bias run run_b VDD VSS

* reference input switch
* A PMOS passes iref because the pin sits near 0.8 V, where an NMOS gated from a 1.08 V rail has no overdrive left.
* Asleep its gate is tied to the pin, so it stays off when the source pulls the pin above VDD.
* 8u/0.25u keeps the pin near 0.8 V awake, and the longer channel cuts its leakage asleep
XMswitch tail_bias switch_gate iref VDD sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* minimum size, it only moves the switch gate
XMswitch_on switch_gate run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum size, it only moves the switch gate
XMswitch_off switch_gate run iref VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reference and cascode
* eight fingers of the 4 um / 1 um tail unit, 12.5 uA each
XMref drain_ref tail_bias VSS VSS sg13_lv_nmos w=32u l=1u ng=8 ad=5.44p as=6.12p pd=40.16u ps=45.52u
* wide and short for a low Vgs, so cascode_bias stays clear of the rail at 1.08 V
XMcascode tail_bias cascode_bias drain_ref VSS sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* cascode bias branch
* two tail units, 25 uA, keeps the extra current near 50 uA
XMcopy mirror_gate tail_bias VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* low Vsg at 25 uA
XMsource_diode mirror_gate mirror_gate VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* matches the diode, with 0.3 V of headroom above cascode_bias at 1.08 V
XMsource cascode_bias mirror_gate VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* same current density as the cascode, so the two Vgs track over corners
XMbias_diode cascode_bias cascode_bias bias_foot VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* about 12 kohm, 25 uA gives the 0.30 V drain of XMref at tt
XRbias_foot bias_foot VSS VSS rppd w=1u l=47.2u

* park switches
* small, nothing drives tail_bias asleep, and its leakage steals from the reference awake
XMpark_tail tail_bias run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum size
XMpark_cascode cascode_bias run_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum size
XMpark_drain drain_ref run_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum size, holds both PMOS gates at VDD so no current reaches the cascode_bias park
XMpark_gate mirror_gate run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends bias_mirror
