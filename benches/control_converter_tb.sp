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
* trim is the control that gives 2.0 GHz at 1.2 V, for the saturation check at the end
.param trim = 0.75
Vcontrol control 0 0.6
Vtrim trim_ref 0 {trim}
xfilter control vctrl VSS bench_loop_filter

* run and run_b through 1 kohm, rising at 20 ns
xrun run run_b VSS bench_run level={vdd} wake=20n

* converter under test
xconverter vctrl load_gate tail_bias run VDD VSS control_converter

* the eight ring loads, drains at a mid output level
* Keep their size equal to xload_n in delay_cell.
Vdrain load_drain 0 {vdd - 0.3}
xload1 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload2 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload3 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload4 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload5 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload6 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload7 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xload8 load_drain load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

.save v(load_gate) i(Vdd) i(Vdrain) v(trim_ref) @n.xconverter.xsteer_in.nsg13_lv_nmos[vds] @n.xconverter.xsteer_in.nsg13_lv_nmos[vdss] @n.xconverter.xcascode_in.nsg13_lv_nmos[vds] @n.xconverter.xcascode_in.nsg13_lv_nmos[vdss] @n.xconverter.xfull_in.nsg13_lv_nmos[vds] @n.xconverter.xfull_in.nsg13_lv_nmos[vdss] @n.xconverter.xsteer_ref.nsg13_lv_nmos[vds] @n.xconverter.xsteer_ref.nsg13_lv_nmos[vdss] @n.xconverter.xcascode_ref.nsg13_lv_nmos[vds] @n.xconverter.xcascode_ref.nsg13_lv_nmos[vdss] @n.xconverter.xfull_ref.nsg13_lv_nmos[vds] @n.xconverter.xfull_ref.nsg13_lv_nmos[vdss]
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

* saturation margin of each steering and full-scale device at the trimmed control
meas tran trim_value avg v(trim_ref) from=55n to=60n
set trim_text = "$&trim_value"
alter Vcontrol dc=$trim_text
tran 10p 60n
echo "trim_v = $trim_text"
meas tran steer_in_vds avg @n.xconverter.xsteer_in.nsg13_lv_nmos[vds] from=55n to=60n
meas tran steer_in_vdsat avg @n.xconverter.xsteer_in.nsg13_lv_nmos[vdss] from=55n to=60n
let steer_in_margin_v = steer_in_vds - steer_in_vdsat
echo "steer_in_margin_v = $&steer_in_margin_v"
meas tran cascode_in_vds avg @n.xconverter.xcascode_in.nsg13_lv_nmos[vds] from=55n to=60n
meas tran cascode_in_vdsat avg @n.xconverter.xcascode_in.nsg13_lv_nmos[vdss] from=55n to=60n
let cascode_in_margin_v = cascode_in_vds - cascode_in_vdsat
echo "cascode_in_margin_v = $&cascode_in_margin_v"
meas tran full_in_vds avg @n.xconverter.xfull_in.nsg13_lv_nmos[vds] from=55n to=60n
meas tran full_in_vdsat avg @n.xconverter.xfull_in.nsg13_lv_nmos[vdss] from=55n to=60n
let full_in_margin_v = full_in_vds - full_in_vdsat
echo "full_in_margin_v = $&full_in_margin_v"
meas tran steer_ref_vds avg @n.xconverter.xsteer_ref.nsg13_lv_nmos[vds] from=55n to=60n
meas tran steer_ref_vdsat avg @n.xconverter.xsteer_ref.nsg13_lv_nmos[vdss] from=55n to=60n
let steer_ref_margin_v = steer_ref_vds - steer_ref_vdsat
echo "steer_ref_margin_v = $&steer_ref_margin_v"
meas tran cascode_ref_vds avg @n.xconverter.xcascode_ref.nsg13_lv_nmos[vds] from=55n to=60n
meas tran cascode_ref_vdsat avg @n.xconverter.xcascode_ref.nsg13_lv_nmos[vdss] from=55n to=60n
let cascode_ref_margin_v = cascode_ref_vds - cascode_ref_vdsat
echo "cascode_ref_margin_v = $&cascode_ref_margin_v"
meas tran full_ref_vds avg @n.xconverter.xfull_ref.nsg13_lv_nmos[vds] from=55n to=60n
meas tran full_ref_vdsat avg @n.xconverter.xfull_ref.nsg13_lv_nmos[vdss] from=55n to=60n
let full_ref_margin_v = full_ref_vds - full_ref_vdsat
echo "full_ref_margin_v = $&full_ref_margin_v"
let margin_min_v = steer_in_margin_v
if cascode_in_margin_v < margin_min_v
  let margin_min_v = cascode_in_margin_v
end
if full_in_margin_v < margin_min_v
  let margin_min_v = full_in_margin_v
end
if steer_ref_margin_v < margin_min_v
  let margin_min_v = steer_ref_margin_v
end
if cascode_ref_margin_v < margin_min_v
  let margin_min_v = cascode_ref_margin_v
end
if full_ref_margin_v < margin_min_v
  let margin_min_v = full_ref_margin_v
end
echo "converter_margin_min_v = $&margin_min_v"

.endc

.end
