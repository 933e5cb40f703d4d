tuning_curve: clock_core frequency over the control range

.include spice/clock_core.spice
.include benches/fixture.spice

* rail, reference and loop filter
Vss VSS 0 0
xrail VDD VSS bench_rail level={vdd}
xreference iref VSS bench_reference
Vcontrol control 0 0.2
xfilter control vctrl VSS bench_loop_filter

* run through 1 kohm, awake from the start
xrun run run_b VSS bench_run level={vdd}

* unbalanced start
* Stage 1 is pushed apart for the operating point only, because the balanced point
* is a true solution and the ring would not start from it.
.ic v(xcore.xring.n1)={vdd} v(xcore.xring.p1)={vdd / 2}

xcore vctrl iref clk_out run run_b VDD VSS clock_core

* divider input
xdivider clk_out VSS bench_divider level={vdd}

.save v(clk_out)

.control
option noinit
set numdgt=15

* step the control voltage
* The post script reads from 21 ns. The clock still slows by about 0.1 % after 20 ns,
* and this window matches tune's 20 to 40 ns figures within 0.14 % at both ends at
* every corner.
foreach code 020 030 040 050 060 070 080 090 100
  let control = $code / 100
  alter Vcontrol dc=$&control
  tran 2p 30n
  wrdata tuning_{$code}.txt v(clk_out)
  destroy all
end

.endc

.end
