# wimclockring

wimclockring is a power-gated 2 GHz differential ring VCO macro for the clock PLL of an
accelerator tile on IHP SG13G2. Four dual-delay-path stages run from the tile's shared 1.2 V
rail, each with an NMOS primary pair, a PMOS secondary pair driven from two stages back, a
cross-coupled PMOS latch and PMOS loads steered by the control voltage. A cascoded mirror
copies a 100 uA reference into the tails, a control converter makes the load drive follow
the rail, and a differential-to-CMOS buffer drives the divider. When enable falls every node
is parked at a rail. When it rises the analog starts at once, and a sequencer on the 50 MHz
reference raises ready after a fixed count of reference edges.

```
 vctrl --> control_converter --load_gate-----------+
                                                    v
 iref ---> bias_mirror ---tail_bias----> ring_core (4 x delay_cell) --p4, n4--> clock_buffer --> clk_out
                                            ^          (dummy loads on stages 1 to 3)
 clk_ref --> wake_sequencer --run, run_b, kick_b --+-- park switches in every analog block
 enable  -->       |
 reset_n -->       +--> ready
```

## Results

Every figure below is from the schematic (transistors, with junction areas and estimated
wire loads). No figure is from an extracted layout or from the model yet. Runs are named as
follows, all on 2026-12-25:

- CI: `.ci/run` on a clean clone (`signoff run signoff/wimclockring.toml`, every corner).
- sim BENCH CORNER: `signoff sim signoff/wimclockring.toml BENCH --corner CORNER --samples 0`.

| figure | limit | value | corner | run | from |
|---|---|---|---|---|---|
| function_typical, clock at 0.6 V control | 1.8 to 2.2 GHz | see the CI table below | tt | CI | schematic |
| tuning_low, f at 0.2 V control | at most 1.8 GHz | 1.694 GHz at tt, 2.43 GHz at ff_cold | all | sim tune | schematic |
| tuning_high, f at 1.0 V control | at least 2.2 GHz | 2.655 GHz at tt, 1.90 GHz at ss_hot | all | sim tune | schematic |
| duty_low, duty_high | 45 to 55 % | 50.95 to 51.01 % at tt | tt | sim tune | schematic |
| pushing | at most 10 %/V | 102.2 %/V | tt | sim pushing | schematic |
| power at 2.0 GHz | at most 7 mW | 3.14 mW | tt | sim pushing | schematic |
| wake_settle | at most 250 ns | 50.5 ns | tt | sim wake | schematic |
| wake_ready | at most 248 ns | 179.8 ns | tt | sim wake | schematic |
| ready_margin | at least 2 ns | 111.9 ns | tt | sim wake | schematic |
| sleep_current | at most 10 uA | 6.21 uA | ff_hot | sim sleep | schematic |
| phase_noise | at most -105 dBc/Hz | not built yet | | | model |
| model_agreement | at most 3 % | not built yet | | | model |

The wake figures above were taken with the dummy loads of the first sizing. Unmet and
unbuilt rows are listed, with their reasons, in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It is a
tool, not part of this project. `signoff run signoff/wimclockring.toml` simulates every bench
at the five corners and the fixed-seed mismatch samples, holds each figure to the
specification's limits, and plants the faults in tests/faults. Only a last line of
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine with the tools and the PDK in place
(ngspice, Yosys, signoff, PDK_ROOT holding ihp-sg13g2):

| command | what it does |
|---|---|
| `make run` | installs the Python packages, builds the sequencer netlist and simulates the whole macro waking at tt, printing its figures |
| `make check` | what CI runs: rebuilds the sequencer netlist and checks it against the committed one, runs pytest, then `signoff run` and prints signoff/pending |

Other targets: `make tables` sweeps the gm/ID and ring delay tables into build/tables,
`make blocks` runs each block's own bench at tt, and `make test` runs pytest alone. CI runs
`.ci/run`, which installs what the build uses and calls `make check` with an empty HOME.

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
| rtl/wake_sequencer.sv | sequencer RTL (COUNT = 9) |
| scripts/ | Yosys script and the writer of spice/wake_sequencer.spice |
| benches/ | ngspice decks, their Python post-scripts and the pushing trim search |
| python/wimclockring/ | measurements from wrdata files, and the gm/ID and delay tables |
| tests/ | pytest of the measurements, and the planted faults |
| signoff/ | the configuration, the copy of the specification's limits, and the pending list |
| doc/ | design notes and the design review table |

Python packages: numpy and pytest (requirements.txt).
