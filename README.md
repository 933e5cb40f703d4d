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
(transistors with junction areas, and estimated wires outside the core); the core's parallel
fingers are merged into one instance each with m (scripts/merge_fingers.py, run by `make
layout`), which gives the figures of Magic's own netlist at about a third of the CPU time
(design notes, Parallel fingers merged in the extracted core). Phase noise and model
agreement come from the Python model, whose parameters come from block runs at the same
corner. The runs, all on 2026-12-26:

- CI: `.ci/run` on a clean clone of commit fa30e48 (CI=true, empty HOME, 8 cores): pytest
  266 passed, SIGNOFF PASS for signoff/ring_core.toml and SIGNOFF OPEN for
  signoff/wimclockring.toml (every failing row and the wrap_polarity fault stand in
  signoff/pending), exit status 0, in 71.9 minutes and 464 CPU minutes.
- iref runs: `make iref` on the working tree of 8a86471 (tune at 90 and 110 uA of iref at tt,
  ff_hot and ss_cold), before the converter's reference was parked asleep, which leaves the
  tune figures as they were at 100 uA (1.5971 and 2.0903 GHz at tt in both).
- window runs: the gain_speed bench at ss_cold, ss_hot and ff_hot on commit 51e1d31 (`make
  window`; design notes, Window at full control).
- attempt 4: the first cut of the resistor stage on the schematic (design notes,
  Attempts on tuning, pushing and the trim); attempts 6 and 7 on the converter, not kept
  (design notes, Attempts 6 and 7).

