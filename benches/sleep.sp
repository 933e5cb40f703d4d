sleep: wimclockring asleep with clk_ref running

.include spice/wimclockring.spice

* rail through 1 ohm
Vrail rail 0 {vdd}
Rrail rail VDD 1
Vss VSS 0 0

* reference source, kit PMOS on its own supply
Vsource_supply source_supply 0 1.5
Vsource_gate source_gate 0 0.655
xsource iref_source source_gate source_supply source_supply sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Viref iref_source iref 0

* loop filter held at the top of the range
Vcontrol control 0 1.0
Rcontrol control vctrl 1meg
Cfilter_shunt vctrl 0 2p
Rfilter vctrl filter 10k
Cfilter filter 0 20p

* 50 MHz reference running, enable low
Vclock clock_drive 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rclock clock_drive clk_ref 1k
Venable enable_drive 0 0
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

.save i(Vrail) i(Viref) i(Vclock)
.tran 10p 300n

.control
option noinit
run
* count the rail and the iref pin, over ten reference cycles after 100 ns
meas tran rail_a avg i(Vrail) from=100n to=300n
meas tran iref_a avg i(Viref) from=100n to=300n
let idd_ua = -1e6 * rail_a + 1e6 * iref_a
echo "idd_ua = $&idd_ua"
.endc

.end
