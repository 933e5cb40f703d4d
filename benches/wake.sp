wake: wimclockring from sleep to ready

.include spice/wimclockring.spice
.include benches/fixture.spice

* stop about 20 ns after the latest ready
* Ready rises on the sixth gated clk_ref edge (COUNT = 6), the edge at 140 ns at both phases
* (enable at 20.5 or 38 ns into the run), so at most 121 ns after enable and about 140.2 ns
* into the run. Both phases end 20 ns later, at 161 ns, which the final 20 ns window of the
* settling also needs.
.param stop_time = 161n
.param enable_time = {enable_delay_ns * 1n + 20n}

* rail, reference and loop filter preset to mid control
Vss VSS 0 0
xrail VDD VSS bench_rail level={vdd}
xreference iref VSS bench_reference
Vcontrol control 0 0.6
xfilter control vctrl VSS bench_loop_filter

* 50 MHz reference and inputs, 100 ps edges through 1 kohm
Vclock clock_drive 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rclock clock_drive clk_ref 1k
Venable enable_drive 0 pwl(0 0 {enable_time} 0 {enable_time + 100p} {vdd})
Renable enable_drive enable 1k
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset_n 1k

* macro under test
xmacro vctrl iref clk_ref enable reset_n clk_out ready VDD VSS wimclockring

* divider input
xdivider clk_out VSS bench_divider level={vdd}

.save v(clk_out) v(enable) v(ready) v(xmacro.xcore.tail_bias)
.tran 5p {stop_time} 0 5p

.control
option noinit
set numdgt=15
run
wrdata wake.txt v(clk_out) v(enable) v(ready) v(xmacro.xcore.tail_bias)
.endc

.end
