wake_sequencer testbench

.include ../spice/wake_sequencer.spice

* rails
Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vss VSS 0 0

* reference clock, rising through mid-rail at 10 ns and every 20 ns after
Vclk clk_drive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
Rclk clk_drive clk_ref 1k

* reset_n held high
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset_n 1k

* enable
* Rises 2 ns before the edge at 210 ns, then drops for 3 ns from 385 ns and
* returns 2 ns before the edge at 390 ns to show the clear and the restart.
Venable enable_drive 0 pwl(0 0 207.95n 0 208.05n {vdd} 384.95n {vdd} 385.05n 0 387.95n 0 388.05n {vdd})
Renable enable_drive enable 1k

* sequencer under test
Xdut clk_ref enable reset_n ready run run_b kick_b VDD VSS wake_sequencer

* park switch gates, 1.5 pF each
Xrun_load run VSS cap_cmim w=31.6u l=31.6u
Xrun_b_load run_b VSS cap_cmim w=31.6u l=31.6u

* ready into the next block, 10 fF
Xready_load ready VSS cap_cmim w=2.55u l=2.55u

* kick_b into the ring's hold PMOS and its wire
Xkick_gate VDD kick_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xkick_wire kick_b VSS cap_cmim w=2.55u l=2.55u

.control
set num_threads=1
save enable run ready kick_b VDD vdd#branch
echo "wake_sequencer_tb: transient, asleep to 208 ns, awake with a 3 ns enable-low pulse at 385 ns, to 440 ns"
tran 10p 440n 0 50p

* preset every raw measure to catch one that fails
let rail_v = 1e30
let sleep_a = 1e30
let enable_rise_s = 1e30
let run_rise_s = 1e30
let kick_rise_s = 1e30
let ready_rise_s = 1e30
let enable_fall_s = 1e30
let ready_fall_s = 1e30
let enable_return_s = 1e30
let kick_return_s = 1e30

* measure sleep current over 10 cycles
meas tran sleep_a avg vdd#branch from=5n to=205n

* measure the wake
meas tran rail_v find v(VDD) at=5n
let half_v = rail_v/2
meas tran enable_rise_s when v(enable)=$&half_v rise=1
meas tran run_rise_s when v(run)=$&half_v rise=1
meas tran kick_rise_s when v(kick_b)=$&half_v rise=1
meas tran ready_rise_s when v(ready)=$&half_v rise=1

* measure the clear and the restart
meas tran enable_fall_s when v(enable)=$&half_v fall=1
meas tran ready_fall_s when v(ready)=$&half_v fall=1
meas tran enable_return_s when v(enable)=$&half_v rise=2
meas tran kick_return_s when v(kick_b)=$&half_v rise=2

* stop on a failed measure
foreach name rail_v sleep_a enable_rise_s run_rise_s kick_rise_s ready_rise_s enable_fall_s ready_fall_s enable_return_s kick_return_s
  if $name > 1e29
    echo "wake_sequencer_tb: measure $name failed"
    quit 1
  end
end

* print figures
let seq_ready_ns = 1e9*(ready_rise_s - enable_rise_s)
let seq_kick_ns = 1e9*(kick_rise_s - enable_rise_s)
let seq_run_ns = 1e9*(run_rise_s - enable_rise_s)
let seq_clear_ns = 1e9*(ready_fall_s - enable_fall_s)
let seq_restart_kick_ns = 1e9*(kick_return_s - enable_return_s)
let seq_sleep_na = -1e9*sleep_a
echo "seq_ready_ns = $&seq_ready_ns"
echo "seq_kick_ns = $&seq_kick_ns"
echo "seq_run_ns = $&seq_run_ns"
echo "seq_clear_ns = $&seq_clear_ns"
echo "seq_restart_kick_ns = $&seq_restart_kick_ns"
echo "seq_sleep_na = $&seq_sleep_na"
.endc

.end
