* The cells of bench pushing
* control_converter
.subckt control_converter vctrl load_gate tail_bias run VDD VSS
xdiode load_gate load_gate VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends control_converter

* bias_mirror
.subckt bias_mirror iref tail_bias run run_b VDD VSS
xreference iref iref VSS VSS sg13_lv_nmos w=8u l=2u ng=2
.ends bias_mirror
