# Design notes

These notes keep each design failure met on the way, with its cause and its fix, and the
runs made outside CI for the design review. Figures name the run that made them. Unless a
run says otherwise, it is `signoff sim signoff/wimclockring.toml BENCH --corner CORNER --samples 0`
on the schematic, on 2026-12-25.

## First light

The macro oscillates and wakes on transistors at every corner. With 0.6 V on vctrl the
clock settles 44.9 to 70.5 ns after enable and ready rises at 162.2 to 180.0 ns, so ready
follows settling by 92.0 ns or more (CI run, wake bench at both reference phases). At tt the
clock runs at 1.993 GHz, and the ring's first clk_out edge comes 10.1 ns after enable
(8.8 to 11.9 ns over the corners), once tail_bias has risen. The tune bench at tt gives
1.694 GHz at 0.2 V control and 2.655 GHz at 1.0 V, with 50.95 to 51.01 % duty (CI run).

The hold device on n1 does not hold the ring still. On ring_core_tb at tt the outputs part by
0.3 V 11.4 ns after run, while kick_b is still low, because a 1 um PMOS cannot hold n1 against
a 750 uA tail. It still leaves stage 1 unbalanced while the tails turn on, which is what the
start needs, and the wake bench shows a clean start at every corner.

### Sequencer count

The count K stays at 9. At tt the clock settles 50.8 to 60.3 ns after enable, and tail_bias
is within 1 % after 65.7 to 70.9 ns, while ready comes at 162.3 to 179.8 ns. The budget
leaves settling 150 ns, about 2.5 times what tt shows, and the slowest corner (ss_hot,
70.5 ns) still leaves ready 92 ns behind (CI run). A shorter count will be weighed against
the corner and mismatch spread of settling.

### CPU time of one wake deck

A hand run of the tt wake deck (enable_delay_ns 18, 330 ns, 5 ps maximum step) with
ngspice's `rusage all` took 71 873 time points (67 918 accepted, 3 955 rejected) and
255 658 iterations. The same deck takes about 6.5 minutes on one thread under signoff.
The budget assumed 66 000 time points and 6 minutes, so the ten wake decks cost about
65 CPU minutes, 9 % over their share of the 150 CPU-minute budget.

## Failures and fixes

### Balanced operating point stops the ring

The first tune run showed a flat clk_out. The operating point had every stage balanced,
with stage 1's primary pair cut off (p4 = n4 = 0.27 V) and p1 = n1 = VDD. This is a true
DC solution of the ring, and a transient started from it stays there. The tune and pushing
benches now push stage 1 apart with .ic for the operating point only. The wake bench starts
from sleep, where every node is parked at VDD and the kick device holds n1, and it is the
bench that shows the real start.

### Unloaded ring above the band

With 2 um secondary PMOS the ring ran at 1.94 GHz at tt with 0.35 V of load Vsg (ring delay
table of `make tables` on that sizing, before the table's crossing fix below, whose error
only shows at strong load drive), so no control voltage could reach 1.8 GHz. The secondary
pair is now 1 um, the same as the latch, and the current table spans 1.41 to 3.45 GHz at tt
over 0.35 to 0.75 V of load Vsg. Stronger loads than that cut the gain below one and the
ring stops (0.75 V of Vsg at ff_hot in the same table).

### Converter range

The first converter (8 kohm degeneration, 6 uA floor) put 0.6 V control at 1.8 GHz at tt
and 1.0 V at 2.3 GHz. The degeneration is now 10 squares of rppd (about 3 kohm) and the
floor an eighth of the mirror reference (12.5 uA), giving 1.65, 1.95 and 2.61 GHz at 0.2,
0.6 and 1.0 V. These three figures are from a sweep of the tune deck at tt made outside the
project and not kept; the tune bench in CI gives 1.694 and 2.655 GHz at the two ends and the
wake bench 1.993 GHz at 0.6 V, after the dummy loads were brought to the buffer's input size.

### Frequency spread over corners

The first cut misses the tuning rows at the process corners. At 0.2 V control the ring runs
at 2.43 GHz at ff_cold and 2.35 GHz at ff_hot, and at 1.0 V at 1.90 GHz at ss_hot and
1.98 GHz at ss_cold (CI run). Each corner tunes over about 1.5 to 1,
but the centre moves by nearly 2 to 1 from ss to ff. The outputs swing nearly rail to rail
(0.13 to 1.2 V at tt), so the ring behaves as a latch-assisted inverter ring whose speed
follows the PMOS and NMOS strengths, not the mirrored tail current. This is attempt 1 on
both tuning rows.

### Supply pushing

The pushing bench reads 101.7 %/V at tt (1.774 GHz at 1.08 V to 2.220 GHz at 1.32 V in the
pushing run at tt), and 87.9 to 128.6 %/V over the corners (CI run). At ff_cold and ff_hot the trim
search cannot reach 2.0 GHz, because the tuning low end is above it, so it stops at 0.2 V
control (search_error_pct 6.5 and 5.5 %) and the pushing there is read at that control.
The tail copy probe shows why: the stage-1 tail carries 351 uA at 1.08 V and 492 uA at
1.32 V, against 750 uA designed, because its drain averages 0.19 V at tt and 0.12 V at
ss_cold. The tail is in triode for much of each cycle, and the full swing moves every gate
drive with the rail. The fix is a swing limited by the loads, so that the tails stay
saturated and the current, not the rail, sets the delay. This is attempt 1 on the pushing
row.

