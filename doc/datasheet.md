# wimclockring datasheet

wimclockring is a power-gated differential ring VCO for the clock PLL of an accelerator tile
on IHP SG13G2. It runs from the tile's shared 1.2 V rail and gives a CMOS clock of 1.8 to
2.2 GHz to the PLL's divider. Four dual-delay-path stages form the ring. Each stage has an NMOS
primary pair driven by the stage before, an NMOS secondary pair driven by the stage two back,
a cross-coupled PMOS latch, PMOS loads steered by the control voltage, a tail of 6 x iref, and
a kit rppd resistor from VDD to each output, which bounds the swing so that the delay follows
R x C rather than the rail. A cascoded mirror copies the 100 uA reference into the tails, a
control converter steers a copy of the tail current into the loads' diode so that the load
drive follows the rail, and a differential-to-CMOS buffer drives the divider. When the tile sleeps, every bias node is parked at a rail and the macro draws only
leakage. When enable rises the analog starts at once, and a sequencer on the 50 MHz reference
raises ready after a fixed count of reference edges that always follows settling.

## Block diagram

```
 vctrl --> control_converter --load_gate-----------+
                                                    v
 iref ---> bias_mirror ---tail_bias----> ring_core (4 x delay_cell) --p4, n4--> clock_buffer --> clk_out
                                            ^          (dummy loads on stages 1 to 3, start hold)
 clk_ref --> wake_sequencer --run, run_b-----------+-- park switches in every analog block
 enable  -->       |
 reset_n -->       +--> ready
```

| block | file | content |
|---|---|---|
| ring_core | spice/ring_core.spice, spice/delay_cell.spice | four resistor-bounded stages, phase wiring, dummy loads, start hold (drawn) |
| bias_mirror | spice/bias_mirror.spice | wide-swing cascoded NMOS mirror, 6 x iref into each tail |
| control_converter | spice/control_converter.spice | degenerated NMOS pair steering two cascoded tail_bias copies between a PMOS diode on VDD and VDD, against a reference that does not move with the rail |
| clock_buffer | spice/clock_buffer.spice | two mirror-loaded pairs, inverter chains, cross-coupled duty restore |
| wake_sequencer | rtl/wake_sequencer.sv, spice/wake_sequencer.spice | enable AND reset_n, clock gate, synchroniser, count of 6 edges |

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared tile rail and ground |
| vctrl | analog in | 0.2 to 1.0 V | loop-filter voltage, gate load only, frequency rises with it |
| iref | analog in | 100 uA sunk | reference from the PLL bias, opened by a series switch asleep |
| clk_ref | in | 50 MHz | reference clock and sequencer clock |
| enable | in | asynchronous | high runs, low sleeps |
| reset_n | in | asynchronous | low sleeps and clears the sequencer |
| clk_out | out | CMOS | to the divider input, held low asleep |
| ready | out | clk_ref domain | rises after the count, falls at once with enable or reset_n |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| VDD at the pins | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 105 | C |
| vctrl | 0.2 | 0.6 | 1.0 | V |
| iref | | 100 | | uA (tolerance: see below) |
| clk_ref | | 50 | | MHz |
| clk_out load | | one sg13g2_dfrbp_1 clock pin and 10 fF | | |

The figures below were simulated at five corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C),
ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C) and ff_hot (1.32 V, 105 C). Slow corners take the
kit's worst-case resistors and capacitors, fast ones the best case. Mismatch is 16 fixed seeds
at tt.

## Reference tolerance

The frequency follows iref, since the tails and the converter's full scale are both copies of
it: 10 % more iref raises f(0.2 V) by 1.8 % and f(1.0 V) by 2.8 % at tt, and f(0.2 V) by
2.1 % at ff_hot (`make iref`: tune at 90 and 110 uA at tt, ff_hot and ss_cold, on the
working tree that became commit 8a86471, before the converter's reference was parked asleep;
the CI run gives the same figures at 100 uA to within 0.1 MHz). tuning_low holds at ff_hot for iref up to about 102.7 uA, so the reference must be
held within +2.7 % of 100 uA. tuning_high is not met at ss_cold anywhere from 90 to 110 uA
(1.960 GHz at 110 uA), so there is no iref range over which both tuning rows hold.

