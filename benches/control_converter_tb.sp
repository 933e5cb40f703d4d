control_converter testbench

.include spice/control_converter.spice
.include benches/fixture.spice

* rails
Vdd VDD 0 {vdd}
Vss VSS 0 0

* bench tail bias
* The bench reference into a diode of eight mirror units, as the reference of bias_mirror
* carries, stands in for the mirror, and like it is off and parked at VSS until run rises.
xreference tail_bias VSS bench_reference wake=20n
xdiode tail_bias tail_bias VSS VSS sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=5.44p ps=45.52u pd=40.16u
xpark_bias tail_bias run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* control through the loop filter
Vcontrol control 0 0.6
xfilter control vctrl VSS bench_loop_filter

* run and run_b through 1 kohm, rising at 20 ns
xrun run run_b VSS bench_run level={vdd} wake=20n

* converter under test
xconverter vctrl load_gate tail_bias run VDD VSS control_converter

* the eight ring loads, drains at a mid output level
* Keep their size equal to xload_n in delay_cell.
Vdrain load_drain 0 {vdd - 0.3}
xload1 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload2 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload3 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload4 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload5 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload6 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload7 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xload8 load_drain load_gate VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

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
