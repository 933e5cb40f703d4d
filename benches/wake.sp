wake: wimclockring from sleep to ready

.include spice/wimclockring.spice

* late phase ends after ready
.param stop_time = {enable_delay_ns > 10 ? 330n : 260n}
.param enable_time = {20n + enable_delay_ns * 1n}

* rail through 1 ohm
* The source sits 5 mV above the pin level to cover the macro's own current.
Vrail rail 0 {vdd + 0.005}
Rrail rail VDD 1
Vss VSS 0 0

* reference source, kit PMOS on its own supply
Vsource_supply source_supply 0 1.5
Vsource_gate source_gate 0 0.655
xsource iref_source source_gate source_supply source_supply sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Viref iref_source iref 0

* loop filter preset to mid control
Vcontrol control 0 0.6
Rcontrol control vctrl 1meg
Cfilter_shunt vctrl 0 2p
Rfilter vctrl filter 10k
Cfilter filter 0 20p

* 50 MHz reference and inputs, 100 ps edges through 1 kohm
Vclock clock_drive 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rclock clock_drive clk_ref 1k
Venable enable_drive 0 pwl(0 0 {enable_time} 0 {enable_time + 100p} {vdd})
Renable enable_drive enable 1k
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset_n 1k

* macro under test
xmacro vctrl iref clk_ref enable reset_n clk_out ready VDD VSS wimclockring

* divider input, a divide-by-two flop and 10 fF of wire
* The flop runs from its own supply, so the macro's current is read alone.
Vdivider divider_supply 0 {vdd}
xdivider divided divided_b clk_out divided_b divider_supply divider_supply VSS sg13g2_dfrbp_1
Cwire clk_out 0 10f

.save v(clk_out) v(enable) v(ready) v(xmacro.xcore.tail_bias)
.tran 5p {stop_time} 0 5p

.control
option noinit
set numdgt=15
run
wrdata wake.txt v(clk_out) v(enable) v(ready) v(xmacro.xcore.tail_bias)
.endc

.end
