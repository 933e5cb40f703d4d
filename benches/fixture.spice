* Bench fixture of wimclockring

* rail through 1 ohm
* The source sits above the pin level by the parameter above, 5 mV by default to cover the
* macro's own current. The rail current of instance xrail is i(v.xrail.vsource).
.subckt bench_rail VDD VSS params: level=1.2 above=5m
Vsource source VSS {level + above}
Rsource source VDD 1
.ends bench_rail

* iref reference
* A 1:1 kit PMOS mirror on its own 1.5 V supply gives the pin the compliance and output
* resistance of a PLL bias output, while the ideal bench current on its diode side keeps the
* process spread out of the reference. The bench current rises at wake, or runs from the
* start when wake is 0. The pin current of instance xreference is i(v.xreference.vmeter).
.subckt bench_reference iref VSS params: current=100u wake=0
.param start = {max(wake, 1p)}
.param asleep = {wake > 0 ? 0 : current}
Vsupply supply VSS 1.5
Ibench diode VSS pwl(0 {asleep} {start} {asleep} {start + 100p} {current})
* L of 2 um for output resistance, and 20 um for a Vsg near 0.65 V at 100 uA, so the output
* stays saturated with the pin near 0.8 V
xdiode diode diode supply supply sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 1:1 copy of the diode
xsource drain diode supply supply sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Vmeter drain iref 0
.ends bench_reference

* loop filter
* 10 kohm and 20 pF with 2 pF across, preset through 1 Mohm from the source on control
.subckt bench_loop_filter control vctrl VSS
Rpreset control vctrl 1meg
Cshunt vctrl VSS 2p
Rfilter vctrl filter 10k
Cfilter filter VSS 20p
.ends bench_loop_filter

* run and run_b through 1 kohm
* They rise and fall with 100 ps edges at wake, or hold awake from the start when wake is 0.
.subckt bench_run run run_b VSS params: level=1.2 wake=0
.param start = {max(wake, 1p)}
.param asleep = {wake > 0 ? 0 : level}
Vrun run_drive VSS pwl(0 {asleep} {start} {asleep} {start + 100p} {level})
Rrun run_drive run 1k
Vrun_b run_b_drive VSS pwl(0 {level - asleep} {start} {level - asleep} {start + 100p} 0)
Rrun_b run_b_drive run_b 1k
.ends bench_run

* divider input
* A kit flop wired as divide-by-two and 10 fF of wire. The flop runs from its own supply,
* so the macro's current is read alone.
.subckt bench_divider clk VSS params: level=1.2
Vsupply supply VSS {level}
xflop divided divided_b clk divided_b supply supply VSS sg13g2_dfrbp_1
Cwire clk VSS 10f
.ends bench_divider