| corner | f(0.2 V) at 90 / 100 / 110 uA | f(1.0 V) at 90 / 100 / 110 uA |
|---|---|---|
| tt | 1.5713 / 1.5971 / 1.6254 GHz | 2.0287 / 2.0903 / 2.1493 GHz |
| ff_hot | 1.7524 / 1.7898 / 1.8282 GHz | 2.2084 / 2.2755 / 2.3402 GHz |
| ss_cold | 1.4159 / 1.4319 / 1.4458 GHz | 1.8762 / 1.9252 / 1.9596 GHz |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit fa30e48 on
2026-12-26 (the CI run), unless its row names another. "Extracted" means the ring core as
Magic's capacitance extraction of the drawn layout (simulated with its parallel fingers
merged, which gives Magic's own netlist's figures), inside the schematics of the other blocks
with estimated wires. "Model" means the Python model, whose parameters come from block runs at
the same corner. Stretch rows are printed but gate nothing.

| row | limit | value | worst corner | source |
|---|---|---|---|---|
| tuning_low, f at 0.2 V control | at most 1.8 GHz | 1.4319 to 1.7898 GHz | ff_hot | extracted |
| tuning_high, f at 1.0 V control | at least 2.2 GHz | 1.9252 to 2.2754 GHz, **unmet** at ss_cold, ss_hot and tt | ss_cold | extracted |
| pushing, control trimmed for 2.0 GHz at 1.2 V: the worst of the slopes between adjacent supply levels and of the mean shift 3 to 14 ns after each 20 mV step | at most 10 %/V | 7.31 %/V (tt), 7.41 %/V (ff_cold), **unmet** at ff_hot (11.07 %/V), ss_cold (22.29 %/V) and ss_hot (28.12 %/V), each set by a step; between levels alone 3.3 to 13.8 %/V (ss_hot) | ss_hot | extracted |
| pushing, stretch, the same figure with its steps | at most 4 %/V | 7.314 %/V at best (tt), not met | | extracted |
| wake_settle, enable to within 1 % of final | at most 250 ns | 24.9 to 67.5 ns (early phase) | ss_hot | transistors, extracted core |
| wake_ready, latest reference phase | at most 248 ns | 119.7 to 120.0 ns | ss_cold | transistors, extracted core |
| ready_margin, ready after settling | at least 2 ns | 35.0 ns (least) | ss_hot | transistors, extracted core |
| function_typical, clk_out at 0.6 V control | 1.8 to 2.2 GHz | 1.8343 GHz | tt only | transistors, extracted core |
| function_corners, clk_out swing | at least 90 % | 99.97 % (least) | ss_hot | transistors, extracted core |
| sleep_current, sequencer included | at most 10 uA | 3.34 uA | ff_hot only | transistors, extracted core |
| duty_low, duty_high | 45 to 55 % | 49.11 to 50.38 % | ff_hot, ss_cold | extracted |
| duty, mean -+ 3 sigma of 16 samples | 45 to 55 % | 46.48 to 53.95 % | tt only | extracted |
| power at 2.0 GHz | at most 7 mW | 4.887 mW | tt only | transistors, extracted core |
| phase_noise at 10 MHz from 2.0 GHz | at most -105 dBc/Hz | -107.71 to -106.13 dBc/Hz | ff_hot | model, with .noise |
| phase_noise, stretch | at most -110 dBc/Hz | not met | | model, with .noise |
| model_agreement, model against the ring at 0.6 V | at most 3 % | 7.91 to 30.16 %, **unmet** | ss_cold | model and extracted |
| logic_bench, sequencer testbench failures | 0 | 0 | | RTL and gate netlist |
| logic_reset, outputs unknown after reset | 0 | 0 | | RTL and gate netlist |
| flow_drc, routed and filled sequencer, density rules apart | 0 | 0 | | routed layout |
| flow_setup_slack, slow corner, 5 % derate | at least 0 ns | 0.237 ns | slow | routed layout |
| flow_hold_slack, fast corner, 5 % derate | at least 0 ns | 0.124 ns | fast | routed layout |

The project adds rows of its own, held the same way.

