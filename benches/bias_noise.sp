bias_noise: shared bias noise and the ring's sensitivity to it

.include spice/ring_core.spice
.include spice/bias_mirror.spice
.include spice/control_converter.spice

* rails, awake
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrun run 0 {vdd}
Vrun_b run_b 0 0

* noise copy of the bias
* The reference current is noiseless here, so only the macro's own devices count. Keep the
* tail and load copies equal to xtail, xsecondary_tail and xload_n in delay_cell.
Inoise_ref 0 noise_iref dc 100u ac 1
xnoise_mirror noise_iref noise_tail_bias run run_b VDD VSS bias_mirror
Vnoise_tail noise_tail_drain 0 0.3
xnoise_tail1 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
xnoise_tail2 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
xnoise_tail3 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
xnoise_tail4 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
xnoise_secondary1 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20u pd=20u
xnoise_secondary2 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20u pd=20u
xnoise_secondary3 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20u pd=20u
xnoise_secondary4 noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=2.72p ad=2.72p ps=20u pd=20u
xnoise_buffer noise_tail_drain noise_tail_bias VSS VSS sg13_lv_nmos w=160u l=1u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
Vnoise_control noise_vctrl 0 0.6
xnoise_converter noise_vctrl noise_load_gate noise_tail_bias run VDD VSS control_converter
Vnoise_load noise_load_drain 0 {vdd - 0.3}
xnoise_load1 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load2 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load3 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load4 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load5 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load6 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load7 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnoise_load8 noise_load_drain noise_load_gate VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* ring with offsets on its bias
* Series sources step tail_bias and load_gate by 10 mV to read the frequency sensitivity.
* The ring has a run of its own, low for the two .noise runs and high for the transients, so
* that the noise runs' operating point holds a parked ring: the DC solution of a running ring
* is its balanced point, which Newton may miss (at ss_cold with the merged core it did, and
* ngspice fell back to a transient operating point that ran for over 15 minutes).
Vring_awake ring_awake 0 0
Bring_run ring_run 0 V = v(ring_awake) * v(VDD)
Bring_run_b ring_run_b 0 V = (1 - v(ring_awake)) * v(VDD)
Iring_ref 0 ring_iref dc 100u
xring_mirror ring_iref ring_tail_bias ring_run ring_run_b VDD VSS bias_mirror
Vring_control ring_vctrl 0 0.6
xring_converter ring_vctrl ring_load_gate ring_tail_bias ring_run VDD VSS control_converter
Vtail_offset ring_tail_bias_offset ring_tail_bias 0
Vload_offset ring_load_gate_offset ring_load_gate 0
xring p4 n4 ring_load_gate_offset ring_tail_bias_offset ring_run VDD VSS ring_core
* The stand-ins sit on a copy of stage 1's common node, as the buffer's input pairs sit on a
* tail node that follows the ring's common mode.
Ebuffer_common buffer_common 0 xring.common1 0 1
xbuffer_p1 buffer_common p4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_p2 buffer_common p4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_n1 buffer_common n4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xbuffer_n2 buffer_common n4 buffer_common VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ic v(xring.n1)={vdd} v(xring.p1)={vdd / 2}

.control
option noinit

* noise at 10 MHz on each shared node
* Results are kept in shell variables, since every analysis opens a new plot.
noise v(noise_tail_bias) Inoise_ref dec 1 10meg 100meg
setplot noise1
let value = 1e9 * onoise_spectrum[0]
set tail_nv = "$&value"
noise v(noise_load_gate) Inoise_ref dec 1 10meg 100meg
setplot noise3
let value = 1e9 * onoise_spectrum[0]
set load_nv = "$&value"

* frequency at each offset of tail_bias and load_gate, with the ring awake
* No run at zero offset: the central differences do not use it.
alter Vring_awake dc=1
foreach step 1 2 3 4
  if $step = 1
    alter Vtail_offset dc=-0.01
  end
  if $step = 2
    alter Vtail_offset dc=0.01
  end
  if $step = 3
    alter Vtail_offset dc=0
    alter Vload_offset dc=-0.01
  end
  if $step = 4
    alter Vload_offset dc=0.01
  end
  tran 2p 45n
  meas tran first when v(p4)=v(n4) rise=15
  meas tran last when v(p4)=v(n4) rise=35
  let value = 20 / (last - first)
  set f$step = "$&value"
end

* phase noise at 10 MHz from each node, S_f / (2 df^2)
let tail_bias_nv = $tail_nv
let load_gate_nv = $load_nv
* ring frequency at the nominal bias, as the mean of the two tail_bias offsets
let bias_noise_f_ghz = ($f1 + $f2) / 2e9
let tail_bias_ghz_per_v = ($f2 - $f1) / 0.02 / 1e9
let load_gate_ghz_per_v = ($f4 - $f3) / 0.02 / 1e9
let tail_bias_pn_dbc = 10 * log10((tail_bias_ghz_per_v * tail_bias_nv)^2 / 2e14)
let load_gate_pn_dbc = 10 * log10((load_gate_ghz_per_v * load_gate_nv)^2 / 2e14)
let shared_bias_pn_dbc = 10 * log10(10^(tail_bias_pn_dbc / 10) + 10^(load_gate_pn_dbc / 10))
echo "tail_bias_nv = $&tail_bias_nv"
echo "load_gate_nv = $&load_gate_nv"
echo "bias_noise_f_ghz = $&bias_noise_f_ghz"
echo "tail_bias_ghz_per_v = $&tail_bias_ghz_per_v"
echo "load_gate_ghz_per_v = $&load_gate_ghz_per_v"
echo "tail_bias_pn_dbc = $&tail_bias_pn_dbc"
echo "load_gate_pn_dbc = $&load_gate_pn_dbc"
echo "shared_bias_pn_dbc = $&shared_bias_pn_dbc"
.endc

.end