| figure | limit | value | corner | run | from |
|---|---|---|---|---|---|
| function_typical, clk_out at 0.6 V control | 1.8 to 2.2 GHz | 1.834 GHz | tt | CI | extracted core |
| function_corners, clk_out swing | at least 90 % | 99.97 % (least) | all five | CI | extracted core |
| tuning_low, f at 0.2 V control | at most 1.8 GHz | 1.790 GHz (worst), 1.597 GHz at tt | ff_hot, tt | CI | extracted core |
| tuning_high, f at 1.0 V control | at least 2.2 GHz | 2.090 GHz at tt, 1.925 GHz at ss_cold (unmet after attempt 7) | tt, worst ss_cold | CI | extracted core |
| tuning_high at ss_cold, attempt 4 | at least 2.2 GHz | 2.168 GHz (not kept: stage gain 1.30 at ff_hot) | ss_cold | attempt 4 | schematic |
| duty_low, duty_high | 45 to 55 % | 49.11 to 50.38 % | all five | CI | extracted core |
| duty, mean -+ 3 sigma of 16 samples | 45 to 55 % | 46.48 to 53.95 % | tt | CI | extracted core |
| f at 0.2 and 1.0 V, mean -+ 3 sigma (own rows) | 1.8 GHz, 2.2 GHz | 1.605 GHz (met), 2.002 GHz (unmet) | tt | CI | extracted core |
| pushing, the worst of the slopes between adjacent supply levels and of the mean shift 3 to 14 ns after each 20 mV step | at most 10 %/V | 7.31 %/V at tt, 7.41 %/V at ff_cold; 11.07 %/V at ff_hot, 22.29 %/V at ss_cold and 28.12 %/V at ss_hot (unmet), each set by a step; between levels alone 3.3 (tt) to 13.8 %/V (ss_hot), 6.8 at ff_hot and 6.4 at ss_cold | all five | CI | extracted core |
| power at 2.0 GHz | at most 7 mW | 4.887 mW | tt | CI | extracted core |
| wake_settle | at most 250 ns | 67.5 ns (worst, ss_hot, early phase; 70.6 ns at the late phase), 24.9 ns at tt | all five | CI | extracted core |
| wake_ready | at most 248 ns | 120.0 ns (latest, ss_cold, late phase) | all five | CI | extracted core |
| ready_margin | at least 2 ns | 35.0 ns (least, ss_hot) | all five | CI | extracted core |
| rewake_margin (own row), ready after settling after a sleep of 16 or 96 ns | at least 2 ns | 34.2 ns (least, ss_hot, 96 ns) | all five | CI | extracted core |
| sleep_current | at most 10 uA | 3.34 uA | ff_hot | CI | extracted core |
| phase_noise at 10 MHz | at most -105 dBc/Hz | -106.78 dBc/Hz at tt, worst -106.13 at ff_hot | all five | CI | model estimate |
| model_agreement, at 0.6 V control | at most 3 % | 18.53 % at tt, 30.16 % at ss_cold (unmet) | all five | CI | model and extracted core |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0 and 0 (COUNT = 6) |  | CI | RTL and gate netlist |
| flow_drc, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0 (on the kit-filled GDS), 0.237 ns (slow), 0.124 ns (fast) |  | CI | routed sequencer |
| flow_density (own row) | 0 | 4 global density markers after the platform's and the kit's fill (unmet, attempt 2; design notes, Density, attempt 2) |  | CI | routed sequencer |
| stage_balance (own row), stage delay spread | at most 12 % | 2.70 % (worst, ss_cold) | all five | CI | extracted core |
| stage_gain (own row), primary gain of one stage | at least 2 | 2.22 (least, ff_hot) | all five | CI | schematic stage |
| mirror_copy (own row), tail against 6 x iref | -10 to 10 % | 2.91 % (worst, ff_hot) | all five | CI | schematic mirror |
| search_error (own row), trim distance from 2.0 GHz | at most 0.1 % | 0.008 % at tt, 3.51 % at ss_cold (unmet) | all five | CI | extracted core |
| load_gate_noise (own row), at 10 MHz | at most -115 dBc/Hz | -111.20 dBc/Hz at tt, worst -110.80 at ff_cold (unmet) | all five | CI | .noise estimate, extracted core |
| tail_bias_noise (own row), at 10 MHz | at most -118 dBc/Hz | -136.78 dBc/Hz at tt, worst -133.37 at ss_cold | all five | CI | .noise estimate, extracted core |
| step recovery after a 20 mV step (printed) | 5 ns aim | 3.70 to 6.84 ns | all five | CI | extracted core |
| iref sensitivity (datasheet) | | +1.8 % (0.2 V) and +2.8 % (1.0 V) at tt for +10 % of iref; tuning_low holds at ff_hot up to about 102.7 uA | tt, ff_hot, ss_cold | iref runs | extracted core |
| ring core DRC, LVS | no error, matched | 0 errors, matched |  | CI | layout |
| ring core area | 2000 um2 budget | 3474 um2, 74 % over the budget |  | CI | layout |
| ring_frequency (own row of the drawn core) | 0.7 to 3.0 GHz | 1.611 to 2.090 GHz | all five | CI | extracted core |
| LU.b and wide-metal spacing (make rules) | no violation | 0 and 0 |  | CI | layout |

The planted faults (CI run): weak_tail is caught by mirror_copy, early_ready (now the count one edge short) by logic_bench, and missing_tie by the kit's LU.b in the ring_core run; wrap_polarity moves stage_balance to 10.17 to 11.42 % over the five corners, under the 12 % row, so it is not caught and stands in signoff/pending. The main curves in doc/ (tuning_curves.png, pushing_curve.png,
model_frequency.png, phase_noise.png, wake_tt.png, ring_frequency.png) are from the
full-swing stage and have not been redrawn; ring_core_layout.png shows the present drawing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It is a
tool, not part of this project. `signoff run signoff/ring_core.toml` holds the drawn core to
the kit's DRC deck, netgen LVS and one row of its own bench, and plants the missing_tie
fault. `signoff run signoff/wimclockring.toml` simulates every bench at the five corners and
the fixed-seed mismatch samples, with the ring core as Magic's extraction (its parallel
fingers merged), runs the model
bench, the sequencer's logic bench and its OpenROAD flow, holds each figure to the
specification's limits, and plants the wrap_polarity, weak_tail and early_ready faults. Only a last line of
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine with the tools and the PDK in place
(ngspice, Yosys, Icarus Verilog 13, OpenROAD with its flow scripts in $FLOW_HOME, KLayout
with its Python as $PYTHON_EXE, Magic, netgen, signoff, PDK_ROOT holding ihp-sg13g2):

