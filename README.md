# wimclockring

wimclockring is a power-gated 2 GHz differential ring VCO macro for the clock PLL of an
accelerator tile on IHP SG13G2. Four dual-delay-path stages run from the tile's shared 1.2 V
rail. Each stage has an NMOS primary pair, an NMOS secondary pair driven from two stages
back, a cross-coupled PMOS latch, PMOS loads steered by the control voltage, and a kit rppd
resistor from VDD to each output, which bounds the swing so that the delay follows R x C and
not the rail. A cascoded mirror copies a 100 uA reference into the tails, a control
converter steers a copy of the tail current into the loads' diode so that the load drive
follows the rail, and a differential-to-CMOS buffer with a resistor-loaded gain stage drives
the divider. When enable falls every node is parked at a rail and every tail is cut. When
it rises the analog starts at once, a detector on the tail bias releases the ring's start
hold once the tails conduct, and a sequencer on the 50 MHz reference raises ready after a
fixed count of reference edges. The ring core is drawn (layout/ring_core.py), and every
bench simulates its extraction.

```
 vctrl --> control_converter --load_gate-----------+
                                                    v
 iref ---> bias_mirror ---tail_bias----> ring_core (4 x delay_cell) --p4, n4--> clock_buffer --> clk_out
                                            ^          (dummy loads on stages 1 to 3, start hold)
 clk_ref --> wake_sequencer --run, run_b-----------+-- park switches in every analog block
 enable  -->       |
 reset_n -->       +--> ready
```

## Results

The ring core is drawn, and every figure of the main configuration is simulated with
Magic's capacitance extraction of the core inside the schematics of the other blocks
(transistors with junction areas, and estimated wires outside the core). Phase noise and
model agreement come from the Python model, whose parameters come from block runs at the
same corner. doc/datasheet.md still describes the full-swing stage and has not been brought
to the resistor stage yet. The runs, all on 2026-12-26:

- CI: `.ci/run` on a clean clone of commit a0b2380 (CI=true, empty HOME, 8 cores), started
  at 08:12: pytest 252 passed, signoff/ring_core.toml SIGNOFF PASS with stage_gain among its
  rows, and of the main configuration the tune runs at the five corners and 16 samples, the
  ten wake decks and the pushing bench at tt and ff_cold printed the figures below; at
  ss_hot, ss_cold and ff_hot the pushing bench stopped during its level runs, 60 minutes or
  more after it started beside seven other runs, which is its time-out. At 10:25 the model
  bench was still running and the faults had not started, so this run's verdict is not
  known here.
- CI f083e00: an earlier `.ci/run` on a clean clone of commit f083e00, the same circuit,
  stopped after pytest, signoff/ring_core.toml, and the tune, pushing and three wake decks.
- tune: `signoff sim signoff/wimclockring.toml tune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --samples 0` on commit 620884e, the same circuit as the CI runs.
- ring_core run: `signoff run signoff/ring_core.toml` on commit 620884e (SIGNOFF PASS).
- model run, mismatch run, sleep run, bias_mirror run: `signoff sim signoff/wimclockring.toml`
  of the model bench at the five corners, tune at tt with 16 samples, sleep at ff_hot and
  bias_mirror_tb at the five corners, on the same circuit.
- wake runs: the mended wake deck at ff_hot and ff_cold (enable 18 ns after an edge) and at
  ss_hot (0.5 ns), on commit 51e1d31 with the mended deck.
- window runs: the gain_speed bench at ss_cold, ss_hot and ff_hot on commit 51e1d31 (`make
  window`; design notes, Window at full control).
- attempt 4: the first cut of the resistor stage on the schematic (design notes,
  Attempts on tuning, pushing and the trim); attempts 6 and 7 on the converter, not kept
  (design notes, Attempts 6 and 7).

