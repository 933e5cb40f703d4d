# Wake sequencer logic tests

These tests simulate the wake sequencer in Icarus Verilog 13, on the RTL (rtl/wake_sequencer.sv) and on the Yosys gate netlist (build/sequencer/wake_sequencer.v), each with the kit's stdcell Verilog models. You run both with `make logic` or `python3 benches/logic.py`, and signoff runs them as the bench `logic`. The bench rebuilds the gate netlist with `make --always-make sequencer` when it is missing or older than the RTL or scripts/synth_sequencer.ys. Each run takes a few seconds on one core.

| file | content |
|---|---|
| wake_sequencer_tb.sv | self-checking testbench (top tb_wake_sequencer) |
| reset_test.sv | reset test (top tb_reset_test) |
| ring_settle_model.sv | behavioural model of the ring's settling after run rises |

## Delays

Every cell and gate switches in zero time. The RTL has no delays, the gate netlist has none, and the kit models keep theirs (all 0.0) in specify blocks, which Icarus reads only with `-gno-specify` and then drops. The testbenches drive their inputs on a 1 ps grid and sample the outputs 1 ps after every input change. Icarus 12 leaves the kit's delayed timing-check signals undriven, so the bench refuses it.

## Testbench

The testbench keeps its own model of the outputs, computed from enable, reset_n and the phase of clk_ref (50 MHz, rising at 5 ns and every 20 ns after). It compares the outputs with that model at every edge of ready and kick_b, 1 ps after every input change, and every 1 ns in between.

| check | rule |
|---|---|
| run, run_b | run equals enable AND reset_n, run_b its inverse, and both move only with an input |
| ready | rises exactly on the 6th rising clk_ref edge after run rises, within 250 ns |
| window | with enable leading the first edge by d, ready comes 100 + d ns after run (0 < d <= 20 ns), inside 101 to 121 ns for d of 1 ns or more and 100 to 121 ns below |
| coincident edge | where run rises in the same time step as an edge, either edge may count (100 or 120 ns) |
| settling | ready never rises before either settle model says settled (74.1 ns, the worst settling of the wake bench on the resistor stage, at ss_hot and the late phase, and 100 ns, the architecture's settling budget) |
| kick_b | released exactly on the 3rd edge, 60 ns before ready |
| falling run | ready and kick_b are low 1 ps after run falls, and fall at no other time |
| restart | after an enable-low or reset_n-low pulse of any width the whole count starts again |

The stimulus contains these cases:

- the enable phase swept across a period in 0.1 ns steps, and leads from 1 ps to 1 ns and around both clock edges,
- the reset_n release phase swept in 0.5 ns steps,
- enable pulses and reset_n-high pulses from 10 ps to 19.99 ns,
- enable falling at 16 points of the count, low for 10 ps to 35 ns, then a whole new count,
- reset_n pulses during the count and while asleep,
- run held high for 130 edges after ready,
- 600 random toggles of both inputs from a fixed seed.

A failure is counted once for each case and kind of check, and each failing check is printed as a `FAIL` line in the log. The last line reads `END logic_bench cases=... checks=... failures=... failing_checks=...`.

## Reset test

Three sequencers start with every flop and input unknown. At 0.5 ns reset_n falls with clk_ref running, with enable low on the first, high on the second and toggling on the third. After the release they wake in turn, and a second reset interrupts a count. From 1 ps after the first reset every output is sampled every 0.25 ns and after every input change. An unknown output is counted once for each sequencer, output and state of reset_n. A known but wrong value in reset, or a sequencer that is not ready 185 ns after it woke, is counted as a wrong value. The last line reads `END logic_reset samples=... unknown_outputs=... unknown_samples=... wrong_values=...`.

Note that the reset is applied as an edge. If you hold enable and reset_n low from time zero with no edge, the RTL's flops never see their clear in Icarus, and ready stays unknown, while the gate netlist clears because the kit's flop primitives respond to the level.

## Figures

benches/logic.py prints two figures:

| figure | meaning | limit |
|---|---|---|
| failures | failing case and check pairs of the testbench, plus wrong values of the reset test, on both netlists | 0 |
| unknown_outputs | unknown outputs of the reset test on both netlists | 0 |

It exits non-zero and prints no figure if a tool is missing, a compile fails, a simulation ends without its `END` line, or a line it reads is missing. Logs and images go to `$SIGNOFF_DIR` under signoff and to build/logic otherwise.

## Planted fault

tests/faults/early_ready.patch makes the count four edges short, so ready rises 80 to 100 ns after enable. The testbench then reports 2060 failing case and check pairs on each netlist.