| row | limit | value | worst corner | source |
|---|---|---|---|---|
| load_gate_noise, converter share at 10 MHz | at most -115 dBc/Hz | -113.15 to -110.80 dBc/Hz, **unmet** | ff_cold | .noise and extracted |
| tail_bias_noise, mirror share at 10 MHz | at most -118 dBc/Hz | -143.41 to -133.37 dBc/Hz | ss_cold | .noise and extracted |
| rewake_margin, ready after settling after a sleep of 16 or 96 ns, enable 1 ns before a clk_ref edge | at least 2 ns | 34.2 ns (least) | ss_hot | transistors, extracted core |
| stage_balance, spread of the stage delays | at most 12 % | 2.11 to 2.70 % | ss_cold | extracted |
| stage_gain, primary gain at the crossing | at least 2 | 2.22 (least) | ff_hot | schematic stage, broken loop |
| mirror_copy, tail against 6 x iref | -10 to 10 % | -0.31 to 2.91 % | ff_hot | schematic |
| search_error, trim distance from 2.0 GHz | at most 0.1 % | 0.002 to 3.51 %, **unmet** at ss_cold and ss_hot | ss_cold | extracted |
| f at 0.2 V, mean + 3 sigma of 16 samples | at most 1.8 GHz | 1.605 GHz | tt only | extracted |
| f at 1.0 V, mean - 3 sigma of 16 samples | at least 2.2 GHz | 2.002 GHz, **unmet** | tt only | extracted |
| flow_density, the kit's density rules on the routed sequencer after the kit's fill | 0 | 4 global density markers (AFil.g, M1.j, M3.j, M4.j), **unmet** | | routed layout, flow bench |
| ring core DRC and LVS | clean, matched | 0 errors, matched | | layout |
| ring_frequency of the drawn core alone | 0.7 to 3.0 GHz | 1.611 to 2.090 GHz | | extracted |

The drawn ring core takes 3474 um2. Of the planted faults, weak_tail (the mirror's reference
at 0.5 um) is caught by mirror_copy, early_ready (the count one edge short) by logic_bench,
and missing_tie (a substrate tie left out) by the kit's LU.b rule; wrap_polarity (the stage 1
secondary inputs left uncrossed) is not caught, since stage_balance stays under its 12 %
(10.17 to 11.42 % over the five corners in the CI run).


## Tuning

The frequency rises with vctrl at every corner. At tt the control range covers 1.597 to
2.090 GHz (CI run). The resistor sets the bottom of the range, so the fast corners stay under
1.8 GHz at 0.2 V (1.790 GHz at ff_hot), but the top of the range at the slow corners stops at
1.925 GHz (ss_cold) and 1.933 GHz (ss_hot) against the 2.2 GHz that the specification asks:
there the converter, whose input device is held by vctrl's own Vgs at 1.08 V, gives the
loads 48 to 97 mV less Vsg than 2.2 GHz needs, although the ring itself reaches it with its
stage gain at 2 or more (design notes, Window at full control). The curve plot below is still
that of the full-swing stage and has not been redrawn.

![Frequency against vctrl](tuning_curves.png)

## Supply pushing

The pushing figure is taken with vctrl trimmed for 2.0 GHz at 1.2 V. It is the worst of two
kinds of slope, each against the frequency at 1.2 V: the slopes between adjacent supply
levels (1.08, 1.14, 1.20, 1.26 and 1.32 V at the pins, each level read 12 to 26 ns into its
run), and at each level the mean frequency 3 to 14 ns after a 20 mV load step against the mean
before it (at 1.08 V the step is a release). Read it as the short-term shift of the clock
after a rail step, not as the static slope.

A step sets the figure at every corner: 7.31 %/V at tt and 7.41 %/V at ff_cold, inside the
specification's 10 %/V, and 11.07 %/V at ff_hot, 22.29 %/V at ss_cold and 28.12 %/V at ss_hot
(CI run). It is the release at 1.08 V everywhere but at ff_cold, where it is the step at
1.14 V (step slopes read again from the CI run's records of each level with the bench's own
windows). The slopes between levels alone, from the frequencies that the CI run printed at
each level, are 3.3 %/V at tt, 5.7 at ff_cold, 6.8 at ff_hot, 6.4 at ss_cold and 13.8 at
ss_hot, so the static slope is within 10 %/V everywhere but ss_hot. At ss_hot and ss_cold the
trim stops at 1.0 V control, 2.30 and 3.51 % under 2.0 GHz, and the steepest segment is 1.08
to 1.14 V, where the converter's input device and copies leave saturation. After a 20 mV step
the clock is back within 0.1 % of its new value in 3.3 to 6.8 ns. The curve plot below is
still that of the full-swing stage and has not been redrawn.

