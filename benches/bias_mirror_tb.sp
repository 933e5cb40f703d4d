bias_mirror testbench

.include ../spice/bias_mirror.spice

* rails
Vdd VDD 0 {vdd}
Vss VSS 0 0

* bench fixture
.include benches/fixture.spice

* reference, 100 uA into the pin at every corner
xreference iref 0 bench_reference

* wake at 20 ns
xrun run run_b 0 bench_run level={vdd} wake=20n

* mirror under test
Xdut iref tail_bias run run_b VDD VSS bias_mirror

* ring tails
* Two tails have their drains stepped after settling to read the copy at 0.25 V and 0.35 V.
* Keep their size equal to xtail in delay_cell.
Vring1 ring1 0 0.3
Vring2 ring2 0 0.3
Vring3 ring3 0 pwl(0 0.3 110n 0.3 110.1n 0.25)
Vring4 ring4 0 pwl(0 0.3 110n 0.3 110.1n 0.35)
XMring1 ring1 tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
XMring2 ring2 tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
XMring3 ring3 tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
XMring4 ring4 tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u

* secondary tails of the four stages
Vsecondary secondary 0 0.3
XMsecondary1 secondary tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=2.72p pd=20u ps=20u
XMsecondary2 secondary tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=2.72p pd=20u ps=20u
XMsecondary3 secondary tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=2.72p pd=20u ps=20u
XMsecondary4 secondary tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=2.72p pd=20u ps=20u

* buffer and converter tails
Vbuffer buffer 0 0.3
Vconverter converter 0 0.3
XMbuffer buffer tail_bias VSS VSS sg13_lv_nmos w=160u l=1u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u
XMconverter converter tail_bias VSS VSS sg13_lv_nmos w=152u l=1u ng=38 ad=28.88p as=30.08p pd=166.4u ps=175u

.control
set num_threads=1
save tail_bias run vdd#branch v.xreference.vmeter#branch vring1#branch vring3#branch vring4#branch
echo "bias_mirror_tb: transient, asleep to 20 ns, awake to 140 ns"
tran 20p 140n 0 100p

* preset every raw measure to catch one that fails
let sleep_vdd_a = 1e30
let sleep_pin_a = 1e30
let run_high_v = 1e30
let wake_s = 1e30
let final_v = 1e30
let settle_s = 1e30
let tail_a = 1e30
let iref_a = 1e30
let vdd_a = 1e30
let tail_low_a = 1e30
let tail_high_a = 1e30

* measure sleep current
meas tran sleep_vdd_a avg vdd#branch from=10n to=19n
meas tran sleep_pin_a avg v.xreference.vmeter#branch from=10n to=19n

* measure wake and settling
meas tran run_high_v find v(run) at=40n
let run_half_v = run_high_v/2
meas tran wake_s when v(run)=$&run_half_v rise=1
meas tran final_v avg v(tail_bias) from=130n to=140n
let bias_error = abs(v(tail_bias)/final_v - 1)
meas tran settle_s when bias_error=0.01 cross=last

* measure currents at the end
meas tran tail_a avg vring1#branch from=130n to=140n
meas tran iref_a avg v.xreference.vmeter#branch from=130n to=140n
meas tran vdd_a avg vdd#branch from=130n to=140n
meas tran tail_low_a avg vring3#branch from=130n to=140n
meas tran tail_high_a avg vring4#branch from=130n to=140n

* stop on a failed measure
foreach name sleep_vdd_a sleep_pin_a run_high_v wake_s final_v settle_s tail_a iref_a vdd_a tail_low_a tail_high_a
  if $name > 1e29
    echo "bias_mirror_tb: measure $name failed"
    quit 1
  end
end

* print figures
let tail_ua = -1e6*tail_a
let iref_ua = 1e6*iref_a
let copy_error_pct = 100*(tail_ua/(6*iref_ua) - 1)
let tail_ua_vds_025 = -1e6*tail_low_a
let tail_ua_vds_035 = -1e6*tail_high_a
let bias_settle_ns = 1e9*(settle_s - wake_s)
let mirror_ua = -1e6*vdd_a
let sleep_na = 1e9*(sleep_pin_a - sleep_vdd_a)
echo "tail_ua = $&tail_ua"
echo "copy_error_pct = $&copy_error_pct"
echo "tail_ua_vds_025 = $&tail_ua_vds_025"
echo "tail_ua_vds_035 = $&tail_ua_vds_035"
echo "bias_settle_ns = $&bias_settle_ns"
echo "iref_ua = $&iref_ua"
echo "mirror_ua = $&mirror_ua"
echo "sleep_na = $&sleep_na"
.endc

.end
