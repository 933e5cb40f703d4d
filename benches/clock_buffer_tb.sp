clock_buffer testbench
.include spice/clock_buffer.spice

.param freq=2.0e9 amplitude=0.4
.param t_start=0.2n t_end=1 t_sleep=1

* feed the rail and sense the buffer alone
Vdd supply 0 {vdd}
Rdd supply VDD 1
Vsense VDD vdd_buffer 0
Vss VSS 0 0

* drive the inputs as ring stage 4
* Each source is the Thevenin voltage of a ring output, VDD less the tail current times the
* 6-square rppd, so the node behind the resistor rounds its edges as the ring does. The
* square wave has edges of about an eighth of a period, and the envelope opens over 0.5 ns.
.func shape(t) {tanh(3*sin(6.283185307*freq*(t-t_start)))/tanh(3)}
.func envelope(t) {min(max((t-t_start)/0.5n, 0), 1) * min(max((t_end-t)/0.5n, 0), 1)}
Bdrive_p drive_p 0 V = {vdd} - envelope(time)*amplitude*(1 + shape(time))/2
Bdrive_n drive_n 0 V = {vdd} - envelope(time)*amplitude*(1 - shape(time))/2
Xring_p drive_p inp VSS rppd w=1u l=6u
Xring_n drive_n inn VSS rppd w=1u l=6u
Xnode_p inp VSS cparasitic c=60f
Xnode_n inn VSS cparasitic c=60f

