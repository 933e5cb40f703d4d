tuning_curve: clock_core frequency over the control range

.include spice/clock_core.spice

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

* loop filter, preset by a weak source
Vcontrol control 0 0.2
Rcontrol control vctrl 1meg
Cfilter_shunt vctrl 0 2p
Rfilter vctrl filter 10k
Cfilter filter 0 20p

* run through 1 kohm, awake from the start
Vrun run_drive 0 {vdd}
Rrun run_drive run 1k
Vrun_b run_b_drive 0 0
Rrun_b run_b_drive run_b 1k

* unbalanced start
* Stage 1 is pushed apart for the operating point only, because the balanced point
* is a true solution and the ring would not start from it.
.ic v(xcore.xring.n1)={vdd} v(xcore.xring.p1)={vdd / 2}

xcore vctrl iref clk_out run run_b VDD VSS clock_core

* divider input, a divide-by-two flop on its own supply and 10 fF of wire
Vdivider divider_supply 0 {vdd}
xdivider divided divided_b clk_out divided_b divider_supply divider_supply VSS sg13g2_dfrbp_1
Cwire clk_out 0 10f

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