![Frequency against VDD](pushing_curve.png)

## Phase noise

Phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The model adds three terms in power at 10 MHz from the carrier.
The stages' own noise comes from equation 3 of the reference paper ("Design of Low Power
Delay Cell for Wide Tuning Voltage Controlled Oscillator for Frequency Synthesis
Applications", section III), with the tail current, swing and eta of a driven stage and the
stage's noise factor from .noise at its crossing. The converter's noise on load_gate and the
mirror's on tail_bias come from .noise, each times the ring's measured sensitivity to that
node. The estimate meets the -105 dBc/Hz limit at every corner but not the -110 dBc/Hz
stretch (CI run).

| corner | stages | load_gate | tail_bias | sum |
|---|---|---|---|---|
| tt | -108.73 | -111.20 | -136.78 | -106.78 |
| ss_hot | -108.50 | -113.15 | -136.33 | -107.21 |
| ss_cold | -109.39 | -112.69 | -133.37 | -107.71 |
| ff_cold | -108.54 | -110.80 | -143.41 | -106.51 |
| ff_hot | -107.27 | -112.51 | -142.23 | -106.13 |

All figures are in dBc/Hz at 10 MHz, model estimate. The plot below is that of the full-swing
stage and has not been redrawn.

![Phase noise estimate](phase_noise.png)

## Model

python/wimclockring/model.py gives the frequency against vctrl, VDD and temperature from
equation 8 of the same paper (section IV), f = Iss / (2N Vsw C), with the tail current and
swing of a driven stage at five control voltages, three rail levels and three temperatures,
and C fixed where the stage runs at 0.6 V control. On the resistor-bounded stage it is still
the fit of the full-swing stage, and its driven stage runs faster than a stage in the ring:
at 0.6 V it reads 7.9 % (ff_hot) to 30.2 % (ss_cold) above the whole drawn ring (CI run), past the specification's 3 %.
The model's figure below is that of the full-swing stage and has not been redrawn.

![Model against transistors](model_frequency.png)

## Layout

The ring core is drawn by layout/ring_core.py with the kit's PCells. The four stages stand
side by side as columns, with the PMOS devices in an n-well along the top and the fingers of
each stage's tail at the bottom, and the resistors as kit rppd bars. It is DRC-clean in the
kit's KLayout deck and LVS-matched in netgen, and it takes 3474 um2. The other blocks are not
drawn yet.

![Ring core layout](ring_core_layout.png)

## Wake sequence

Hold enable low (or reset_n low) to park the macro. When both are high, run rises through
two stdcell gates, the mirror's series switch closes and tail_bias rises, and a detector on
tail_bias releases the start hold on n1 once the tails conduct, so the ring starts unbalanced
in its four-stage mode. The converter's self-biased reference also has a state with no
current, so a start-up pulls its loop on at wake until the reference passes about 0.4 V.
Asleep the reference is parked at VSS, so the start-up acts at every wake and the converter
starts from the same state whatever the sleep before it. clk_ref reaches the sequencer's
flops through one clock gate opened by run, a two-flop synchroniser starts the count, and
ready is registered on the sixth gated rising edge of clk_ref. With enable at least 1 ns
before a clk_ref edge, ready rises 101 to 121 ns after enable, and it falls at once when
enable or reset_n falls. An enable-low pulse of any width that brings run low restarts the
whole count, because every flop is cleared while run is low.

