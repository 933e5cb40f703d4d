* a cell with no MOS device, written for the merge tests
.subckt cell out VDD VSS
X0 out VDD VSS rppd l=4.25u w=1u b=0
.ends
