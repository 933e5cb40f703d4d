# wimclockring datasheet

wimclockring is a power-gated differential ring VCO for the clock PLL of an accelerator tile
on IHP SG13G2. It runs from the tile's shared 1.2 V rail and gives a CMOS clock of 1.8 to
2.2 GHz to the PLL's divider. Four dual-delay-path stages form the ring. Each stage has an NMOS
primary pair driven by the stage before, a PMOS secondary pair driven by the stage two back,
a cross-coupled PMOS latch, PMOS loads steered by the control voltage and a plain tail. A
cascoded mirror copies the 100 uA reference into the tails, a control converter turns vctrl
into the load drive so that it follows the rail, and a differential-to-CMOS buffer drives the
divider. When the tile sleeps, every bias node is parked at a rail and the macro draws only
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
| ring_core | spice/ring_core.spice, spice/delay_cell.spice | four stages, phase wiring, dummy loads, start hold (drawn) |
| bias_mirror | spice/bias_mirror.spice | wide-swing cascoded NMOS mirror, 7.5 x iref into each tail |
| control_converter | spice/control_converter.spice | degenerated NMOS transconductor into a PMOS diode on VDD, floor current from the mirror |
| clock_buffer | spice/clock_buffer.spice | two mirror-loaded pairs, inverter chains, cross-coupled duty restore |
| wake_sequencer | rtl/wake_sequencer.sv, spice/wake_sequencer.spice | enable AND reset_n, clock gate, synchroniser, count of 9 edges |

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
| iref | | 100 | | uA |
| clk_ref | | 50 | | MHz |
| clk_out load | | one sg13g2_dfrbp_1 clock pin and 10 fF | | |

The figures below were simulated at five corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C),
ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C) and ff_hot (1.32 V, 105 C). Slow corners take the
kit's worst-case resistors and capacitors, fast ones the best case. Mismatch is 16 fixed seeds
at tt.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5d11c69 on
2026-12-25 (the CI run), unless its row names another. "Extracted" means the ring core as
Magic's capacitance extraction of the drawn layout, inside the schematics of the other blocks
with estimated wires. "Model" means the Python model, whose parameters come from block runs at
the same corner. Stretch rows are printed but gate nothing.

| row | limit | value | worst corner | source |
|---|---|---|---|---|
| tuning_low, f at 0.2 V control | at most 1.8 GHz | 1.289 to 2.442 GHz, **unmet** at ff_cold and ff_hot | ff_cold | extracted |
| tuning_high, f at 1.0 V control | at least 2.2 GHz | 1.826 to 3.279 GHz, **unmet** at ss_hot and ss_cold | ss_hot | extracted |
| pushing, control trimmed for 2.0 GHz at 1.2 V | at most 10 %/V | 82.8 to 98.5 %/V, **unmet** | ss_cold | extracted |
| pushing, stretch | at most 4 %/V | 98.5 %/V, not met | ss_cold | extracted |
| wake_settle, enable to within 1 % of final | at most 250 ns | 47.8 to 82.8 ns | ss_hot | transistors, extracted core |
| wake_ready, latest reference phase | at most 248 ns | 179.7 to 180.0 ns | ss_cold | transistors, extracted core |
| ready_margin, ready after settling | at least 2 ns | 79.7 ns (least) | ss_hot | transistors, extracted core |
| function_typical, clk_out at 0.6 V control | 1.8 to 2.2 GHz | 2.006 GHz | tt only | transistors, extracted core |
| function_corners, clk_out swing | at least 90 % | 99.94 % (least) | ff_cold | transistors, extracted core |
| sleep_current, sequencer included | at most 10 uA | 6.75 uA | ff_hot only | transistors, extracted core |
| duty_low, duty_high | 45 to 55 % | 49.63 to 51.61 % | ff_hot, ss_cold | extracted |
| duty, mean -+ 3 sigma of 16 samples | 45 to 55 % | 48.69 to 52.22 % | tt only | extracted |
| power at 2.0 GHz | at most 7 mW | 4.359 mW | tt only | transistors, extracted core |
| phase_noise at 10 MHz from 2.0 GHz | at most -105 dBc/Hz | -107.84 to -106.08 dBc/Hz | ff_hot | model, with .noise |
| phase_noise, stretch | at most -110 dBc/Hz | -106.08 dBc/Hz, not met | ff_hot | model, with .noise |
| model_agreement, model against the ring at 0.6 V | at most 3 % | 0.20 to 6.37 %, **unmet** at ff_cold and ff_hot | ff_hot | model and extracted |
| logic_bench, sequencer testbench failures | 0 | 0 | | RTL and gate netlist |
| logic_reset, outputs unknown after reset | 0 | 0 | | RTL and gate netlist |
| flow_drc, routed sequencer, density rules apart | 0 | 0 | | routed layout |
| flow_setup_slack, slow corner, 5 % derate | at least 0 ns | 0.208 ns | slow | routed layout |
| flow_hold_slack, fast corner, 5 % derate | at least 0 ns | 0.127 ns | fast | routed layout |

