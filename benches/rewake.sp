rewake: wimclockring woken again after a short sleep

.include spice/wimclockring.spice
.include benches/fixture.spice

* enable low for sleep_ns, rising 1 ns before a clk_ref edge
* The run starts awake from the operating point, which holds every bias node at its running
* level, so the sleep starts from the charge that a running macro leaves. Enable rises 1 ns
* before the first clk_ref edge at least sleep_ns + 4 ns into the run, which gives the
* earliest ready, and falls sleep_ns before that. Ready comes about 101.5 ns after the rise,
* and the run stops 20 ns later. The millionth keeps an exact multiple from rounding up.
.param sleep_time = {sleep_ns * 1n}
.param rise_time = {20n * ceil((sleep_time + 4n) / 20n - 1e-6) - 1n}
.param fall_time = {rise_time - sleep_time}
.param stop_time = {rise_time + 122n}

* rail, reference and loop filter at mid control
Vss VSS 0 0
xrail VDD VSS bench_rail level={vdd}
xreference iref VSS bench_reference
Vcontrol control 0 0.6
xfilter control vctrl VSS bench_loop_filter

* 50 MHz reference and inputs, 100 ps edges through 1 kohm
Vclock clock_drive 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rclock clock_drive clk_ref 1k
Venable enable_drive 0 pwl(0 {vdd} {fall_time} {vdd} {fall_time + 100p} 0 {rise_time} 0 {rise_time + 100p} {vdd})
Renable enable_drive enable 1k
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset_n 1k

* macro under test
xmacro vctrl iref clk_ref enable reset_n clk_out ready VDD VSS wimclockring

* divider input
xdivider clk_out VSS bench_divider level={vdd}

.save v(clk_out) v(enable) v(ready) v(xmacro.xcore.tail_bias) v(xmacro.xcore.xconverter.reference)
.tran 5p {stop_time} 0 5p

.control
option noinit
set numdgt=15
run
wrdata rewake.txt v(clk_out) v(enable) v(ready) v(xmacro.xcore.tail_bias) v(xmacro.xcore.xconverter.reference)
.endc

.end