* bias tail_bias from a 100 uA reference
* The reference stops asleep, so the park device holds tail_bias at VSS with no current.
Vbench bench 0 1.5
Iref ref_gate 0 PWL(0 100u {t_sleep} 100u {t_sleep+100p} 0)
XREFP ref_gate ref_gate bench bench sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XSOURCEP tail_bias ref_gate bench bench sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XREFN tail_bias tail_bias VSS VSS sg13_lv_nmos w=32u l=1u ng=8 ad=5.44p as=6.12p pd=40.16u ps=45.52u
XPARKN tail_bias run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* run from the start, sleep at t_sleep
Vrun run_source 0 PWL(0 {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
Vrun_b run_b_source 0 PWL(0 0 {t_sleep} 0 {t_sleep+100p} {vdd})
Rrun run_source run 1k
Rrun_b run_b_source run_b 1k

* place the buffer
Xbuffer inp inn clk_out tail_bias run run_b vdd_buffer VSS clock_buffer

* load with the divider's first flop and 10 fF of wire
Xdivider divided_q divided_qn clk_out divided_qn run VDD VSS sg13g2_dfrbp_1
Xwire clk_out VSS cparasitic c=10f

.control
set num_threads=1

* declare every vector that outlives one run
* A vector first set after a run lives in that run's plot and is lost at the next one.
let failures = 0
let duty_low = 100
let duty_high = 0
let swing_low = 1000
let input_error = 0
let current_high = 0
let t_start = 0.2e-9
let t_settle = 2.5e-9
let frequency = 0
let period = 0
let vsw = 0
let amplitude = 0
let t_measure = 0
let t_stop = 0
let attempt = 0
let in_error = 0
let ratio = 0
let half = 0
let t_end = 0
let t_sleep = 0
let t_from = 0

* The node's time constant sets how much of the source's swing reaches inp. Start from the
* typical value and correct it from each run, so that the next case opens near its swing.
let tau = 110e-12

foreach swing_mv 500 350 250
  foreach freq_mhz 1400 2000 2600
    let frequency = $freq_mhz*1e6
    let period = 1/frequency
    let vsw = $swing_mv/1000
    let t_measure = t_start + t_settle
    let t_stop = t_measure + 11.5*period
    let attempt = 0
    let in_error = 1

    * set the source so that inp swings by vsw, and run again once if it misses by 3 %
    while attempt < 2 & abs(in_error) > 0.03
      let amplitude = vsw/tanh(period/(4*tau))
      alterparam freq = $&frequency
      alterparam amplitude = $&amplitude
      reset
      tran 2p $&t_stop 0 2p

      * read the swing at inp over the cycles measured
      let in_max = -100
      let in_min = 100
      meas tran in_max max v(inp) from=$&t_measure to=$&t_stop > /dev/null
      meas tran in_min min v(inp) from=$&t_measure to=$&t_stop > /dev/null
      if in_max = -100 | in_min = 100
        let failures = failures + 1
        break
      end
      let in_error = (in_max - in_min)/vsw - 1
      let ratio = min((in_max - in_min)/amplitude, 0.99)
      let tau = period/(2*ln((1 + ratio)/(1 - ratio)))
      let attempt = attempt + 1
    end
    if abs(in_error) > abs(input_error)
      let input_error = in_error
    end
    if abs(in_error) > 0.05
      echo "error: inp swings $&in_error away from $swing_mv mV"
      let failures = failures + 1
    end

    * set the threshold at half the rail
    let half = v(supply)[0]/2

    * measure ten cycles edge by edge
    let t_rise = -1
    meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_measure > /dev/null
    if t_rise < 0
      let failures = failures + 1
    end
    let t_first = t_rise
    let duty_sum = 0
    let high_min = 10
    let low_max = -10
    let cycle = 0
    while cycle < 10
      let t_fall = -1
      let t_next = -1
      let v_high = -100
      let v_low = -100
      meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise > /dev/null
      meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall > /dev/null
      let t_mid = (t_rise + t_fall)/2
      meas tran v_high find v(clk_out) at=$&t_mid > /dev/null
      let t_mid = (t_fall + t_next)/2
      meas tran v_low find v(clk_out) at=$&t_mid > /dev/null
      if t_fall < 0 | t_next < 0 | v_high = -100 | v_low = -100
        let failures = failures + 1
        break
      end
      let duty_sum = duty_sum + (t_fall - t_rise)/(t_next - t_rise)
      let high_min = min(high_min, v_high)
      let low_max = max(low_max, v_low)
      let t_rise = t_next
      let cycle = cycle + 1
    end

    * take the current over the same whole cycles
    let i_awake = -1
    meas tran i_awake avg i(vsense) from=$&t_first to=$&t_rise > /dev/null
    if i_awake = -1
      let failures = failures + 1
    end

    * report the case
    let duty_pct = 10*duty_sum
    let swing_pct = 50*(high_min - low_max)/half
    let buffer_ua = 1e6*i_awake
    let duty_low = min(duty_low, duty_pct)
    let duty_high = max(duty_high, duty_pct)
    let swing_low = min(swing_low, swing_pct)
    let current_high = max(current_high, buffer_ua)
    if failures = 0
      echo "duty_{$swing_mv}mv_{$freq_mhz}mhz_pct = $&duty_pct"
      if $swing_mv = 350 & $freq_mhz = 2000
        echo "buffer_ua = $&buffer_ua"
      end
    end
  end
end

* run at 2.0 GHz, stop the inputs at VDD, then sleep
* The average asleep is taken 20 ns after run falls, once the tail nodes have leaked down.
let period = 0.5e-9
let vsw = 0.35
let amplitude = vsw/tanh(period/(4*tau))
let t_end = t_start + 4e-9
let t_sleep = t_end + 0.5e-9
let t_stop = t_sleep + 30e-9
let t_from = t_sleep + 20e-9
alterparam freq = 2.0e9
alterparam amplitude = $&amplitude
alterparam t_end = $&t_end
alterparam t_sleep = $&t_sleep
reset
tran 2p $&t_stop 0 20p
let i_sleep = -1
let v_asleep = -100
meas tran i_sleep avg i(vsense) from=$&t_from to=$&t_stop > /dev/null
meas tran v_asleep max v(clk_out) from=$&t_from to=$&t_stop > /dev/null
if i_sleep = -1 | v_asleep = -100
  let failures = failures + 1
end
if v_asleep > 0.1*half
  echo "error: clk_out is not low asleep"
  let failures = failures + 1
end
let buffer_sleep_na = 1e9*i_sleep
let input_error_pct = 100*input_error

if failures = 0
  echo "duty_min_pct = $&duty_low"
  echo "duty_max_pct = $&duty_high"
  echo "clk_swing_pct = $&swing_low"
  echo "buffer_ua_max = $&current_high"
  echo "buffer_sleep_na = $&buffer_sleep_na"
  echo "input_swing_error_pct = $&input_error_pct"
else
  echo "error: $&failures measurements failed"
end
.endc

.end
