* a small cell as Magic writes it: three tail fingers (one with as = 0, one with its drain
* and source the other way round), two load fingers and a resistor, written for the merge tests
.subckt cell out bias tail VDD VSS
X0 tail bias VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 tail bias VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=1u pre_layout=0
X2 VSS bias tail VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 out bias VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 out bias VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 out VDD VSS rppd l=4.25u w=1u b=0
C0 out VSS 1.5f
.ends
