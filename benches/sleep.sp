sleep: wimclockring asleep with clk_ref running

.include spice/wimclockring.spice
.include benches/fixture.spice

* rail at the pin level, reference and loop filter held at the top of the range
* The sleep current drops no more than microvolts across the 1 ohm.
Vss VSS 0 0
xrail VDD VSS bench_rail level={vdd} above=0
xreference iref VSS bench_reference
Vcontrol control 0 1.0
xfilter control vctrl VSS bench_loop_filter

* 50 MHz reference running, enable low
Vclock clock_drive 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
Rclock clock_drive clk_ref 1k
Venable enable_drive 0 0
Renable enable_drive enable 1k
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset_n 1k

* macro under test
xmacro vctrl iref clk_ref enable reset_n clk_out ready VDD VSS wimclockring

* divider input
xdivider clk_out VSS bench_divider level={vdd}

.save i(v.xrail.vsource) i(v.xreference.vmeter) i(Vclock)
* Asleep nothing moves faster than clk_ref's 100 ps edges, so steps of up to 100 ps; at ff_hot
* idd_ua moved from 3.46303 to 3.46282 uA against the default step (10 ps), at a seventh of the time.
.tran 10p 300n 0 100p

.control
option noinit
run
* count the rail and the iref pin, over ten reference cycles after 100 ns
meas tran rail_a avg i(v.xrail.vsource) from=100n to=300n
meas tran iref_a avg i(v.xreference.vmeter) from=100n to=300n
let idd_ua = -1e6 * rail_a + 1e6 * iref_a
echo "idd_ua = $&idd_ua"
.endc

.end