The project adds rows of its own, held the same way.

| row | limit | value | worst corner | source |
|---|---|---|---|---|
| load_gate_noise, converter share at 10 MHz | at most -115 dBc/Hz | -112.83 to -108.60 dBc/Hz, **unmet** | ss_hot | .noise and extracted |
| tail_bias_noise, mirror share at 10 MHz | at most -118 dBc/Hz | -135.10 to -114.83 dBc/Hz, **unmet** at ff_cold | ff_cold | .noise and extracted |
| stage_balance, spread of the stage delays | at most 12 % | 6.01 to 7.86 % | ss_cold | extracted |
| stage_gain, primary gain at the crossing | at least 2 | 3.48 (least) | ff_hot | schematic stage |
| mirror_copy, tail against 7.5 x iref | -10 to 10 % | -6.05 to 3.29 % | ff_hot | schematic |
| search_error, trim distance from 2.0 GHz | at most 0.1 % | 0.02 to 12.97 %, **unmet** at ff_cold, ff_hot and ss_hot | ff_cold | extracted |
| f at 0.2 V, mean + 3 sigma of 16 samples | at most 1.8 GHz | 1.838 GHz, **unmet** | tt only | extracted |
| f at 1.0 V, mean - 3 sigma of 16 samples | at least 2.2 GHz | 2.434 GHz | tt only | extracted |
| flow_density, the kit's density rules on the routed sequencer | 0 | 7, **unmet** | | routed layout, flow bench |
| ring core DRC and LVS | clean, matched | 0 errors, matched | | layout |
| ring_frequency of the drawn core alone | 0.7 to 3.0 GHz | 0.862 to 2.261 GHz | | extracted |