| figure | limit | value | corner | run | from |
|---|---|---|---|---|---|
| function_typical, clk_out at 0.6 V control | 1.8 to 2.2 GHz | 1.834 GHz | tt | CI | extracted core |
| function_corners, clk_out swing | at least 90 % | 99.97 % (least) | all five | CI | extracted core |
| tuning_low, f at 0.2 V control | at most 1.8 GHz | 1.790 GHz (worst), 1.597 GHz at tt | ff_hot, tt | tune, CI | extracted core |
| tuning_high, f at 1.0 V control | at least 2.2 GHz | 2.090 GHz at tt, 1.925 GHz at ss_cold (unmet after attempt 7) | tt, worst ss_cold | tune, CI | extracted core |
| tuning_high at ss_cold, attempt 4 | at least 2.2 GHz | 2.168 GHz (not kept: stage gain 1.30 at ff_hot) | ss_cold | attempt 4 | schematic |
| duty_low, duty_high | 45 to 55 % | 49.11 to 50.38 % | all five | tune, CI | extracted core |
| duty, mean -+ 3 sigma of 16 samples | 45 to 55 % | 46.56 to 53.48 % | tt | mismatch run | extracted core |
| f at 0.2 and 1.0 V, mean -+ 3 sigma (own rows) | 1.8 GHz, 2.2 GHz | 1.601 GHz (met), 1.996 GHz (unmet) | tt | mismatch run | extracted core |
| pushing | at most 10 %/V | 7.31 %/V at tt, 7.41 %/V at ff_cold; at ss_hot, ss_cold and ff_hot the bench passed its 60-minute time-out in this run beside seven others (28.13 %/V at ss_hot in CI f083e00) (unmet) | tt, worst ss_hot | CI, CI f083e00 | extracted core |
| power at 2.0 GHz | at most 7 mW | 4.887 mW | tt | CI | extracted core |
| wake_settle | at most 250 ns | 73.5 ns (worst, ss_hot, early phase), 24.7 ns at tt | all five | CI | extracted core |
| wake_ready | at most 248 ns | 180.0 ns (latest, ss_cold, late phase) | all five | CI | extracted core |
| ready_margin | at least 2 ns | 89.0 ns (least, ss_hot) | all five | CI | extracted core |
| sleep_current | at most 10 uA | 3.46 uA | ff_hot | sleep run | extracted core |
| phase_noise at 10 MHz | at most -105 dBc/Hz | -106.78 dBc/Hz at tt, worst -106.13 at ff_hot | all five | model run | model estimate |
| model_agreement, at 0.6 V control | at most 3 % | 18.53 % at tt, 30.16 % at ss_cold (unmet) | all five | model run | model and extracted core |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0 and 0 (sequencer unchanged; CI run of 5d11c69) |  | CI 5d11c69 | RTL and gate netlist |
| flow_drc, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 0.208 ns (slow), 0.127 ns (fast) (CI run of 5d11c69) |  | CI 5d11c69 | routed sequencer |
| flow_density (own row) | 0 | 7 global density markers after the platform's metal fill (unmet; signoff sim of the flow bench, design notes) |  | flow run | routed sequencer |
| stage_balance (own row), stage delay spread | at most 12 % | 2.70 % (worst, ss_cold) | all five | tune, CI | extracted core |
| stage_gain (own row), primary gain of one stage | at least 2 | 2.22 (least, ff_hot) | all five | ring_core run | schematic stage |
| mirror_copy (own row), tail against 6 x iref | -10 to 10 % | 2.91 % (worst, ff_hot) | all five | bias_mirror run | schematic mirror |
| search_error (own row), trim distance from 2.0 GHz | at most 0.1 % | 0.007 % at tt, 3.51 % at ss_cold (unmet) | all five | CI | extracted core |
| load_gate_noise (own row), at 10 MHz | at most -115 dBc/Hz | -111.19 dBc/Hz at tt, worst -110.80 at ff_cold (unmet) | all five | model run | .noise estimate, extracted core |
| tail_bias_noise (own row), at 10 MHz | at most -118 dBc/Hz | -136.78 dBc/Hz at tt, worst -132.93 at ss_cold | all five | model run | .noise estimate, extracted core |
| step recovery after a 20 mV step (printed) | 5 ns aim | 4.96 to 6.84 ns | all five | CI f083e00 | extracted core |
| ring core DRC, LVS | no error, matched | 0 errors, matched |  | ring_core run | layout |
| ring core area | 2000 um2 budget | 3474 um2, 74 % over the budget |  | ring_core run | layout |
| ring_frequency (own row of the drawn core) | 0.7 to 3.0 GHz | 1.611 to 2.090 GHz | all five | ring_core run | extracted core |
| LU.b and wide-metal spacing (make rules) | no violation | 0 and 0 |  | ring_core run | layout |

The planted faults: weak_tail moves mirror_copy to -14.0 % at tt and -22.3 % at ff_hot (bias_mirror_tb on a patched copy); wrap_polarity moves stage_balance from 2.40 to 10.62 % at tt (tune on a patched copy), and from 2.11 to 2.70 % to 10.17 to 11.42 % at the other corners, under the 12 % row, so it is not caught and stands in signoff/pending; missing_tie is caught by the kit's LU.b in the ring_core run; early_ready (logic) is unchanged and was not run. The main curves in doc/ (tuning_curves.png, pushing_curve.png,
model_frequency.png, phase_noise.png, wake_tt.png, ring_frequency.png) are from the
full-swing stage and have not been redrawn; ring_core_layout.png shows the present drawing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It is a
tool, not part of this project. `signoff run signoff/ring_core.toml` holds the drawn core to
the kit's DRC deck, netgen LVS and one row of its own bench, and plants the missing_tie
fault. `signoff run signoff/wimclockring.toml` simulates every bench at the five corners and
the fixed-seed mismatch samples, with the ring core as Magic's extraction, runs the model
bench, the sequencer's logic bench and its OpenROAD flow, holds each figure to the
specification's limits, and plants the wrap_polarity, weak_tail and early_ready faults. Only a last line of
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine with the tools and the PDK in place
(ngspice, Yosys, Icarus Verilog 13, OpenROAD with its flow scripts in $FLOW_HOME, KLayout
with its Python as $PYTHON_EXE, Magic, netgen, signoff, PDK_ROOT holding ihp-sg13g2):