### Bias mirror switch and cascode bias

An NMOS series switch on iref had no overdrive, since the pin sits near 0.8 V. A PMOS switch
replaced it, with its gate tied to the pin asleep so that a bias source above VDD cannot
leak in (3.2 uA leaked at tt before). A plain diode for the cascode bias let the reference's
drain drift to 0.41 V at ff_hot (10 % copy error). The cascode bias is now a diode on an
rppd resistor, which holds the drain near 0.30 V (bias_mirror_tb at tt, ss_cold, ff_hot).

### Buffer latch at the slow corners

With the cross-coupled inverters as strong as the chain, the two chains latched and clk_out
stopped at ss_cold and ss_hot. They are now about half as strong, and the first inverter's
trip point is raised to meet the pair's slow falling edge (clock_buffer_tb at all corners).

### Planted wrap fault not seen by the tuning rows

With the stage-1 secondary inputs left uncrossed, the ring still oscillates, 15 % slower at
0.2 V and 5 % slower at 1.0 V at tt. Every tuning item kept its verdict, since the faulty
ring is still fast at ff and the correct ring is already slow at ss. The tune bench now
prints each stage's phase step and its spread. The correct ring gives 46.6, 44.0, 44.2 and
45.3 degrees (5.7 % spread), and the faulty ring 49.2, 46.2, 40.4 and 44.2 degrees
(19.6 %), so the project's own stage_balance row (at most 12 %) catches it.

### Ring delay table read ringing as periods

The first delay table showed 5 to 6.5 GHz at strong load drive, where a direct run of the
same ring at 0.65 V of Vsg gives 2.33 GHz with 45 degree steps between stages. Near each
crossing the small output difference rings, and the table counted every zero crossing as a
period. The table now counts a rise only after the difference has been 50 mV below zero.

### wrdata resolution

ngspice writes 8 significant digits by default, so time points 2 fs apart near 40 ns print
alike and the reader rejects the file as non-increasing. Every deck that feeds the Python
measurements sets numdgt to 15.

## Runs for the design review

The first cut was run once at ss_cold on the tune bench and once at ff_hot on the sleep
bench.

| figure | run | value |
|---|---|---|
| f_low_ghz, 0.2 V control | tune, ss_cold | 1.136 GHz |
| f_high_ghz, 1.0 V control | tune, ss_cold | 1.984 GHz |
| duty_min_pct, duty_max_pct | tune, ss_cold | 51.65 %, 52.06 % |
| tail_vds_v at 1.0 V control | tune, ss_cold | 0.121 V |
| load_gate_v at 1.0 V control | tune, ss_cold | 0.336 V |
| idd_ua, whole macro asleep | sleep, ff_hot | 6.21 uA |

What they show for the review items:

- Item 1: asleep at ff_hot the macro draws 6.2 uA, so parking every ring node at VDD leaves
  no DC path. The ring's start is read by the wake rows at every corner in CI.
- Item 2: the buffer's share asleep is 0.76 uA at ff_hot (clock_buffer_tb), leakage of its
  tails and not a contention path.
- Item 3: the sequencer's share asleep is 1.24 uA at ff_hot (wake_sequencer_tb). About
  0.72 uA of it is the clock gate's input stage toggling at 50 MHz, which one clock gate
  cannot avoid.
- Item 5: the fault stands. The tail averages 0.12 V at ss_cold and the ring reaches only
  1.98 GHz at 1.0 V control.
- Item 6: the fault stands, and worse than the review's figure, because the tails are out
  of saturation on the full-swing first cut (pushing 102 %/V at tt).
- Item 8: the fault stands. load_gate falls to 0.336 V at 1.0 V control at ss_cold, below
  the 0.45 V that keeps the transconductor saturated.

### Converter noise on load_gate

The bias_noise bench (tt) reads 19.0 nV/rtHz at 10 MHz on load_gate, and the ring moves by
-5.3 GHz/V with load_gate, so the converter alone puts -102.9 dBc/Hz on the 10 MHz offset,
past the -105 dBc/Hz limit before the stages' own noise is counted. tail_bias adds only
-127.1 dBc/Hz (6.5 nV/rtHz, 0.96 GHz/V), because the full-swing first cut hardly follows its
tail current. Not fixed yet. The converter's noise current has to fall, or the loads' gain
from load_gate, within the 20 ns converter settling budget, which rules out a plain filter
capacitor on load_gate. This is attempt 1 on the phase-noise budget; the row itself waits
for the model.

## Phase-noise model (not built yet)

The phase-noise estimate will add, to the stage noise of the Leeson-form expression, the
noise that the shared bias puts on all four stages at once: the .noise output at tail_bias
and at load_gate at 10 MHz, each multiplied by the frequency sensitivity to that node that
the model measures from the transistors. The mirror and converter are to be sized against
that total together with the 60 ns settling budget, because filtering tail_bias later would
break the settling.
