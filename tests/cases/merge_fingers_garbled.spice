* a finger with a width that is not a number, written for the merge tests
.subckt cell out bias VDD VSS
X0 out bias VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4q l=1u pre_layout=0
.ends