| command | what it does |
|---|---|
| `make run` | installs the Python packages, builds the sequencer netlist and the ring core, and simulates the whole macro waking at tt with enable 18 ns after a clk_ref edge (one ngspice run of about 7 minutes), then prints settle_ns, ready_ns, ready_margin_ns, clock_ghz, clock_swing_pct and bias_settle_ns |
| `make check` | what CI runs: rebuilds the sequencer netlist and checks it against the committed one, draws the ring core and measures its rules, runs pytest, then `signoff run` on both configurations and prints signoff/pending |

Other targets:

| target | what it does |
|---|---|
| `make model` | the model bench at tt: block runs, the model's parameters and its figures against the drawn ring |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus, on the RTL and on the gate netlist |
| `make flow` | the sequencer through the stock OpenROAD flow, with the flow's and the kit's DRC and STA at slow and fast |
| `make curves` | the tuning_curve bench at the five corners, for the datasheet |
| `make plots` | redraws every picture in doc/ from the last runs (see doc/datasheet.md) |
| `make layout`, `make rules` | draws build/layout/ring_core.gds and writes Magic's netlist of it with the parallel fingers merged (build/extracted/ring_core_merged.spice), and measures LU.b and the wide-metal spacing on it |
| `make iref` | tune at 90 and 110 uA of iref at tt, ff_hot and ss_cold, for the datasheet's reference tolerance (six runs of about 5 CPU minutes) |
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
| scripts/ | Yosys script, the writer of spice/wake_sequencer.spice, the finger merge of the extracted core, and the plot scripts |
| layout/ | the ring core layout script, its PCell writer, the LU.b and wide-metal rule script, and ring_core_magic.toml, a configuration with no row that `signoff extract` reads for Magic's netlist |
| benches/ | ngspice decks, their Python post-scripts, the pushing trim search, the model bench, and the logic and flow benches |
| python/wimclockring/ | the ring model, measurements from wrdata files, and the gm/ID and delay tables |
| flow/ | the sequencer's OpenROAD flow script, its configuration, SDC and STA script, and the EdgeSeal frame script for the kit's fill |
| tests/ | pytest of the model, the measurements, the rule script, the benches and the bench copies; tests/logic with the sequencer's testbenches; the planted faults |
| signoff/ | the two configurations, the copy of the specification's limits, and the pending list |
| doc/ | the datasheet, design notes, the design review table, the plots, and doc/trials with the patches of the stage attempts that were not kept |

Python packages: numpy, pytest and gdstk (requirements.txt), and matplotlib for `make plots` and `make curves`
only. The kit's PCells are written by KLayout's own Python ($PYTHON_EXE, /opt/eda/bin/python3
by default).

CI is not held within the 30-minute aim or the 180 CPU-minute budget. On 8 cores a clean
clone of commit fa30e48 took 71.9 minutes and 464 CPU minutes on 2026-12-26 (wake 97,
rewake 94, tune 91, pushing 77 and model 70 CPU minutes), so a machine with 2 cores would need
about four hours (a second clean clone, of 059c35e, took 85.1 minutes and 540 CPU minutes
for the same figures). The split is in doc/design_notes.md (CI time with the rewake bench), and the
time stands in signoff/pending as ci.time.

The sequencer's flow needs $FLOW_HOME (OpenROAD-flow-scripts with its ihp-sg13g2 platform),
and the logic bench needs Icarus Verilog 13, which reads the kit's stdcell models with
-gno-specify; an older iverilog is refused.
