tune: clock_core at the two ends of the control range

.include spice/clock_core.spice
.include benches/fixture.spice

* rail, reference and loop filter
* iref is the specification's 100 uA; make iref runs the deck at 90 and 110 uA as well
.param iref_ua = 100
Vss VSS 0 0
xrail VDD VSS bench_rail level={vdd}
xreference iref VSS bench_reference current={iref_ua * 1u}
Vcontrol control 0 0.2
xfilter control vctrl VSS bench_loop_filter

* run through 1 kohm, awake from the start
xrun run run_b VSS bench_run level={vdd}

* unbalanced start
* The operating point with every stage balanced is a true solution, so stage 1 is
* pushed apart for the operating point only. The wake bench starts it from sleep.
.ic v(xcore.xring.n1)={vdd} v(xcore.xring.p1)={vdd / 2}

* macro under test
xcore vctrl iref clk_out run run_b VDD VSS clock_core

* divider input
xdivider clk_out VSS bench_divider level={vdd}

* tail probe
* A copy of the stage-1 tail at the tail's gate and drain voltages gives its Vdsat.
* Keep its size equal to xtail in delay_cell.
Eprobe_gate probe_gate 0 xcore.tail_bias 0 1
Eprobe_drain probe_drain 0 xcore.xring.common1 0 1
xprobe probe_drain probe_gate 0 0 sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u

.save @n.xprobe.nsg13_lv_nmos[vdss] v(VDD) v(xcore.xring.p1) v(xcore.xring.n1) v(xcore.xring.p2) v(xcore.xring.n2) v(xcore.xring.p3) v(xcore.xring.n3) v(xcore.p4) v(xcore.n4) v(clk_out) v(vctrl) v(xcore.load_gate) v(xcore.xring.common1)

.control
option noinit
set numdgt=15

* low end of the control range
tran 2p 40n
meas tran load_gate_low_v avg v(xcore.load_gate) from=20n to=40n
meas tran out_high_low avg v(VDD) from=20n to=40n
meas tran out_top_low max v(xcore.p4) from=20n to=40n
meas tran out_bottom_low min v(xcore.p4) from=20n to=40n
meas tran tail_min_vds_low_v min v(xcore.xring.common1) from=20n to=40n
meas tran tail_vdsat_low_v avg @n.xprobe.nsg13_lv_nmos[vdss] from=20n to=40n
let out_high_drop_low_v = out_high_low - out_top_low
let out_low_drop_low_v = out_high_low - out_bottom_low
echo "out_high_drop_low_v = $&out_high_drop_low_v"
echo "out_low_drop_low_v = $&out_low_drop_low_v"
echo "tail_min_vds_low_v = $&tail_min_vds_low_v"
echo "tail_vdsat_low_v = $&tail_vdsat_low_v"
echo "load_gate_low_v = $&load_gate_low_v"
wrdata tune_low.txt v(clk_out)

* high end of the control range
alter Vcontrol dc=1.0
tran 2p 40n
meas tran load_gate_high_v avg v(xcore.load_gate) from=20n to=40n
meas tran out_high_high avg v(VDD) from=20n to=40n
meas tran out_top_high max v(xcore.p4) from=20n to=40n
meas tran out_bottom_high min v(xcore.p4) from=20n to=40n
meas tran tail_min_vds_high_v min v(xcore.xring.common1) from=20n to=40n
meas tran tail_vdsat_high_v avg @n.xprobe.nsg13_lv_nmos[vdss] from=20n to=40n
let out_high_drop_high_v = out_high_high - out_top_high
let out_low_drop_high_v = out_high_high - out_bottom_high
echo "out_high_drop_high_v = $&out_high_drop_high_v"
echo "out_low_drop_high_v = $&out_low_drop_high_v"
echo "tail_min_vds_high_v = $&tail_min_vds_high_v"
echo "tail_vdsat_high_v = $&tail_vdsat_high_v"
echo "load_gate_high_v = $&load_gate_high_v"
wrdata tune_high.txt v(clk_out)
wrdata tune_phases.txt v(xcore.xring.p1) v(xcore.xring.n1) v(xcore.xring.p2) v(xcore.xring.n2) v(xcore.xring.p3) v(xcore.xring.n3) v(xcore.p4) v(xcore.n4)

.endc

.end
