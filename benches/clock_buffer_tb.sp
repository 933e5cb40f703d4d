clock_buffer testbench
.include spice/clock_buffer.spice

.param freq=2.0e9
.param t_wake=1n t_sleep=16n

* feed the rail and sense the buffer alone
Vdd supply 0 {vdd}
Rdd supply VDD 1
Vsense VDD vdd_buffer 0
Vss VSS 0 0

* drive the inputs as ring stage 4 through its node impedance
* Both outputs sit at VDD asleep. Awake they swing from VDD down by 0.5 V with a 6 % second
* harmonic, and the envelope ramps over 1 ns at wake and at sleep.
.func envelope(t) {min(max((t-t_wake)/1n, 0), 1) * min(max((t_sleep-t)/1n, 0), 1)}
Bring_p ring_p 0 V = {vdd} - envelope(time)*(0.25 - 0.24*(sin(6.283185*freq*(time-t_wake)) + 0.06*sin(12.56637*freq*(time-t_wake))))
Bring_n ring_n 0 V = {vdd} - envelope(time)*(0.25 + 0.24*(sin(6.283185*freq*(time-t_wake)) - 0.06*sin(12.56637*freq*(time-t_wake))))
Rring_p ring_p inp 2k
Rring_n ring_n inn 2k

* bias the tails from a 100 uA reference
* The switch opens the reference asleep, so the park device holds tail_bias at VSS with no current.
Vbench bench 0 {vdd}
Iref ref_gate 0 100u
XREFP ref_gate ref_gate bench bench sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSOURCEP source_drain ref_gate bench bench sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSWITCHP tail_bias run_b source_drain bench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XREFN tail_bias tail_bias VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XPARKN tail_bias run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sleep at the start, wake at t_wake, sleep again at t_sleep
Vrun run_source 0 PWL(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
Vrun_b run_b_source 0 PWL(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0 {t_sleep} 0 {t_sleep+100p} {vdd})
Rrun run_source run 1k
Rrun_b run_b_source run_b 1k

* place the buffer
Xbuffer inp inn clk_out tail_bias run run_b vdd_buffer VSS clock_buffer

* load with the divider's first flop and 10 fF of kit wire capacitance
Xdivider divided_q divided_qn clk_out divided_qn run VDD VSS sg13g2_dfrbp_1
Xwire clk_out VSS cparasitic c=10f

.control
set num_threads=1
let failures = 0

foreach frequency 2.0e9 1.8e9 2.2e9
  alterparam freq = $frequency
  reset

  * run on into sleep at 2.0 GHz only
  if $frequency = 2.0e9
    tran 2p 56n 0 2p
  else
    tran 2p 16n 0 2p
  end

  * set the threshold and the input difference
  let period = 1/$frequency
  let half = v(supply)[0]/2
  let vdiff = v(inp) - v(inn)

  * find the first rising edge of the last ten whole cycles
  * The envelope starts to fall 1 ns before t_sleep, so every cycle measured ends before that.
  let t_search = 15n - 10.5*period
  let t_rise = -1
  meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_search > /dev/null
  if t_rise < 0
    let failures = failures + 1
  end
  let t_first = t_rise

  * measure ten cycles edge by edge
  * Each input crossing is taken within one period before its output edge, which holds while
  * the delay stays below a period.
  let duty_sum = 0
  let delay_sum = 0
  let high_min = 10
  let low_max = -10
  let cycle = 0
  while cycle < 10
    * find the cycle's edges, its input crossings and its levels
    let t_fall = -1
    let t_next = -1
    let t_in_rise = -1
    let t_in_fall = -1
    let v_high = -100
    let v_low = -100
    meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise > /dev/null
    meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall > /dev/null
    let t_back = t_rise - period
    meas tran t_in_rise when vdiff=0 rise=1 td=$&t_back > /dev/null
    let t_back = t_fall - period
    meas tran t_in_fall when vdiff=0 fall=1 td=$&t_back > /dev/null
    let t_mid = (t_rise + t_fall)/2
    meas tran v_high find v(clk_out) at=$&t_mid > /dev/null
    let t_mid = (t_fall + t_next)/2
    meas tran v_low find v(clk_out) at=$&t_mid > /dev/null
    if t_fall < 0 | t_next < 0 | t_in_rise < 0 | t_in_fall < 0 | v_high = -100 | v_low = -100
      let failures = failures + 1
    end
    * accumulate duty, delay and levels
    let duty_sum = duty_sum + (t_fall - t_rise)/(t_next - t_rise)
    let delay_sum = delay_sum + (t_rise - t_in_rise) + (t_fall - t_in_fall)
    if v_high < high_min
      let high_min = v_high
    end
    if v_low > low_max
      let low_max = v_low
    end
    let t_rise = t_next
    let cycle = cycle + 1
  end
  let duty_pct = 10*duty_sum

  * report the 1.8 and 2.2 GHz runs
  if $frequency = 1.8e9
    if failures = 0
      echo "buffer_duty_18_pct = $&duty_pct"
    end
  end
  if $frequency = 2.2e9
    if failures = 0
      echo "buffer_duty_22_pct = $&duty_pct"
    end
  end

  * take current, delay, swing and sleep from the 2.0 GHz run
  * The sentinels lie outside every value that a measure can return, so an unchanged one
  * marks a failed measure, which leaves its vector as it was.
  if $frequency = 2.0e9
    let i_awake = -1
    let i_sleep = -1
    let v_asleep = -100
    meas tran i_awake avg i(vsense) from=$&t_first to=$&t_rise > /dev/null
    meas tran i_sleep avg i(vsense) from=46n to=56n > /dev/null
    meas tran v_asleep max v(clk_out) from=46n to=56n > /dev/null
    if i_awake = -1 | i_sleep = -1 | v_asleep = -100
      let failures = failures + 1
    end
    if v_asleep > 0.1*half
      echo "error: clk_out is not low asleep"
      let failures = failures + 1
    end
    let buffer_ua = 1e6*i_awake
    let buffer_sleep_na = 1e9*i_sleep
    let buffer_delay_ps = 1e12*delay_sum/20
    let buffer_swing_pct = 50*(high_min - low_max)/half
    if failures = 0
      echo "buffer_duty_pct = $&duty_pct"
      echo "buffer_swing_pct = $&buffer_swing_pct"
      echo "buffer_ua = $&buffer_ua"
      echo "buffer_delay_ps = $&buffer_delay_ps"
      echo "buffer_sleep_na = $&buffer_sleep_na"
    end
  end
end

if failures > 0
  echo "error: $&failures measurements failed"
end
.endc

.end
