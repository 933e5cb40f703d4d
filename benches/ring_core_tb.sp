ring_core testbench

.include spice/ring_core.spice
.include spice/delay_cell.spice
.include spice/control_converter.spice
.include benches/fixture.spice

* rails
Vdd VDD 0 {vdd}
Vss VSS 0 0

* bench tail bias
* The bench reference into a diode of eight mirror units, as the reference of bias_mirror
* carries, stands in for the mirror, and like it is off and parked at VSS until run rises.
xreference tail_bias VSS bench_reference wake=5n
xdiode tail_bias tail_bias VSS VSS sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=5.44p ps=45.52u pd=40.16u
xpark_bias tail_bias run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load gate from the converter at mid control
Vcontrol vctrl 0 0.6
xconverter vctrl load_gate tail_bias run VDD VSS control_converter

* run at 5 ns, 100 ps edges through 1 kohm
xrun run run_b VSS bench_run level={vdd} wake=5n

* ring under test, loaded by two buffer input gates on each stage-4 output
xring p4 n4 load_gate tail_bias run VDD VSS ring_core
* The stand-ins sit on a copy of stage 1's common node, as the buffer's input pairs sit on a
* tail node that follows the ring's common mode.
Ebuffer_common buffer_common 0 xring.common1 0 1
xbuffer_p1 buffer_common p4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_p2 buffer_common p4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_n1 buffer_common n4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_n2 buffer_common n4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* broken-loop stage
* One delay_cell with its inputs held at its own output common mode, which is the
* balanced crossing of the running ring. It drives the next stage's primary gates, the
* secondary gates two stages on and two dummy buffer gates, as a ring stage does. The
* converter sets load_gate at the control end under test. It runs on its own supply, always
* awake, so the ring's currents are read alone.
Vgain_dd gain_vdd 0 {vdd}
xgain_reference gain_tail_bias VSS bench_reference
xgain_diode gain_tail_bias gain_tail_bias VSS VSS sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=5.44p ps=45.52u pd=40.16u
Vgain_control gain_vctrl 0 0.2
xgain_converter gain_vctrl gain_load_gate gain_tail_bias gain_vdd gain_vdd VSS control_converter
Bgain_common gain_common 0 v=(v(gain_outp) + v(gain_outn)) / 2
Vgain_p gain_inp gain_common dc 0 ac 0.5
Vgain_n gain_inn gain_common dc 0 ac 0.5 180
xgain_stage gain_inp gain_inn gain_common gain_common gain_outp gain_outn gain_stage_common gain_load_gate gain_tail_bias gain_vdd gain_vdd VSS delay_cell
xgain_next gain_outp gain_outn gain_common gain_common gain_next_p gain_next_n gain_next_common gain_load_gate gain_tail_bias gain_vdd gain_vdd VSS delay_cell
xgain_after gain_common gain_common gain_outp gain_outn gain_after_p gain_after_n gain_after_common gain_load_gate gain_tail_bias gain_vdd gain_vdd VSS delay_cell
xgain_dummy_p1 gain_next_common gain_outp gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgain_dummy_p2 gain_next_common gain_outp gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgain_dummy_n1 gain_next_common gain_outn gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgain_dummy_n2 gain_next_common gain_outn gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.save v(p4) v(n4) i(Vdd) v(xring.hold_b) v(gain_outp) v(gain_outn)
* The wider tails put about 9 pF on tail_bias (estimated from the gate areas), so the ring
* starts 20 to 30 ns after run.
.tran 2p 80n 0 2p

.control
option noinit
run
meas tran sleep_a avg i(Vdd) from=1n to=4n
let ring_difference = v(p4) - v(n4)
meas tran t_first when ring_difference=0.15 rise=1 from=5.2n
meas tran t_start when v(p4)=v(n4) rise=10 from=5.2n
meas tran t_stop when v(p4)=v(n4) rise=30 from=5.2n
meas tran t_release when v(xring.hold_b)=0.5 rise=1 from=5.2n
meas tran high_v max v(p4) from=70n to=80n
meas tran low_v min v(p4) from=70n to=80n
meas tran supply_a avg i(Vdd) from=70n to=80n
let ring_ghz = 20 / (t_stop - t_start) / 1e9
let ring_swing_v = high_v - low_v
let ring_ua = -1e6 * supply_a
let ring_sleep_na = -1e9 * sleep_a
let ring_start_ns = (t_first - 5.05n) * 1e9
let hold_release_ns = (t_release - 5.05n) * 1e9
echo "ring_ghz = $&ring_ghz"
echo "ring_swing_v = $&ring_swing_v"
echo "ring_low_v = $&low_v"
echo "ring_ua = $&ring_ua"
echo "ring_sleep_na = $&ring_sleep_na"
echo "ring_start_ns = $&ring_start_ns"
echo "hold_release_ns = $&hold_release_ns"

* primary gain of one stage at each control end, read well below its pole
* Results are kept in shell variables, since every analysis opens a new plot.
ac lin 1 10meg 10meg
let gain = mag(v(gain_outp) - v(gain_outn))
set gain_low = "$&gain"
alter Vgain_control dc=1.0
ac lin 1 10meg 10meg
let gain = mag(v(gain_outp) - v(gain_outn))
set gain_high = "$&gain"
let stage_gain_low = $gain_low
let stage_gain_high = $gain_high
let stage_gain_min = stage_gain_low
if stage_gain_high < stage_gain_low
  let stage_gain_min = stage_gain_high
end
echo "stage_gain_low = $&stage_gain_low"
echo "stage_gain_high = $&stage_gain_high"
echo "stage_gain_min = $&stage_gain_min"
.endc

.end
