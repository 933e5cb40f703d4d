gain_speed: ring frequency and stage gain against the loads' Vsg

* The top of the tuning range is bounded by the stage's gain at its crossing times its speed.
* This bench holds load_gate from an ideal source at a ladder of Vsg values, reads the drawn
* ring's frequency and a broken-loop stage's primary gain at each, and its post script gives
* the frequency at which the gain falls to 2 (the stage_gain row) at the corner. It has no row.

.include spice/ring_core.spice
.include spice/delay_cell.spice
.include spice/bias_mirror.spice
.include spice/clock_buffer.spice
.include benches/fixture.spice

* rail, reference, awake from the start
Vss VSS 0 0
xrail VDD VSS bench_rail level={vdd}
xreference iref VSS bench_reference
xrun run run_b VSS bench_run level={vdd}

* load gate, held below the rail by the Vsg under test
.param vsg = 0
Vload VDD load_gate {vsg}

* the ring as in the macro, with its mirror and buffer
xbias iref tail_bias run run_b VDD VSS bias_mirror
xring p4 n4 load_gate tail_bias run VDD VSS ring_core
xbuffer p4 n4 clk_out tail_bias run run_b VDD VSS clock_buffer
xdivider clk_out VSS bench_divider level={vdd}
* wire estimates of clock_core outside the drawn core
cwire_tail_bias tail_bias VSS 5f
cwire_load_gate load_gate VSS 5f
cwire_p4 p4 VSS 5f
cwire_n4 n4 VSS 5f

* unbalanced start, as in the tune bench
.ic v(xring.n1)={vdd} v(xring.p1)={vdd / 2}

* broken-loop stage, as in ring_core_tb, on the same tail_bias and load gate
Bgain_common gain_common 0 v=(v(gain_outp) + v(gain_outn)) / 2
Vgain_p gain_inp gain_common dc 0 ac 0.5
Vgain_n gain_inn gain_common dc 0 ac 0.5 180
xgain_stage gain_inp gain_inn gain_common gain_common gain_outp gain_outn gain_stage_common load_gate tail_bias run VDD VSS delay_cell
xgain_next gain_outp gain_outn gain_common gain_common gain_next_p gain_next_n gain_next_common load_gate tail_bias run VDD VSS delay_cell
xgain_after gain_common gain_common gain_outp gain_outn gain_after_p gain_after_n gain_after_common load_gate tail_bias run VDD VSS delay_cell
xgain_dummy_p1 gain_next_common gain_outp gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgain_dummy_p2 gain_next_common gain_outp gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgain_dummy_n1 gain_next_common gain_outn gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgain_dummy_n2 gain_next_common gain_outn gain_next_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.save v(p4) v(n4) v(gain_outp) v(gain_outn)

.control
option noinit
set numdgt=15
* Vsg ladder: loads off, then from near the PMOS threshold to past the converter's full
* scale. Results are kept in shell lists, since every analysis opens a new plot.
set ladder = ( 0 0.45 0.55 0.65 0.75 0.85 )
set gains = ( )
set ghz = ( )
foreach level $ladder
  alter Vload dc=$level
  ac lin 1 10meg 10meg
  let gain = mag(v(gain_outp) - v(gain_outn))
  set gains = ( $gains "$&gain" )
  tran 2p 22n
  let ring_difference = v(p4) - v(n4)
  * where the loads pull the gain too low the ring stops, the crossings are missing and the
  * frequency is written as 0
  let t_first = 0
  let t_last = 0
  meas tran t_first when ring_difference=0 rise=2 from=12n
  meas tran t_last when ring_difference=0 rise=12 from=12n
  let frequency = 0
  if t_last > t_first
    let frequency = 10 / (t_last - t_first) / 1e9
  end
  set ghz = ( $ghz "$&frequency" )
end
echo $ladder > gain_speed.txt
echo $gains >> gain_speed.txt
echo $ghz >> gain_speed.txt
.endc

.end