| command | what it does |
|---|---|
| `make run` | installs the Python packages, builds the sequencer netlist and the ring core, and simulates the whole macro waking at tt with enable 18 ns after a clk_ref edge (one ngspice run of about 10 minutes), then prints settle_ns, ready_ns, ready_margin_ns, clock_ghz, clock_swing_pct and bias_settle_ns |
| `make check` | what CI runs: rebuilds the sequencer netlist and checks it against the committed one, draws the ring core and measures its rules, runs pytest, then `signoff run` on both configurations and prints signoff/pending |

Other targets:

| target | what it does |
|---|---|
| `make model` | the model bench at tt: block runs, the model's parameters and its figures against the drawn ring |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus, on the RTL and on the gate netlist |
| `make flow` | the sequencer through the stock OpenROAD flow, with the flow's and the kit's DRC and STA at slow and fast |
| `make curves` | the tuning_curve bench at the five corners, for the datasheet |
| `make plots` | redraws every picture in doc/ from the last runs (see doc/datasheet.md) |
| `make layout`, `make rules` | draws build/layout/ring_core.gds, and measures LU.b and the wide-metal spacing on it |
| `make tables` | sweeps the gm/ID and ring delay tables into build/tables |
| `make blocks` | each block's own bench and the bias_noise estimate at tt |
| `make test` | pytest alone |

CI runs `.ci/run`, which installs what the build uses and calls `make check` with an empty
HOME.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared tile rail and ground |
| vctrl | analog in | 0.2 to 1.0 V | loop-filter voltage, gate load only, frequency rises with it |
| iref | analog in | 100 uA sunk | reference from the PLL bias, opened asleep |
| clk_ref | in | 50 MHz | reference clock and sequencer clock |
| enable | in | asynchronous | high runs, low sleeps |
| reset_n | in | asynchronous | low sleeps and clears the sequencer |
| clk_out | out | CMOS | to the divider input, low asleep |
| ready | out | clk_ref domain | rises after the count, falls at once with enable or reset_n |

## Files

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated sequencer netlist |
| rtl/wake_sequencer.sv | sequencer RTL (COUNT = 6) |
| scripts/ | Yosys script, the writer of spice/wake_sequencer.spice, and the plot scripts |
| layout/ | the ring core layout script, its PCell writer, and the LU.b and wide-metal rule script |
| benches/ | ngspice decks, their Python post-scripts, the pushing trim search, the model bench, and the logic and flow benches |
| python/wimclockring/ | the ring model, measurements from wrdata files, and the gm/ID and delay tables |
| flow/ | the sequencer's OpenROAD flow script, its configuration, SDC and STA script |
| tests/ | pytest of the model, the measurements, the rule script, the benches and the bench copies; tests/logic with the sequencer's testbenches; the planted faults |
| signoff/ | the two configurations, the copy of the specification's limits, and the pending list |
| doc/ | the datasheet, design notes, the design review table, the plots, and doc/trials with the patches of the stage attempts that were not kept |

Python packages: numpy, pytest and gdstk (requirements.txt), and matplotlib for `make plots` and `make curves`
only. The kit's PCells are written by KLayout's own Python ($PYTHON_EXE, /opt/eda/bin/python3
by default).

CI is not held within the 30-minute aim. On 8 cores it took 45.6 minutes and 253 CPU
minutes on a clean clone of commit 5d11c69 on 2026-12-25, while other simulations shared the
machine for about half of the run; the run before the model, on commit 4802fdd, took 32.9
minutes and 237 CPU minutes. At 253 CPU minutes a machine with 2 cores would need over two
hours. The split is in doc/design_notes.md (CI time with the model), and the time stands in
signoff/pending as ci.time.

The sequencer's flow needs $FLOW_HOME (OpenROAD-flow-scripts with its ihp-sg13g2 platform),
and the logic bench needs Icarus Verilog 13, which reads the kit's stdcell models with
-gno-specify; an older iverilog is refused.
