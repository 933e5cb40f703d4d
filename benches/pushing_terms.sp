pushing_terms: supply pushing of the ring split by term

.include spice/clock_core.spice
.include benches/fixture.spice

.param control = 0.7

* pins at the level under test
Vss VSS 0 0
Vdd VDD 0 {vdd}

* macro as built, at a fixed control
xreference iref VSS bench_reference
Vcontrol vctrl 0 {control}
xrun run run_b VSS bench_run level={vdd}
xcore vctrl iref clk_out run run_b VDD VSS clock_core
xdivider clk_out VSS bench_divider level={vdd}

* ring with the converter held
* The loads' Vsg is held at its value at 1.2 V by a source from VDD, so what moves with the
* rail here is the ring, its tails and its loads, never the converter.
xheld_reference held_iref VSS bench_reference
Iheld_extra 0 held_iref 0
xheld_bias held_iref held_tail_bias run run_b VDD VSS bias_mirror
Vheld_vsg VDD held_load_gate 0.6
xheld_ring held_p4 held_n4 held_load_gate held_tail_bias run VDD VSS ring_core
xheld_buffer held_p4 held_n4 held_clk_out held_tail_bias run run_b VDD VSS clock_buffer
xheld_divider held_clk_out VSS bench_divider level={vdd}

* tail current probe
* A copy of the held ring's stage-1 tail sees its gate and drain voltages.
* Keep its size equal to xtail in delay_cell.
Eprobe_gate probe_gate 0 held_tail_bias 0 1
Eprobe_drain probe_copy 0 xheld_ring.common1 0 1
Vprobe probe_copy probe_drain 0
xprobe probe_drain probe_gate 0 0 sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u

.ic v(xcore.xring.n1)={vdd} v(xcore.xring.p1)={vdd / 2} v(xheld_ring.n1)={vdd} v(xheld_ring.p1)={vdd / 2}
.save v(VDD) v(xcore.p4) v(xcore.n4) v(held_p4) v(held_n4) v(xcore.load_gate) i(Vprobe)

.control
option noinit
set numdgt=15

* nominal rail, and the loads' Vsg that the held ring keeps
alter Vdd dc=1.2
tran 2p 30n
meas tran macro_t0 when v(xcore.p4)=v(xcore.n4) rise=10 from=8n
meas tran macro_t1 when v(xcore.p4)=v(xcore.n4) rise=30 from=8n
meas tran load_gate avg v(xcore.load_gate) from=10n to=30n
let vsg_hold = 1.2 - load_gate
set vsg_text = "$&vsg_hold"
echo "load_vsg_v = $vsg_text"
alter Vheld_vsg dc=$vsg_text

* each rail level
foreach level 1.08 1.2 1.32
  alter Vdd dc=$level
  tran 2p 30n
  meas tran macro_t0 when v(xcore.p4)=v(xcore.n4) rise=10 from=8n
  meas tran macro_t1 when v(xcore.p4)=v(xcore.n4) rise=30 from=8n
  meas tran held_t0 when v(held_p4)=v(held_n4) rise=10 from=8n
  meas tran held_t1 when v(held_p4)=v(held_n4) rise=30 from=8n
  meas tran tail avg i(Vprobe) from=10n to=30n
  let macro_ghz = 20 / (macro_t1 - macro_t0) / 1e9
  let held_ghz = 20 / (held_t1 - held_t0) / 1e9
  let tail_ua = 1e6 * tail
  echo "level $level macro_ghz $&macro_ghz held_ghz $&held_ghz tail_ua $&tail_ua"
end

* tail current sensitivity, 2 % more iref on the held ring at 1.2 V
alter Vdd dc=1.2
alter Iheld_extra dc=2u
tran 2p 30n
meas tran held_t0 when v(held_p4)=v(held_n4) rise=10 from=8n
meas tran held_t1 when v(held_p4)=v(held_n4) rise=30 from=8n
meas tran tail avg i(Vprobe) from=10n to=30n
let held_ghz = 20 / (held_t1 - held_t0) / 1e9
let tail_ua = 1e6 * tail
echo "iref_plus held_ghz $&held_ghz tail_ua $&tail_ua"

* load sensitivity, 5 mV more Vsg on the held ring at 1.2 V
alter Iheld_extra dc=0
let vsg_plus = $vsg_text + 0.005
set vsg_plus_text = "$&vsg_plus"
alter Vheld_vsg dc=$vsg_plus_text
tran 2p 30n
meas tran held_t0 when v(held_p4)=v(held_n4) rise=10 from=8n
meas tran held_t1 when v(held_p4)=v(held_n4) rise=30 from=8n
let held_ghz = 20 / (held_t1 - held_t0) / 1e9
echo "vsg_plus held_ghz $&held_ghz"
.endc

.end
