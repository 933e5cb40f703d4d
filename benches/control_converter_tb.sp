control_converter testbench

.include spice/control_converter.spice

* rails
Vdd VDD 0 {vdd}
Vss VSS 0 0

* bench tail bias
* A diode of the mirror unit fed 100 uA by a kit PMOS on its own supply stands in for
* bias_mirror, and like it is off and parked at VSS until run rises.
Vsource_supply source_supply 0 1.5
Vsource_gate source_gate 0 pwl(0 1.5 20n 1.5 20.1n 0.655)
Vrun_b run_b_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rrun_b run_b_drive run_b 1k
xpark_bias tail_bias run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsource tail_bias source_gate source_supply source_supply sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xreference tail_bias tail_bias VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* control through the loop filter
Vcontrol control 0 0.6
Rcontrol control vctrl 1meg
Cfilter_shunt vctrl 0 2p
Rfilter vctrl filter 10k
Cfilter filter 0 20p

* run through 1 kohm, rising at 20 ns
Vrun run_drive 0 pwl(0 0 20n 0 20.1n {vdd})
Rrun run_drive run 1k

* converter under test
xconverter vctrl load_gate tail_bias run VDD VSS control_converter

* the eight ring loads, drains at a mid output level
Vdrain load_drain 0 {vdd - 0.3}
xload1 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload2 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload3 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload4 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload5 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload6 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload7 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload8 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

.save v(load_gate) i(Vdd) i(Vdrain)
.tran 10p 60n

.control
option noinit

* sleep current and wake settling at mid control
run
meas tran sleep_a avg i(Vdd) from=10n to=19n
meas tran final_v avg v(load_gate) from=55n to=60n
let low_band = final_v * 0.99
let high_band = final_v * 1.01
meas tran entered when v(load_gate)=high_band fall=last
let converter_settle_ns = (entered - 20.05n) * 1e9
let converter_sleep_na = -1e9 * sleep_a
echo "converter_settle_ns = $&converter_settle_ns"
echo "converter_sleep_na = $&converter_sleep_na"

* load_gate and current over the control range
alter Vcontrol dc=0.2
tran 10p 60n
meas tran gate_020 avg v(load_gate) from=55n to=60n
meas tran supply_020 avg i(Vdd) from=55n to=60n
meas tran loads_020 avg i(Vdrain) from=55n to=60n
let converter_020 = -1e6 * (supply_020 + loads_020)
let load_020 = 1e6 * loads_020 / 8
echo "load_gate_020_v = $&gate_020"
echo "converter_020_ua = $&converter_020"
echo "load_020_ua = $&load_020"

alter Vcontrol dc=0.6
tran 10p 60n
meas tran gate_060 avg v(load_gate) from=55n to=60n
meas tran supply_060 avg i(Vdd) from=55n to=60n
meas tran loads_060 avg i(Vdrain) from=55n to=60n
let converter_060 = -1e6 * (supply_060 + loads_060)
let load_060 = 1e6 * loads_060 / 8
echo "load_gate_060_v = $&gate_060"
echo "converter_060_ua = $&converter_060"
echo "load_060_ua = $&load_060"

alter Vcontrol dc=1.0
tran 10p 60n
meas tran gate_100 avg v(load_gate) from=55n to=60n
meas tran supply_100 avg i(Vdd) from=55n to=60n
meas tran loads_100 avg i(Vdrain) from=55n to=60n
let converter_100 = -1e6 * (supply_100 + loads_100)
let load_100 = 1e6 * loads_100 / 8
echo "load_gate_100_v = $&gate_100"
echo "converter_100_ua = $&converter_100"
echo "load_100_ua = $&load_100"

.endc

.end