At every corner the clock is within 1 % of its final frequency 24.9 to 70.6 ns after
enable (ss_hot slowest), tail_bias within 1 % after 32.3 to 42.4 ns, and ready comes at
102.2 to 120.0 ns over the two reference phases, so ready follows settling by 35.0 ns or
more (CI run, enable 18 ns and 0.5 ns after a clk_ref edge). After a sleep of 16 or 96 ns,
with enable rising again 1 ns before a clk_ref edge, the clock settles 23.7 to 67.3 ns after
enable and ready follows it by 34.2 ns or more (rewake_margin, CI run). Shorter pulses were
simulated outside CI: after 1 ns at every corner and 0.3 ns at ss_cold and ss_hot (at the pin,
with 100 ps edges) the count restarted and ready followed settling by 35.8 ns or more (design
notes, Converter reference floating through a short sleep). The sequencer's own testbench
sweeps the enable phase over a whole reference period in 0.1 ns steps, drives short enable
and reset_n pulses and enable falling during the count, and finds no failure on the RTL or
on the gate netlist. The plot below is that of the full-swing stage and has not been redrawn.

![Wake at tt](wake_tt.png)

## Power-down

Asleep, every ring output and the load drive are parked at VDD, tail_bias, cascode_bias and
the converter's reference at VSS, the iref pin is opened by its series switch, the
converter's transconductor is cut, the buffer's tail is off and clk_out is held low. No flop toggles, because clk_ref is gated
by run. The sleep figure below is taken with clk_ref running; a stopped clk_ref was not
simulated.

Asleep the macro draws 3.34 uA at ff_hot with clk_ref running, the sequencer included (CI
run), against the specification's 10 uA.

## Simulating the macro

The top subcircuit is `wimclockring vctrl iref clk_ref enable reset_n clk_out ready VDD VSS`
in spice/wimclockring.spice. It includes spice/clock_core.spice (the analog blocks and
their wire estimates) and spice/wake_sequencer.spice (the sequencer's stdcell netlist), so
your deck needs the kit's model libraries, the kit's stdcell SPICE and the option
`method=gear reltol=1e-4`. The drawn ring core is simulated by `signoff` from Magic's
capacitance extraction of build/layout/ring_core.gds, with the parallel fingers of each
device merged into one instance with m (`make layout` writes
build/extracted/ring_core_merged.spice), which gives the figures of Magic's own netlist in a
third of the time. You can reproduce every figure of this sheet with the commands below,
from the project's root.

| command | what it runs |
|---|---|
| `make run` | the whole macro waking at tt, one phase of clk_ref |
| `signoff sim signoff/wimclockring.toml BENCH --corner CORNER` | one bench at one corner, with the extracted core |
| `make model` | the model bench at tt |
| `make iref` | tune at 90 and 110 uA of iref at tt, ff_hot and ss_cold |
| `make check` | every bench at every corner, as CI does |

The pin iref sits near 0.8 V awake, so your reference must hold its 100 uA into that
voltage. The benches feed it from the output of a 1:1 kit PMOS mirror (L 2 um) on its own
1.5 V supply, whose diode side takes a 100 uA bench current. Drive vctrl through your loop
filter (the benches use 10 kohm and 20 pF with 2 pF across). The model's parameters at each
corner are written to model_parameters.json in the bench's run folder, and `python3
python/wimclockring/model.py FILE` prints the model's frequency table, phase noise, pushing
and supply spur from it.

## Not met

These rows stand unmet, each with its best figure from the CI run. The design notes give the
analysis and the attempts behind each.

| row | limit | figure at the worst corner | attempts |
|---|---|---|---|
| tuning_high | at least 2.2 GHz | 1.925 GHz at ss_cold | 7 (3 on the resistor stage after attempt 4) |
| pushing, with the steps | at most 10 %/V | 28.1 %/V at ss_hot, from the release at 1.08 V (13.8 %/V between levels alone; 7.31 %/V at tt) | 7 |
| model_agreement | at most 3 % | 30.16 % at ss_cold | 3 (the fit is still the full-swing stage's) |
| load_gate_noise (own row) | at most -115 dBc/Hz | -110.80 dBc/Hz at ff_cold | 2 |
| search_error (own row) | at most 0.1 % | 3.51 % at ss_cold | follows tuning_high |
| f at 1.0 V, mean - 3 sigma (own row) | at least 2.2 GHz | 2.002 GHz at tt | follows tuning_high |
| flow_density (own row) | 0 | 4 global density markers after the kit's fill | 2 |

The stretch rows (pushing at most 4 %/V, phase noise at most -110 dBc/Hz) are not met.