flow_density comes from `signoff sim` of the flow bench on the commit that added it, because
the CI run of 5d11c69 did not count the kit's density rules. The drawn ring core takes 2102
um2. The planted faults are all caught in the CI run:
weak_tail (the mirror's reference at 0.5 um) by mirror_copy at -41.6 to -51.1 %, early_ready
(the count four edges short) by logic_bench with 4120 failures, wrap_polarity (a crossed wrap)
by stage_balance at 12.3 to 15.2 %, and missing_tie (a substrate tie left out) by the kit's
LU.b rule.

## Tuning

The frequency rises with vctrl at every corner. At tt the control range covers 1.785 to
2.537 GHz, and 0.6 V gives 2.014 GHz. The corners spread the curve by nearly 2 to 1, so the
fast corners stay above 1.8 GHz at 0.2 V and the slow corners stay below 2.2 GHz at 1.0 V.
At the corners' own rails 2.0 GHz lies inside the control range at tt only: the slow corners
at 1.08 V end at 1.827 and 1.898 GHz, and the fast corners at 1.32 V start at 2.349 and 2.444
GHz. With the rail at 1.2 V the pushing bench's trim finds 2.0 GHz at tt and ss_cold, and
stops at an end of the range at ss_hot, ff_cold and ff_hot. The curve is from `make curves`
(signoff sim of the tuning_curve bench at the five corners, on commit 5d11c69).

![Frequency against vctrl](tuning_curves.png)

## Supply pushing

With vctrl trimmed for 2.0 GHz at 1.2 V, the clock follows the rail by 82.8 to 98.5 %/V, so
a 20 mV step on the rail moves it by about 36 MHz. The pushing stays about ten times the
specification's 10 %/V, because the stage's delay follows its tail current and the tail
cannot stay saturated at the low rail. Filter the rail, or let the loop bandwidth take the
supply noise that your tile makes. The curve is from the pushing runs of `make curves`, on
commit 5d11c69, and at ff_cold, ff_hot and ss_hot the trim stops at an end of the control
range.

![Frequency against VDD](pushing_curve.png)

The model turns the pushing that it measures itself into a supply spur. A 20 mV ripple at
10 MHz gives a first sideband of -4.7 dBc at tt and -4.7 to -6.5 dBc over the corners
(model estimate, CI run), so ripple of that size must be kept off the rail or corrected by
the loop.

## Phase noise

Phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The model adds three terms in power at 10 MHz from the carrier.
The stages' own noise comes from equation 3 of the reference paper ("Design of Low Power
Delay Cell for Wide Tuning Voltage Controlled Oscillator for Frequency Synthesis
Applications", section III), with the tail current, swing and eta of a driven stage and the
stage's noise factor from .noise at its crossing. The converter's noise on load_gate and the
mirror's on tail_bias come from .noise, each times the ring's measured sensitivity to that
node. The estimate is -107.05 dBc/Hz at tt and -106.08 dBc/Hz at worst (ff_hot), inside the
-105 dBc/Hz limit but not the -110 dBc/Hz stretch (CI run).

| corner | stages | load_gate | tail_bias | sum |
|---|---|---|---|---|
| tt | -111.21 | -109.22 | -126.93 | -107.05 |
| ss_hot | -110.32 | -108.60 | -133.10 | -106.36 |
| ss_cold | -111.91 | -109.32 | -135.10 | -107.41 |
| ff_cold | -111.00 | -112.83 | -114.83 | -107.84 |
| ff_hot | -109.77 | -109.00 | -118.18 | -106.08 |

All figures are in dBc/Hz at 10 MHz, model estimate. The plot extends each term as 1/df^2
from its 10 MHz value, so it leaves out the flicker region close in.

![Phase noise estimate](phase_noise.png)

## Model

python/wimclockring/model.py gives the frequency against vctrl, VDD and temperature from
equation 8 of the same paper (section IV), f = Iss / (2N Vsw C), with the tail current and
swing of a driven stage at five control voltages, three rail levels and three temperatures,
and C fixed where the stage runs at 0.6 V control. At 0.6 V it agrees with the whole drawn
ring within 1.11 % at tt, ss_hot and ss_cold, but reads 3.07 % low at ff_cold and 6.37 % low
at ff_hot, past the specification's 3 % (CI run). Away from 0.6 V the model follows the
tuning curve less closely, from 8 % low at 0.2 V (ff_hot) to 17 % high at 1.0 V (ff_cold),
because C is held at its 0.6 V value while the driven stage's tail current and swing are
read at each control voltage. The points of the plot are clk_out of the whole macro from the
tuning_curve bench, so they include the loop-filter and buffer loading that the model's
bare ring leaves out.

![Model against transistors](model_frequency.png)

## Layout

The ring core is drawn by layout/ring_core.py with the kit's PCells. The four stages stand
side by side as columns, with the PMOS devices in an n-well along the top and the fifteen
fingers of each stage's tail at the bottom. It is DRC-clean in the kit's KLayout deck and
LVS-matched in netgen, and it takes 2102 um2. The other blocks are not drawn yet.

![Ring core layout](ring_core_layout.png)

## Wake sequence

Hold enable low (or reset_n low) to park the macro. When both are high, run rises through
two stdcell gates, the mirror's series switch closes and tail_bias rises, and a detector on
tail_bias releases the start hold on n1 once the tails conduct, so the ring starts unbalanced
in its four-stage mode. The converter needs no start-up. clk_ref reaches the sequencer's
flops through one clock gate opened by run, a two-flop synchroniser starts the count, and
ready is registered on the ninth gated rising edge of clk_ref. With enable at least 1 ns
before a clk_ref edge, ready rises 161 to 181 ns after enable, and it falls at once when
enable or reset_n falls. An enable-low pulse of any width restarts the whole count.

At every corner the clock is within 1 % of its final frequency 47.8 to 82.8 ns after
enable (ss_hot slowest), tail_bias within 1 % after 51.4 to 86.6 ns, and ready comes at
162.2 to 180.0 ns over the two reference phases, so ready follows settling by 79.7 ns or
more (CI run, enable 18 ns and 0.5 ns after a clk_ref edge). The sequencer's own testbench
sweeps the enable phase over a whole reference period in 0.1 ns steps, drives short enable
and reset_n pulses and enable falling during the count, and finds no failure on the RTL or
on the gate netlist.

![Wake at tt](wake_tt.png)

## Power-down

Asleep, every ring output and the load drive are parked at VDD, tail_bias and cascode_bias
at VSS, the iref pin is opened by its series switch, the converter's transconductor is cut,
the buffer's tail is off and clk_out is held low. No flop toggles, because clk_ref is gated
by run. The sleep figure below is taken with clk_ref running; a stopped clk_ref was not
simulated.

Asleep the macro draws 6.75 uA at ff_hot with clk_ref running, the sequencer included (CI
run), against the specification's 10 uA.

## Simulating the macro

The top subcircuit is `wimclockring vctrl iref clk_ref enable reset_n clk_out ready VDD VSS`
in spice/wimclockring.spice. It includes spice/clock_core.spice (the analog blocks and
their wire estimates) and spice/wake_sequencer.spice (the sequencer's stdcell netlist), so
your deck needs the kit's model libraries, the kit's stdcell SPICE and the option
`method=gear reltol=1e-4`. The drawn ring core is simulated by `signoff`, which swaps in
Magic's capacitance extraction of build/layout/ring_core.gds. You can reproduce every
figure of this sheet with the commands below, from the project's root.

| command | what it runs |
|---|---|
| `make run` | the whole macro waking at tt, one phase of clk_ref |
| `signoff sim signoff/wimclockring.toml BENCH --corner CORNER` | one bench at one corner, with the extracted core |
| `make model` | the model bench at tt |
| `make check` | every bench at every corner, as CI does |

The pin iref sits near 0.8 V awake, so your reference must hold its 100 uA into that
voltage. The benches feed it from a kit PMOS (20 um / 2 um) on its own 1.5 V supply with a
fixed gate, which gives 77 uA at ss_hot and 127 uA at ff_cold, and every figure of this sheet
but the two bias-noise shares carries that spread (the bias_noise deck runs on an ideal
100 uA). Drive vctrl through your loop filter (the benches use 10 kohm and 20 pF
with 2 pF across). The model's parameters at each corner are written to
model_parameters.json in the bench's run folder, and `python3 python/wimclockring/model.py
FILE` prints the model's frequency table, phase noise, pushing and supply spur from it.

## Not met

These rows stand unmet, each with its best figure from the CI run. The design notes give the
analysis and the attempts behind each.

| row | limit | figure at the worst corner | attempts |
|---|---|---|---|
| tuning_low | at most 1.8 GHz | 2.442 GHz at ff_cold | 3 |
| tuning_high | at least 2.2 GHz | 1.826 GHz at ss_hot | 3 |
| pushing | at most 10 %/V | 98.5 %/V at ss_cold (82.8 %/V at best, ff_hot) | 3 |
| model_agreement | at most 3 % | 6.37 % at ff_hot | 3 |
| load_gate_noise (own row) | at most -115 dBc/Hz | -108.60 dBc/Hz at ss_hot | 2 |
| tail_bias_noise (own row) | at most -118 dBc/Hz | -114.83 dBc/Hz at ff_cold | 1 |
| search_error (own row) | at most 0.1 % | 12.97 % at ff_cold | 1 |
| f at 0.2 V, mean + 3 sigma (own row) | at most 1.8 GHz | 1.838 GHz at tt | 1 |
| flow_density (own row) | 0 | 7 global density markers | 1 |

The stretch rows (pushing at most 4 %/V, phase noise at most -110 dBc/Hz) are not met.

