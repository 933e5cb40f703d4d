# Design notes

These notes keep each design failure met on the way, with its cause and its fix, and the
runs made outside CI for the design review. Figures name the run that made them. Unless a
run says otherwise, it is `signoff sim signoff/wimclockring.toml BENCH --corner CORNER
--samples 0`, on the drawn core, on 2026-12-26 for the resistor-bounded stage and on
2026-12-25 for the full-swing stage before it. The sections after Resistor-bounded stage
describe the full-swing stage, whose figures (CI run of 4802fdd or 5d11c69) are kept as
the record of attempts 1 to 3.

## Resistor-bounded stage

The stage hangs each output from VDD through a kit rppd resistor beside its PMOS load, so
the low level is VDD - (Iss - Iload) x R and no threshold enters the swing. The delay then
follows R x C, not the rail. The loads on load_gate add conductance as the control rises,
which lowers the effective resistance and raises the frequency. The secondary pair is NMOS,
with gates two stages back and a tail of its own, because at the swings that the tail's
headroom allows (0.2 to 0.5 V) a PMOS pair and the PMOS latch stay below threshold. The
converter steers a cascoded copy of tail_bias between its PMOS diode and VDD against a
reference that does not move with the rail, so full control puts the same fraction of the
tail current into the loads at every corner. Every tail sits on a sleep cut on run.

| block | sizes (current design) | reason |
|---|---|---|
| delay_cell | rppd 1 um x 4.2 um on each output, primary 32 um / 0.13 um, tail 192 um / 1 um (600 uA), secondary 8 um with a 16 um / 1 um tail (50 uA), loads 12 um, latch 1 um, sleep cut 40 um | gain times speed at ff_hot, below |
| control_converter | diode 24 um, steering pair 60 um / 0.3 um with 0.3 kohm between the sources, two cascoded copies of 18 tail units (450 uA), reference from one tail unit through a PMOS mirror into 40 squares of rppd and an NMOS diode, with 0.5 pF of cmim and a start-up | full scale set by the stage gain at ff_hot |
| bias_mirror | reference of 8 units of 4 um / 1 um at 100 uA, the tails' unit | the tails' density |
| clock_buffer | resistor-loaded gain stage ahead of the two mirror-loaded pairs, sleep cuts | a 0.15 V swing at 2.6 GHz into 48.6 to 51.5 % duty |

### Window at ss_cold and ff_hot

The figures are from the gm/ID tables of `make tables` and from `signoff sim
signoff/wimclockring.toml tune` (and ring_core_tb for the gain) at the two corners on the
schematic of commit 52edbe4, the first full cut of this stage at 450 uA. The swing is the
peak-to-peak of one ring output, and the gain is ring_core_tb's small-signal primary gain
at the balanced crossing.

| quantity | ss_cold 0.2 V | ss_cold 1.0 V | ff_hot 0.2 V | ff_hot 1.0 V | needed |
|---|---|---|---|---|---|
| swing | 0.45 V | 0.26 V | 0.41 V | 0.15 V | buffer to 0.15 V |
| tail minimum Vds against its Vdsat | 0.199 / 0.151 V | 0.363 / 0.151 V | 0.568 / 0.202 V | 0.754 / 0.202 V | Vds above Vdsat |
| primary gain at the crossing | 3.34 | 1.86 | 2.55 | 1.30 | at least 2 |
| frequency | 1.384 GHz | 2.168 GHz | 1.605 GHz | 2.673 GHz | at most 1.8, at least 2.2 |

The primary pair at 52 um and 225 uA a side runs at about 4.3 uA/um, gm/ID 17 at ss_cold and
14 at ff_hot by the tables. The tail at the reference's density (3.1 uA/um at L = 1 um) has
a Vdsat of 0.15 V at ss_cold, and the tune probe shows it saturated at the crossing at both
ends, with 48 mV to spare at ss_cold at 0.2 V control. The secondary NMOS pair conducts at
every swing, so the dual-delay path acts at both ends: the four stage delays stay within
1.8 to 3.0 % of each other at every corner, each stage turning 44.2 to 46.3 degrees after the
one before. A PMOS pair would need a swing above |Vtp| (0.52 V at ss_cold). The
latch, at 1 um, sits below threshold at every corner and control, so it never holds the
stage. The tuning ratio f(1.0)/f(0.2) is 1.57 at ss_cold and 1.67 at ff_hot; the corner
spread S of f(0.2) from ff_cold to ss_hot is 1.16, less than the rppd spread of 1.25 because
the slow corners' pair is faster relative to its resistor, so a ratio of 2.2 x 1.16 / 1.8 =
1.42 closes both tuning rows at their limits and 1.66 at the plan's targets.

The window closes for swing, headroom and the secondary path, but not for gain. The gain at
the crossing is gm x R_eff, while the frequency follows 1 / (R_eff x C), so their product is
fixed by gm / C at each corner. The loads tune by adding conductance, and at full control
they pull R_eff, and with it the gain, down faster than the swing suggests: at 1.0 V the
gain fell to 1.30 at ff_hot, where gm/ID and R are lowest. A trial with saturated loads
(0.5 um long, so they add current but little conductance) kept the gain but tuned only
1.18 to 1, because this ring runs near its linear limit, where the frequency follows
1 / (R_eff C) and not the swing. So the stage's gain times its speed at ff_hot bounds the
top of the range, and the row that gives way is tuning_high at the slow corners.

### Gain times speed

The sizing after the first cut aimed at the largest product of gain and frequency at
ff_hot, measured with 30 fF on each ring node (the wiring of the drawn core) on working
copies, with ring_core_tb and tune at ff_hot, tt and ss_hot:

| change | gain x f at ff_hot, 1.0 V | gain x f at ff_hot, 0.2 V |
|---|---|---|
| 450 uA, 52 um pair (first cut, no wiring) | 3.5 GHz | 4.1 GHz |
| 600 uA, 64 um pair | 4.0 GHz | 4.1 GHz |
| 600 uA, 48 um pair | 4.2 GHz | 4.3 GHz |
| 600 uA, 40 um pair | 4.3 GHz | 4.5 GHz |
| 600 uA, 32 um pair | 4.4 GHz | 4.5 GHz |
| 600 uA, 24 um pair | 4.4 GHz | 4.6 GHz |

A wider pair adds more gate load on the stage before than it adds gm, and 32 um sits where
the product levels off while gm/ID stays near 12 at ff_hot. A stronger secondary pair (16 um
on 100 uA) raised the product by 2.5 % and was not taken, and wider loads added drain
capacitance without speed. The converter's full scale then sets where on that product each
corner sits at 1.0 V control: 450 uA keeps the gain at ff_hot just above 2.

### Pushing by term

The budget gives the converter, the gate loads, the tail with its headroom, and the
junctions with the rest 1.5, 1.5, 1.5 and 1 %/V of the 4 %/V design target. The
pushing_terms bench (`make terms`) measures them at a fixed control of 0.7 V from 1.08 to
1.32 V at the pins. It runs the macro as built beside a copy of the ring, mirror and buffer
whose loads' Vsg is held by a source from VDD at its 1.2 V value, so the difference of the
two slopes is the converter's term. The tail's term is the tail current's drift over the
rail, read by a copy of the stage-1 tail, times the ring's sensitivity to it, read from a
run with 2 % more iref. What remains in the held ring is the gate loads and the junctions
together; the bench does not separate them. A run with 5 mV more Vsg on the held loads gives
the ring's sensitivity to the loads' Vsg, which turns the pushing bench's load_vsg_drift_mv
into the converter's share.

The one run of the bench so far is on the first 450 uA cut (commit c4fb2c2, with the
uncascoded converter of commit 69a431e), on the schematic at the five corners; in that run
the sensitivity to the loads' Vsg was not read, because of a fault in the deck that was then
mended. The static slopes, in %/V of the frequency at 1.2 V:

| corner | whole | converter | tail | gate loads, junctions and the rest |
|---|---|---|---|---|
| tt | 4.46 | 1.35 | -0.82 | 3.92 |
| ss_cold | 6.33 | 0.63 | 1.07 | 4.63 |
| ss_hot | 4.87 | 0.01 | -0.46 | 5.32 |
| ff_cold | 2.78 | 1.50 | -1.56 | 2.85 |
| ff_hot | 3.13 | 1.51 | -2.46 | 4.08 |

The converter stays within its 1.5 %/V share. The tail current rises 5.7 to 7.3 % over the
rail, as the tail's drain follows VDD at an Early voltage of about 3 V, but the ring's
frequency barely follows it (-0.1 to 0.03 % for each 1 % of tail current), because the delay
is set by R x C. The largest term is the rest, 2.9 to 5.3 %/V against its 2.5 %/V of gate
loads and junctions together: every ring node's DC level follows the rail one for one, so
the reverse bias of the NMOS drain junctions and of the rppd bodies grows with VDD and
their capacitance falls. The dummies no longer add to it, since their channels sit on a
common node that follows the rail as well. The bench has not been run on the present sizes,
and the split of the rest between gate loads and junctions is not measured.

### Converter at the trimmed control

control_converter_tb reads each steering and full-scale device's Vds less its Vdsat at a
given control. At the control that the pushing bench trimmed for 2.0 GHz (0.722 V at tt,
0.558 V at ff_cold, 0.505 V at ff_hot, commit 620884e) and with the rail at 1.08 V, the
steering devices keep 46 to 247 mV of margin, but the cascodes and the full-scale copies
sit 31 to 98 mV under their Vdsat, except the input-side cascode at tt (17 mV over)
(`signoff sim signoff/wimclockring.toml control_converter_tb --corner C --at trim=V --at
vdd=1.08`). At ss_cold and ss_hot the trim stops at 1.0 V control, where the plan allows the
converter to leave saturation. So the converter is not saturated through its whole stack at
1.08 V. Its share of the static pushing, measured on the first cut (Pushing by term), stayed
within 1.5 %/V; it has not been measured on the present sizes.

### Attempts on tuning, pushing and the trim

Attempts 1 to 3 were on the full-swing stage (Stage rework for supply pushing, below), so
the first attempt on this stage is attempt 4. Attempt 4 is the first full cut of the
resistor stage on the schematic (commit 52edbe4: 450 uA tails, 52 um pair, 4.8 squares of
rppd, 20 um loads, a cascoded 725 uA converter full scale, the new buffer), with `signoff sim
signoff/wimclockring.toml tune` and `pushing` at the five corners and `--schematic`.
Attempt 5 is the present design on the drawn core (commit 620884e), with the same
commands without `--schematic`.

| row | limit | attempt 3 (full swing, drawn) | attempt 4 (schematic) | attempt 5 (drawn) |
|---|---|---|---|---|
| tuning_low, worst | 1.8 GHz | 2.442 GHz, ff_cold | 1.605 GHz, ff_hot (met) | 1.790 GHz, ff_hot (met) |
| tuning_high, worst | 2.2 GHz | 1.826 GHz, ss_hot | 2.168 GHz, ss_cold | 1.925 GHz, ss_cold |
| pushing, worst | 10 %/V | 98.5 %/V, ss_cold | 9.76 %/V, ss_hot (met) | 28.13 %/V, ss_hot (CI run) |
| pushing, tt | 10 %/V | 89.6 %/V | 4.25 %/V | 7.31 %/V (CI run) |
| search_error, worst | 0.1 % | 12.97 %, ff_cold | 0.084 %, tt (met) | 3.51 %, ss_cold |
| stage_gain, least | 2 | 3.48, ff_hot | 1.30, ff_hot (missed) | 2.22, ff_hot (met) |
| duty | 45 to 55 % | 49.63 to 51.61 % | 48.60 to 50.50 % | 49.11 to 50.38 % |

Attempt 4 met pushing, search_error and tuning_low on the schematic, but its primary gain at
the crossing fell to 1.30 at ff_hot at full control (ring_core_tb), under the stage_gain row,
and the drawn wiring (29 to 32 fF on each ring node in the first drawing) would have slowed
it by about 21 %. Attempt 5 trades the top of the range for the gain, as Gain times speed
describes, and holds stage_gain.

The pushing runs of attempt 5 at the five corners first passed their 30-minute time-out on
a machine loaded to about 13 runs on 8 cores, so the pushing, model and wake benches now
have 60 minutes each. In the CI run of f083e00 attempt 5 pushes 7.31 %/V at tt and 7.41 %/V
at ff_cold with the trim at 2.0 GHz (0.007 and 0.076 % away), but 22.30 %/V at ss_cold and
28.13 %/V at ss_hot. There the range does not reach 2.0 GHz at 1.2 V, the trim stops at
1.0 V control (3.51 and 2.30 % under 2.0 GHz), and at full control and 1.08 V the
converter's input device and copies leave saturation, so the load current follows the rail:
at ss_hot the loads' Vsg drifts 4.26 mV over the sweep, against 1.3 to 1.7 mV at the trimmed
corners. So pushing, like search_error, follows tuning_high. The frequency settles to
within 0.1 % of its new value 4.96 to 6.84 ns after each 20 mV step (step_recovery_ns),
against the 5 ns aim, and power at tt is 4.887 mW.

Attempt 5 is the second recorded attempt on this stage. Attempts 6 and 7, below, are the
third and fourth.

### Window at full control

Before attempt 6 the question was which block bounds the top of the range at the slow
corners: the ring (its gain times speed) or the converter (the load drive that it gives at
1.0 V control). The gain_speed bench (no row; `signoff sim signoff/wimclockring.toml
gain_speed --corner C`, one run at each of ss_cold, ss_hot and ff_hot on the drawn core of
commit 51e1d31; `make window` runs the three) holds load_gate from an ideal source at a ladder of Vsg values (0, then 0.45
to 0.85 V in 0.1 V steps) and reads, at each, the drawn ring's frequency (with its mirror,
buffer and divider load) and ring_core_tb's broken-loop primary gain. The Vsg for 2.2 GHz and
the Vsg at which the gain falls to 2 are read linearly between the ladder's steps. At the top
of the ladder the ring stopped at ss_hot (0.85 V) and ff_hot (0.75 and 0.85 V); in those first
runs the deck then wrote no frequency and the post script refused the run, so their figures
were read from the written ladder. The deck now writes 0 for a stopped ring and the post
script reads it so (tests/test_gain_speed_post.py); run again at ff_hot, the mended deck
printed the same ladder and 2.497 GHz at gain 2, at a Vsg of 0.561 V.

| corner | gain, loads off | f, loads off | Vsg for 2.2 GHz | Vsg at gain 2 | f at gain 2 | Vsg at 1.0 V control, attempt 5 |
|---|---|---|---|---|---|---|
| ss_cold | 3.54 | 1.421 GHz | 0.742 V | 0.791 V | 2.71 GHz | 0.694 V |
| ss_hot | 3.07 | 1.440 GHz | 0.699 V | 0.720 V | 2.34 GHz | 0.638 V |
| ff_hot | 2.78 | 1.771 GHz | 0.505 V | 0.561 V | 2.50 GHz | 0.528 V |

The last column is VDD less load_gate at 1.0 V control from control_converter_tb at each
corner on the same commit. The ring itself can reach 2.2 GHz with its gain at 2 or more at all
three corners, so at the slow corners the top of the range is lost in the converter: at
ss_hot the loads need 61 to 82 mV more Vsg than they get, and at ss_cold 48 to 97 mV, while
ff_hot must stay inside a 56 mV window that attempt 5 meets at 0.528 V. gain times frequency
is 4.4 to 5.5 GHz over the ladder at the three corners. The windows are narrow: 21 mV of Vsg
at ss_hot, and they leave no room for the mismatch row's 3 sigma.

Two causes keep the slow corners short, both read from control_converter_tb. The steering
is incomplete at 1.0 V, and at 1.08 V the input device, whose gate is at vctrl, holds its
source near vctrl less its Vgs, so load_gate cannot fall much below about 0.38 V there: the
plan's "no stack fits at full control and 1.08 V" caps the Vsg at the slow corners near
0.64 to 0.69 V. And at a fixed current the diode's overdrive falls at cold, where the
mobility is higher, so a full scale that is the same at every corner gives ss_cold less Vsg
over threshold than ff_hot, while ss_cold needs more.

### Attempts 6 and 7

Attempt 6 set the converter's full scale from a Vgs over rppd instead of a fixed share of
the tail current, expected to be about 1.5 times larger at ss_cold than at ff_hot: a tail
unit from the reference's PMOS mirror set the Vgs of a 2 um / 1 um NMOS, a follower held it
across 40 squares of rppd, and a PMOS mirror (4 um long) copied the resistor's current into
a diode that gated the two full-scale copies (12 units each), with a cut on run in the
resistor's path. On a scratch copy of commit 51e1d31, control_converter_tb gave the loads
94.8 uA at ss_cold and 84.0 uA at ss_hot at 1.0 V control (140.4 and 134.1 uA in attempt 5)
and 173.2 uA at ff_hot (184.1), with load_gate 39 and 52 mV higher at the slow corners: the
tilt came out the wrong way. At 1.08 V the follower's drain sits one PMOS Vsg under VDD and
its source one NMOS Vgs over VSS, about 1.3 V of stack, so at the slow corners the branch
runs out of headroom and its current falls. On the same copy, tune gave f(1.0) of 1.706 GHz
at ss_cold and 1.719 GHz at ss_hot (1.925 and 1.933 in attempt 5), 2.236 GHz at ff_hot and
2.252 GHz at ff_cold, with f(0.2) unchanged, and ring_core_tb a stage gain of at least 2.254
at ff_hot and 2.582 at ff_cold (`signoff sim` of tune at ss_cold, ss_hot, ff_cold and ff_hot
and of ring_core_tb at ff_hot and ff_cold). The design keeps attempt 5's converter.

Attempt 7 moved the steering pair's reference input to a tap halfway down the reference
resistor (65 mV lower at tt) and halved the degeneration (rppd 2 um by 1 um), so that the
steering would complete before 1.0 V. On a scratch copy of commit 51e1d31,
control_converter_tb raised the loads' current at 0.6 V control (129.4 against 102.8 uA at
tt) but moved load_gate at 1.0 V control by 0.3 to 2.4 mV at tt, ss_cold, ss_hot and ff_hot
(the loads' current at 1.0 V by 0.2 to 2.0 %), because at full control the slow corners are held
by the input device's headroom, not by the steering. No tune run was made of it, since the
Vsg that sets f(1.0) did not move. The design keeps attempt 5's converter.

So after three recorded attempts on this stage after attempt 4 (5, 6 and 7), tuning_high
stays unmet at the slow corners with its best drawn figure from attempt 5 (1.925 GHz at
ss_cold), and pushing and search_error, which follow it, stay unmet too. What the analysis
asks for next is a converter whose output device is not held by vctrl's own Vgs at 1.08 V
(a folded output through an NMOS mirror, whose drain can reach about 0.15 V), with a full
scale that grows at cold and at the slow process by the factors above; or a ring with more
gain times speed, which widens every window. Neither was made here.

On attempt 4 the loads' Vsg moved 0.77 to 1.44 mV over the rail sweep at the trimmed control,
and the frequency recovered to within 0.1 % of its new value 4.8 to 6.8 ns after each 20 mV
step, against the 5 ns aim.

## First light

The macro oscillates and wakes on transistors at every corner. With 0.6 V on vctrl the
clock settles 44.9 to 70.5 ns after enable and ready rises at 162.2 to 180.0 ns, so ready
follows settling by 92.0 ns or more (CI run of the first cut, wake bench at both reference
phases). At tt the
clock runs at 1.993 GHz, and the ring's first clk_out edge comes 10.1 ns after enable
(8.8 to 11.9 ns over the corners), once tail_bias has risen. The tune bench at tt gives
1.694 GHz at 0.2 V control and 2.655 GHz at 1.0 V, with 50.95 to 51.01 % duty (CI run of
the first cut).

On the first cut the hold device on n1 did not hold the ring still. On ring_core_tb at tt the
outputs parted by 0.3 V 11.4 ns after run, while kick_b was still low, because a 1 um PMOS
cannot hold n1 against a 750 uA tail. The ring ran against the hold until kick_b rose on the
third gated edge, 43 ns after enable, and the release stepped the clock from 2.019 to
1.959 GHz in the middle of its settling (CI run of the first cut, wake bench at tt). The start
hold that replaces it is described under Failures and fixes.

### Sequencer count

The count K stays at 9, because the tails are unchanged. With the start hold, the drawn
core and the converter scaled by 8, whose floor devices add 24 um by 2 um of gate to
tail_bias, the clock settles 47.8 to 82.8 ns after enable (ss_hot slowest), and tail_bias is
within 1 % after 51.4 to 86.6 ns, while ready comes at 162.2 to 180.0 ns, so ready follows
settling by 79.7 ns or more (CI run of 5d11c69, wake bench at both reference phases). Before
the converter change the clock settled by 77.9 ns and ready followed by 84.6 ns. A shorter
count will be weighed against the corner and mismatch spread of settling.

### CPU time of one wake deck

A hand run of the tt wake deck (enable_delay_ns 18, 330 ns, 5 ps maximum step) with
ngspice's `rusage all` took 71 873 time points (67 918 accepted, 3 955 rejected) and
255 658 iterations. The same deck takes about 6.5 minutes on one thread under signoff.
The budget assumed 66 000 time points and 6 minutes, so the ten wake decks cost about
65 CPU minutes, 9 % over their share of the 150 CPU-minute budget.

### Wake at 225 ns on the resistor stage

With the wake deck mended (Wake deck cut short without a run), the deck at ff_hot with
enable 18 ns after a clk_ref edge settled in 33.9 ns, raised ready at 162.2 ns (128.3 ns after
settling) and ran at 2.1303 GHz with a 100.04 % swing, and it took 23.1 minutes on one
thread for 46 593 time points (`signoff sim signoff/wimclockring.toml wake --corner ff_hot
--at enable_delay_ns=18` on the working tree of 51e1d31 with the mended deck). A scratch
copy with a 10 ps maximum step instead of 5 ps took 26.3 minutes, not less, since the
local error, not the maximum step, sets the step once the ring runs, and moved clock_ghz
by 0.3 % (2.1238 GHz); the deck keeps 5 ps. The mended deck at ss_hot with enable 0.5 ns
after an edge (the late phase) settled in 74.1 ns and raised ready at 180.0 ns, and at
ff_cold with enable at 18 ns it settled in 25.4 ns with ready at 162.2 ns (one run each,
alongside others).
Each wake deck of the resistor stage costs about three and a half times the 6.5 minutes of the
full-swing stage for a third fewer time points, about 30 ms a point against 5.4.

### CI time with the rewake bench

A clean clone of commit fa30e48 under `.ci/run` (CI=true, empty HOME, this machine's 8
cores, nothing else heavy beside it) ended green in 71 minutes 54 seconds of wall time and
464 CPU minutes (27 723 s user and 146 s system, from /usr/bin/time -v): SIGNOFF PASS for
signoff/ring_core.toml and SIGNOFF OPEN for signoff/wimclockring.toml (spec check 3450 s,
faults 580 s). The main configuration's runs, read from the times of their run folders:

| bench | runs | seconds each | minutes in all |
|---|---|---|---|
| wake (161 ns) | 10 | 466 to 744 | 97.4 |
| rewake (141 and 221 ns) | 10 | 425 to 656 | 93.5 |
| tune (5 corners and 16 samples) | 21 | 206 to 282 | 90.6 |
| pushing | 5 | 838 to 1043 | 77.4 |
| model | 5 | 784 to 904 | 69.6 |
| flow | 1 | 218 | 3.6 |
| sleep | 1 | 54 | 0.9 |
| logic, bias_mirror_tb | 6 | 1 to 11 | 0.3 |

The rewake bench added about 94 CPU minutes to the 373 of the run of 8a86471, and the run is
now 2.6 times the 180 CPU-minute budget, so ci.time stays in signoff/pending. A second
clean clone, of 059c35e (documents changed only), gave the same figures in 85 minutes 6
seconds and 540 CPU minutes (32 241 s user and 168 s system), every bench 15 to 30 % slower
for the same work, so the machine's speed varies by that much between runs.

### CI time with the merged core

A clean clone of commit 8a86471 under `.ci/run` (CI=true, empty HOME, this machine's 8
cores, nothing else heavy beside it) ended green in 63 minutes 26 seconds of wall time and
373 CPU minutes (22 271 s user and 128 s system, from /usr/bin/time -v): SIGNOFF PASS for
signoff/ring_core.toml (its spec check 170 s) and SIGNOFF OPEN for signoff/wimclockring.toml,
every failing row and the wrap_polarity fault being in signoff/pending (spec check 2784 s,
faults 755 s). The main configuration's runs, read from the times of their run folders (one
thread each, eight at a time):

| bench | runs | seconds each | minutes in all |
|---|---|---|---|
| wake (161 ns) | 10 | 576 to 723 | 109.0 |
| pushing | 5 | 974 to 1171 | 88.0 |
| tune (5 corners and 16 samples) | 21 | 187 to 301 | 79.2 |
| model | 5 | 628 to 748 | 56.4 |
| flow | 1 | 204 | 3.4 |
| sleep | 1 | 66 | 1.1 |
| logic, bias_mirror_tb | 6 | 1 to 9 | 0.3 |
| faults (wrap_polarity's five tune runs, weak_tail, early_ready) | | | about 13 of wall time |

The clean-clone run of 5f928a8 before it took 76 minutes and 381 CPU minutes, of which about
15 went to the bias_noise deck at ss_cold that did not end, and design runs shared the machine for its last 20 minutes (Noise operating point lost at
ss_cold), before the model and pushing benches were made shorter. Against the run of a0b2380,
which had not ended after 2 h 23 min, the merged core gave most of the cut. The run is
still twice the 180 CPU-minute budget, so a 2-core machine would need about three hours:
the wake decks cost most, and their cost per time point is now set by the sequencer's and
the divider's stdcells (about 270 PSP instances against the ring's 64); ci.time stays in
signoff/pending.

### CI time on the resistor stage

A clean clone of commit a0b2380 under `.ci/run` (CI=true, empty HOME) on this machine's 8
cores, started at 08:12, spent about 10 minutes on set-up, the layout, pytest and
signoff/ring_core.toml (whose spec check, ring_core_tb at the five corners, took 564 s), and
began the main configuration at about 08:22, running eight ngspice runs at a time. Read from
the times of the run folders: the tune runs at the five corners ended 14 to 17 minutes in,
the pushing bench 52 minutes at tt and 50 at ff_cold, while at ss_hot, ss_cold and ff_hot it
stopped during its level runs at its 60-minute time-out, the wake decks 26 to 39 minutes
each, and the
mismatch samples of tune, which started only as the wake decks ended, about 12 to 17 minutes
each. At 10:25, two hours and 13 minutes after the start, the model bench was still running
at its five corners and the planted faults (about 16 minutes for wrap_polarity's five tune
runs) had not started, so the run's verdict and total time are not recorded here.
The run as a whole is therefore far over the 180 CPU-minute budget, and at this pace it is
over two hours on 8 cores, past CI's 120-minute limit unless CI's machine has more cores;
ci.time stands in signoff/pending.

### Noise operating point lost at ss_cold

The first clean-clone run with the merged core (commit 5f928a8) ended SIGNOFF FAIL: at
ss_cold the bias_noise deck of the model bench did not end. Its second .noise analysis found
no operating point (dynamic and true gmin stepping and source stepping all failed) and
ngspice fell back to a transient operating point, which ran for over 15 minutes; the run was
ended by hand, so phase_noise, tail_bias_noise, load_gate_noise and model_agreement had no
value at ss_cold. The cause is the deck: its ring copy was awake during the .noise runs, so
their operating point had to hold a running ring at its balanced DC point, which Newton
reached at the other corners and on Magic's netlist only by luck. The ring copy now has a
run of its own, low for the two .noise runs (a parked ring has a plain operating point) and
raised with alter before its transients. The deck at ss_cold then ran through in 745 CPU
seconds with the whole model bench (`signoff sim` at ss_cold, working tree that became 8a86471), and
at tt its figures are those of before to the printed digit.

### Parallel fingers merged in the extracted core

The CI run of a0b2380 did not end within CI's 7200 s. The cause of its cost per time point
was the extraction: Magic writes each gate stripe of a multi-finger PCell as a device of its
own, so the drawn core simulated as 422 PSP instances (378 NMOS and 44 PMOS, 48 of them for
each tail), each evaluated at every iteration. A hand run of the first 6 ns of the tt tune
deck with `rusage all` spent 29.6 s of its 34.5 s of transient analysis in device loading.

The configurations now simulate build/extracted/ring_core_merged.spice (the cell's
`extracted` key), which scripts/merge_fingers.py writes in `make layout` from the netlist
that `signoff extract` writes for Magic's own extraction (layout/ring_core_magic.toml, a
configuration with no row, kept out of signoff/). Fingers with the same model, gate, bulk,
length, finger width and diffusion nets become one device with m set to their number and
the average finger's ad, as, pd and ps; where Magic gave a finger as = 0 (it puts a shared
diffusion's whole area on one finger), the sums count that finger with the values that the
kit's sg13_lv_nmos and sg13_lv_pmos compute for it, as Magic's netlist simulates. The core
is then 64 devices. The kit scales its mismatch by 1/sqrt(m w l), so a merged device has
the spread of its fingers' mean. signoff's LVS and pex accept the merged netlist
(`signoff run signoff/ring_core.toml --only lvs,pex,drc`: matched, 563.8 fF of wiring).

The figures are the same as on Magic's netlist to the printed digit: tune at tt gave
1.5971 and 2.0903 GHz, 49.835 to 49.867 % duty and stage steps of 44.53, 44.96, 44.90 and
45.61 degrees on both (a direct ngspice run of the CI run's tt deck with the merged cell
against the CI run itself), tune at ff_hot 1.7898 and 2.2755 GHz, ring_core_tb at tt
1.83723 GHz and stage gain 2.59757, and the pushing bench at tt 7.306 %/V and 4.8866 mW,
as in the CI run of a0b2380. CPU time of one run on one thread (`signoff sim` at one corner,
six runs at once on 8 cores, on the working tree that became 5f928a8):

| bench | corner | CPU seconds | on Magic's netlist |
|---|---|---|---|
| ring_core_tb | tt | 231 | about 14 minutes in the CI run of a0b2380 (loaded) |
| tune | ff_hot | 308 | 15 minutes in that run (loaded) |
| pushing | tt | 904 | 51 minutes in that run (loaded) |
| model | tt | 1067 | 14 minutes or more in that run (loaded) |
| wake, 225 ns, COUNT = 9 | tt | 861 | 23.1 minutes alone at ff_hot |
| sleep | ff_hot | 442 | |

### Mismatch on the merged core

The kit draws a device's mismatch once per instance: its threshold and mobility terms shrink
as 1/sqrt(m w l), so a merged device of m fingers has the spread of its fingers' mean, as
Magic's separate fingers had; its length and width terms (2 nm and 4 nm) are drawn once for
all m fingers, as for a schematic device of ng fingers, where Magic's fingers drew them each
apart. The 16 samples are therefore other samples than before. On the merged core (tune at tt
with 16 samples in the CI run of 5f928a8) f(1.0 V) is 2.0728 GHz with a sigma of 24.5 MHz,
mean less 3 sigma 1.9992 GHz (1.996 GHz on Magic's netlist), f(0.2 V) mean plus 3 sigma
1.6001 GHz (1.601), and the duty 47.84 to 52.13 % (46.56 to 53.48 %).

### Fingers merged as ng, not as m

The first merge wrote each group as one device with ng set to the number of fingers and the
summed widths and diffusion, as a schematic writes a multi-finger device. The tt tune deck
then gave 2.0133 and 2.6303 GHz against 1.5971 and 2.0903 on Magic's netlist. The cause is
the kit's model cards, which are not the same for one device of ng fingers and for ng
devices of one finger (the outer fringe capacitance cfrw is divided by ng, and the junction
and gate terms follow nf), so a device of ng = 48 is not the 48 devices that Magic writes.
The fix is m, which multiplies one evaluation exactly: the merged netlist now gives Magic's
figures. The drawing places its fingers side by side on shared diffusion islands
(layout/ring_core.py), which neither description follows exactly: Magic puts a shared
island's whole area on one finger and the kit then adds its own area for every finger that
got none. Which one is nearer the silicon, and so whether the drawn ring is as much as a
quarter faster than sign-off reads it, was not studied; sign-off stays on Magic's
description.

### Sequencer count 6

Settling on the resistor stage is at most 74.1 ns (ss_hot, enable 0.5 ns after a clk_ref
edge, on 51e1d31's circuit with the 225 ns deck) and 73.5 ns at the early phase (CI run of
a0b2380). ready rises on the K-th gated edge, (K - 1) x 20 + 1 to (K - 1) x 20 + 21 ns after
enable, so K = 6 gives 101 to 121 ns: the earliest ready is 27 ns after the slowest settling,
within the 10 to 40 ns that the architecture's budget table asks, and after its 100 ns
settling budget; K = 5 would leave 7 ns. The logic bench's second settle model, which
stood at 150 ns (what COUNT = 9 left for settling), had to come down with the count, since
ready now rises at 101 to 121 ns: it is the budget table's 100 ns, so the bench's guard on
ready's earliness is looser than it was, and what holds ready after the ring's settling is now
the measured model (74.1 ns) and the wake rows at every corner (ready_margin at least 34.4 ns
in the CI run of 8a86471). rtl/wake_sequencer.sv has COUNT = 6 (a two-bit
counter, six flops), spice/wake_sequencer.spice is written again from it, and the logic
bench's settle models are 74.1 ns (measured) and 100 ns (the budget), with its falling-enable
and reset offsets moved round the new ready edges. The early_ready fault now counts one edge
short (ready on the fifth edge, 80 to 100 ns after enable), and the logic bench on a patched
copy counted 4108 failures. The wake deck stops at 161 ns, 20 ns after the latest ready.
On the new netlist the wake deck at tt (enable 18 ns after an edge) settled in 24.726 ns,
raised ready at 102.33 ns and ran at 1.8343 GHz with a 100.06 % swing in 405 CPU seconds,
against 24.727 ns, 162.34 ns and 1.8340 GHz in 861 s with COUNT = 9 and 225 ns; at ss_hot
with enable 0.5 ns after an edge it settled in 71.1 ns and raised ready at 120.0 ns (`signoff
sim` at one corner each, working tree that became 5f928a8). The sleep bench at ff_hot reads
3.391 uA with the six-flop sequencer, against 3.463 uA with seven.

### Fewer runs in the model and pushing benches

The model bench settles its driven stage at eight points, each by re-driving it with the
frequency and levels that it gave back, and every point started from a drive of 0.8 x VDD
hung from VDD, so each took seven runs. Each point now starts from the levels of the point
next to it (the supply points from mid control's, moved with the rail): 30 runs instead of
56 at tt, and the bench took 712 CPU seconds instead of 1067, with every figure at 0.6 V
the same to the printed digit (`signoff sim` at tt, working tree that became 8a86471). The model's
own pushing estimate moved from 2.38 to 0.72 %/V at tt, and its spur from -25.65 to
-36.0 dBc: that estimate is the slope between chain points at 1.08 and 1.32 V, each settled
to 0.3 % in frequency, so it resolves no better than about 1.3 %/V. No row reads it, but the
supply spur that the model derives from it needs those two points settled more tightly
before it means anything.

The pushing bench's trim now takes the current run (0.6 V control, pins about 1 mV above
nominal) as its first point, instead of a run at 0.5 V: at tt it found 0.7223 V again, with
a search error of 0.009 % instead of 0.006 %, the same pushing (7.306 %/V) and power
(4.8866 mW), in 784 CPU seconds instead of 904 (`signoff sim` at tt, working tree of
8a86471).

### Reference tolerance

`make iref` runs tune at iref 90 and 110 uA at tt and at the worst corner of each tuning end
(build/iref, on the working tree that became 8a86471; the 100 uA figures are those of the CI run):

| corner | f(0.2 V) at 90 / 100 / 110 uA | f(1.0 V) at 90 / 100 / 110 uA |
|---|---|---|
| tt | 1.5713 / 1.5971 / 1.6254 GHz | 2.0287 / 2.0903 / 2.1493 GHz |
| ff_hot | 1.7524 / 1.7898 / 1.8282 GHz | 2.2084 / 2.2755 / 2.3402 GHz |
| ss_cold | 1.4159 / 1.4319 / 1.4458 GHz | 1.8762 / 1.9252 / 1.9596 GHz |

The frequency moves 1.7 % (0.2 V) and 2.9 % (1.0 V) at tt per 10 % of iref over 90 to 110 uA, since the tails
and the converter's full scale both follow it. tuning_low at ff_hot holds up to about
102.7 uA (read linearly between the 100 and 110 uA runs), so iref must not run more than
2.7 % high; tuning_high at ss_cold is not met anywhere in 90 to 110 uA (1.960 GHz at
110 uA), so there is no iref range over which both tuning rows hold.

### Steps, tolerance and windows weighed for tune

The sleep deck, where nothing moves faster than clk_ref's 100 ps edges, now steps up to
100 ps: idd_ua at ff_hot moved from 3.46303 to 3.46282 uA at a seventh of the time (direct
ngspice runs of the deck of the sleep run above). For tune, three changes were tried on the
tt deck with the merged core and not taken (direct ngspice runs, two threads):
- a maximum step of 3, 4 and 5 ps instead of 2 moved f_low by -0.02, -0.05 and -0.09 %
  and f_high by -0.03, -0.08 and -0.14 %, for 18, 34 and 37 % less CPU time; tuning_low at
  ff_hot has 10 MHz (0.57 %) of margin, and even 3 ps takes 5 % of it;
- reltol 1e-3 instead of 1e-4 gave the same figures to the printed digit and took as long;
- a shorter transient: the frequency still rises slowly after start (a time constant of
  about 7 ns read from the windows), so a window of 10 to 20 ns reads 0.09 % (tt) and
  0.10 % (ff_hot) below the 20 to 40 ns window, which would favour tuning_low; the windows
  stay as they are.

### CI time with the drawn core

The first CI run with the drawn core (commit 799de47) took 51 minutes on 8 cores and 357
CPU minutes; a second one on a clean clone of commit 67d759c gave the same figures in
33.9 minutes and 238 CPU minutes. What made the first one slower was not measured. Both
are past the 30-minute aim. The split of the second run, read from the start and end times
of its run folders:

| part | runs | seconds each | core-seconds |
|---|---|---|---|
| set-up, layout, pytest, signoff/ring_core.toml | | | 100 s of wall time |
| wake | 10 | 492 (ss_hot, late phase) to 909 (ff_cold) | 6423 |
| pushing | 5 | 515 to 636 | 2777 |
| tune, corners and 16 mismatch samples | 21 | 112 to 127 | about 2500 |
| bias_noise | 5 | 258 to 287 | 1325 |
| ring_core_tb | 5 | 55 to 59 | 282 |
| sleep | 1 | 189 | 189 |
| wrap_polarity fault, alone at the end | 1 | 130 | 130 |

The benches started in the order of their rows, so bias_noise, whose rows came last,
started last and ran on five cores while three stood idle for about 250 s. The extracted
core makes each deck about twice as long as the budget's figures (a wake deck 8 to 15
minutes under a full machine against 6, a tune run 2 minutes against 1).

Three changes that leave every figure equal cut the run: the noise rows now come first
among the project's own rows, so bias_noise starts before ring_core_tb and shares the
cores with it; bias_noise no longer simulates the ring at zero offset, which no figure
used (bias_noise_f_ghz is now the mean of the two tail_bias offsets); and in the pushing
bench the current run and the trim search end at the load step at 26 ns, since they read
only the window before it. At tt the bias_noise and pushing benches printed the same
figures as the CI run (`signoff sim` of each at tt).

With them, CI on a clean clone of commit 21b3099 took 29.7 minutes on 8 cores and 213 CPU
minutes, and printed every figure of the run before it unchanged. bias_noise ran 215 to
237 s a corner beside ring_core_tb, pushing 418 to 498 s a corner, and the planted fault
119 s at the end. That is within the 30-minute aim by 19 s only. The next run, on a clean clone of commit
4802fdd, whose changes after 21b3099 are in the documents, a plot and signoff/pending only, gave the same figures in 32.9
minutes and 237 CPU minutes, so the aim is not held: the CPU time of the same decks moves
by about 10 % from run to run here, and the wake decks, 400 to 825 s each and 5 900
core-seconds in all in the 21b3099 run, are the larger half of it. ci.time stands in
signoff/pending. Shortening them further means fewer or shorter wake decks, whose lengths
and step follow the benches plan of the architecture.

### CI time with the model

The CI run of 5d11c69 took 45.6 minutes and 253 CPU minutes on 8 cores (`/usr/bin/time` of
`.ci/run`), while other simulations, two ngspice runs at a time, shared the machine for
about its first half. The model bench takes about 6.2 CPU minutes a corner (31 CPU minutes
over five corners in a `signoff sim` run at five corners), of which about 3.5 are the
bias_noise deck, and the bias_noise bench left CI when its two rows moved onto the model
bench, which saves about 18 CPU minutes. The flow bench takes about 2 minutes on two cores,
the logic bench a few seconds, and the weak_tail fault reruns bias_mirror_tb at five corners
in well under a minute each. The ten wake decks stay the larger half of the CPU time.

## Stage rework for supply pushing

The first cut pushes 88 to 129 %/V and its speed spreads nearly 2 to 1 from ss to ff. The
plan was to hang the swing from VDD with a diode-connected PMOS clamp beside each load, so
that the tail current, held by a saturated tail, sets the delay. Two attempts on that plan
missed every one of the three rows by more than the first cut, and the first-cut stage
stays in the design. The analysis below shows why, and names the rows that give way.

### Window at ss_cold and ff_hot

The figures are from the gm/ID tables of `make tables` (python/wimclockring/tables.py,
written to a scratch folder on 2026-12-25) unless they name another run.

| quantity | ss_cold | ff_hot | needed |
|---|---|---|---|
| NMOS I/gds at L = 2 um, Vds 0.3 to 0.6 V, gm/ID 10 | 2.9 to 4.2 V | 2.8 to 4.0 V | 25 V for the tail |
| NMOS I/gds at L = 1 um, same | 2.3 to 3.4 V | 2.2 to 3.1 V | 25 V |
| PMOS Vsg at L = 0.13 um, gm/ID 7 (22 to 25 uA/um) | 0.77 V | 0.55 V | \|Vtp\| + 0.1 V or less at ss_cold |
| NMOS Vgs at L = 0.13 um, gm/ID 10 to 13 | 0.65 to 0.71 V | 0.43 to 0.50 V | |
| tail Vdsat, 60 um / 2 um at its operating point | 0.29 V | | less than the tail's Vds |

The Early voltage that the pushing budget gives the tail is out of reach in sg13_lv at any
length. A DC sweep of one NMOS at Vgs 0.55 V at tt (a scratch deck) reads 5.3 V at 0.5 V of
Vds and 8.4 V at 0.9 V for L = 2 um, and 7 V for L = 5 um, so a tail whose drain follows the
rail moves its current by 12 to 20 % for each volt of supply whatever its length.

The clamp cannot hold the swing small at ss_cold. At |Vtp| + 0.1 V (0.62 V at ss_cold) a
PMOS carries about 6 uA/um, so a clamp that takes 750 uA there is over 120 um wide and puts
more than 150 fF on each output, where the node budget at 2 GHz with a 0.62 V swing is about
75 fF (C x Vsw = Iss / 2Nf = 47 fC). A clamp the node can carry (4 to 16 um) sits at 0.8 V
of Vsg or more at ss_cold, so the low level stays between 0.15 and 0.25 V and the swing is
nearly the first cut's (scratch-deck sweeps of attempts 2 and 3).

The tail has no headroom near the crossing at the low rail. With 1.08 V, half the smallest
useful swing (0.31 V) and 0.65 to 0.71 V of primary Vgs leave 0.06 to 0.12 V for the tail,
against its 0.29 V Vdsat. The tune probe confirms it: the stage-1 tail's Vds falls to
0.018 V at 0.2 V control and 0.087 V at 1.0 V control at ss_cold, and to 0.044 and 0.152 V
at tt (tune bench on the schematic core with the 12.5 uA floor), and to 0.056 and 0.130 V
at ss_cold on the drawn core with the tripled floor (CI run).

The primary gain floor holds with margin. The broken-loop stage of ring_core_tb reads 6.3
to 8.8 at 1.0 V control and 11.5 to 56 at 0.2 V over the five corners with the 12.5 uA
floor, and 3.45 to 4.35 at the lower end with the tripled floor (CI run).

So the window does not close at the low rail: no clamp that the node can carry holds the
swing, and no tail that tail_bias can carry stays saturated. The row that gives way is
pushing, and with it tuning_high at the slow corners and tuning_low at the fast ones,
because the same stack decides how much tail current reaches the stage. Both attempts
below start from that row.

### Attempts 2 and 3

Each attempt was run with the project's tune and pushing benches at all five corners, with
`signoff sim signoff/wimclockring.toml tune --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 0` and the same for pushing, on a working copy of commit 00b1cb7 with the
attempt's patch applied (doc/trials/attempt2.patch and attempt3.patch, on 2026-12-25).
Their sizes came from sweeps of a scratch deck of ring_core with the mirror and converter
at tt and the critical corners, which is not kept.

Attempt 2 added 8 um clamps and fed the mirror's cascode gate from a PMOS diode on VDD and
80 um of rppd, so that the reference drain follows the rail as the tails' drains do. That
held the tail current almost still (635.6 uA at 1.08 V and 654.6 uA at 1.32 V at tt,
593.0 and 596.8 uA at ss_hot) and the frequency still followed the rail, 126 to 220 %/V.
So on this stage the tail current is not what sets the delay: the node is charged by the
pull-ups and swings nearly rail to rail, so the pull-up strength and the swing follow VDD.
The tuning range also moved up and duty_high failed at ss_cold. The trim search stopped at
0.2 V control at tt, ff_cold and ff_hot (1.3, 30.7 and 38.2 % above 2.0 GHz), so pushing
there is read at that control.

Attempt 3 kept the plain mirror, added 4 um clamps, and limited the converter's top current
with a mirror copy (6 um / 2 um on tail_bias in place of the sleep cut, 5 squares of rppd),
so that the load drive at 1.0 V control is set by iref and not by Vtn and the resistor. The
clamps made the fast corners faster at 0.2 V control and the slow ones slower at 1.0 V, and
the trim stopped at 0.2 V control at ff_cold and ff_hot (21.1 and 25.1 % above 2.0 GHz).

| row | limit | attempt 1 (first cut, CI run) | attempt 2 | attempt 3 |
|---|---|---|---|---|
| tuning_low, worst | 1.8 GHz | 2.425 GHz, ff_cold | 3.106 GHz, ff_hot | 2.818 GHz, ff_hot |
| tuning_high, worst | 2.2 GHz | 1.892 GHz, ss_hot | 2.266 GHz, ss_hot (met) | 1.819 GHz, ss_hot |
| pushing, worst | 10 %/V | 128.6 %/V, ff_cold | 219.9 %/V, ss_cold | 155.2 %/V, ff_cold |
| pushing, tt | 10 %/V | 101.7 %/V | 152.7 %/V | 137.7 %/V |
| duty, range | 45 to 55 % | 50.16 to 52.03 % | 49.46 to 55.64 % | 49.79 to 51.78 % |
| stage_balance, worst | 12 % | 8.59 % | 11.62 % | 8.19 % |
| power, tt | 7 mW | 3.149 mW | 4.129 mW | 3.902 mW |

On the drawn core, with the converter floor tripled to keep 0.6 V control at 2.0 GHz (see
Drawn ring core), the kept stage gives tuning_low 2.443 GHz at ff_cold, tuning_high
1.829 GHz at ss_hot, pushing 83.4 to 98.0 %/V (89.3 %/V at tt), duty 49.61 to 51.59 %,
stage_balance 7.71 % and 3.917 mW at tt (CI run).

Attempt 2 meets tuning_high but breaks duty_high, a row that the first cut meets, so it is
not taken. The design keeps the first-cut stage, which is best on tuning_low and pushing.
tuning_low, tuning_high and pushing stay pending with the best figure of each. A further
attempt would need a stage whose delay is set by its current, which at the low rail means
less stack (a smaller swing with clamps too wide for the node, or a primary pair wider than
the node carries) and so more current for the same speed, beyond the 7 mW power limit.

## Drawn ring core

layout/ring_core.py draws the core with gdstk from one table of device sizes, in a fixed
order: the bands of one stage from the VSS tie row up (sleep cut, tail rows, substrate tie,
interdigitated input pair, secondary pair with the dummy gates beside it, loads and latch,
park switches, n-well tie and VDD rail), stepped four times, with the start hold's detector
in a column left of stage 1 and the rppd resistors in one row with a dummy at each end. It
places the kit's PCells that layout/pcells.py writes one at a time with KLayout's Python, and
draws every wire where the script says, with no search and no router. The netlists are read
only to check that every drawn size and stage connection equals the schematic's, and the
script stops on any difference. The eight phases run as buses over the pair rows, every
other one on Metal5, with each p bus the mirror of its n bus, so the stage-4 to stage-1
crossover has equal lengths on both nets; the script checks that each p net and its n net
carry equal metal and vias.

With the present sizes the core is 3474 um2 (`signoff run signoff/ring_core.toml`,
commit 620884e), against a 2000 um2 budget that the 192 um tails and the sleep cuts do
not fit. The kit's KLayout deck finds no error and netgen matches the schematic, dummy
resistors included. Magic's extraction puts 24.5 to 27.0 fF of wiring on each ring node and
35 to 39 fF on each common node (`signoff extract signoff/wimclockring.toml ring_core`,
summed per net); the first drawing of this stage, with the 64 um pair and one metal for all
buses, carried 35 to 42 fF a node. The project's rule script finds no LU.b or wide-metal
violation.

The drawing of the full-swing stage, by a 1,500-line script that placed from the netlist,
is described below as it stood.

### Extracted core 15 to 22 % slower than the schematic

On ring_core_tb (load_gate 0.6 V below the rail) the extracted core runs 15.4 to 22.4 %
slower than the schematic, where the budget allowed 8 % for wiring. The extracted figures
are from the CI run, the schematic ones from ring_core_tb at each corner on the same
netlist before the layout key was given.

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 1.736 GHz | 1.424 GHz | -17.9 % |
| ss_hot | 1.238 GHz | 0.988 GHz | -20.2 % |
| ss_cold | 1.111 GHz | 0.862 GHz | -22.4 % |
| ff_cold | 2.369 GHz | 1.945 GHz | -17.9 % |
| ff_hot | 2.672 GHz | 2.261 GHz | -15.4 % |

Each ring node carries 16 to 19 fF of wiring, the largest parts being the coupling of each p net to its own n net (about 2.1 fF, which counts twice
because they swing in antiphase) and about 3 to 4 fF to VDD. The first draft, with the
channel buses in stage order, was 34 % slow; ordering them by phase, so that neighbouring
buses are 45 degrees apart, and narrower stages brought it to the figures above. A tighter
channel would recover more, and is left for the next layout pass.

### Drawn core too slow at mid control

With the drawn core in every bench, 0.6 V control gave 1.581 GHz at tt (tune deck with
its low end moved to 0.6 V, on a working copy), so function_typical would have failed.
Lowering the degeneration did not help, because at 0.6 V the 1 um transconductor is
barely on and the floor carries most of the converter current, and a converter scaled up
2.5 times stopped the ring at 1.0 V control at tt, ff_cold and ff_hot. Tripling the floor
alone (3 um / 2 um, 37.5 uA) put 0.6 V control at 2.014 GHz at tt and kept the ring
running at 1.0 V at every corner. It also lowers the stage gain at 1.0 V control (3.45 to
4.35, against 6.3 to 8.8 with the 12.5 uA floor), and it costs the tail_bias_noise row at
ff_cold (below). Pushing fell to 83.4 to 98.0 %/V, the lowest of the attempts.

### Tail-bias noise lost with the tripled floor

With the 12.5 uA floor on the schematic core the tail_bias share of the phase noise met its
own -118 dBc/Hz row at every corner (-119.1 dBc/Hz at worst, ff_hot, bias_noise bench at
every corner before the drawn core). With the tripled floor it is -114.7 dBc/Hz at ff_cold
on the drawn core (CI run), and -112.6 dBc/Hz on the schematic core (bias_noise bench at
ff_cold with `--schematic`, after the CI run). The noise on tail_bias is the same in both,
5.40 nV/rtHz; what rose is the ring's sensitivity to tail_bias at ff_cold, 4.85 GHz/V
drawn and 6.14 GHz/V on the schematic, against 0.31 to 1.65 GHz/V at the other corners
(CI run). The bench offsets tail_bias at the ring alone, so the floor's own path from
tail_bias to load_gate is counted in the load_gate share, not in this one. The stronger
load drive makes the ring faster at ff_cold (2.52 GHz drawn, 3.09 GHz on the schematic, at
0.6 V control); why the tails then weigh more in its delay was not separated further. Not
mended: tail_bias_noise stands pending after this first attempt, and the fix is to be
weighed with the converter's noise resizing, which load_gate_noise needs too.

### Stage common node not probeable when drawn

The tune and pushing benches probe the stage-1 tail's drain. In the extracted core a net
inside a delay_cell instance is named xstage1_common, so v(xcore.xring.xstage1.common)
found no vector and an E source on that name left a floating node, which stopped the
operating point. The common node is now a port of delay_cell, tied to the ring_core nets
common1 to common4, which keep their names in the schematic and in the extraction.

## Failures and fixes

### Converter reference floating through a short sleep

Every wake bench started from a DC operating point with enable low, the state after an
endless sleep, in which the converter's reference sits at VSS and the start-up fires. Asleep,
though, only reference_gate was parked. The reference kept its charge on the 0.5 pF cmim and
decayed through the rppd and the diode, ever more slowly as the diode turned off, so after a
short sleep it woke at 0.15 to 0.51 V, where the start-up did not act, and the self-biased
loop restarted from near zero current.

What the row needs from each block: ready at the earliest phase is 101.5 ns after enable, so
the clock must settle within about 99 ns after any sleep. The terms are the converter's start
(its reference from wherever the sleep left it), tail_bias, which a 16 ns sleep leaves up to
30 mV above VSS, and the ring's start hold. The rewake bench shows them together: the macro starts awake
from its operating point, sleeps for sleep_ns and wakes 1 ns before a clk_ref edge, and the
post script prints the settling, ready, their margin and the reference at wake. Its row,
rewake_margin, holds ready at least 2 ns after settling at sleeps of 16 and 96 ns.

On the present converter (`signoff sim signoff/wimclockring.toml rewake --corner
ss_cold,ss_hot,tt,ff_cold,ff_hot --samples 0 --at sleep_ns=16,96` on the working tree of
d91473e with the rewake bench added) the margins were:

| corner | 16 ns: reference at wake, settled, margin | 96 ns: reference at wake, settled, margin |
|---|---|---|
| ss_cold | 0.510 V, 84.5 ns, 17.0 ns | 0.348 V, not settled by 121.5 ns |
| ss_hot | 0.463 V, 84.9 ns, 16.6 ns | 0.267 V, not settled by 121.5 ns |
| tt | 0.423 V, 80.5 ns, 20.9 ns | 0.270 V, 58.0 ns, 43.4 ns |
| ff_cold | 0.368 V, 67.8 ns, 33.4 ns | 0.235 V, 24.6 ns, 76.6 ns |
| ff_hot | 0.316 V, 63.9 ns, 37.4 ns | 0.148 V, 36.4 ns, 64.8 ns |

After 96 ns at ss_cold the clock ran 11 % under the 1.577 GHz that it settles to after a
long sleep 20 ns after enable and 3.4 % over it at 115 ns, with the reference sagging to
0.31 V and climbing back to only 0.54 V by the end, so the post script found no settled
window and the row had no figure (a fail). A block bench of the
converter alone (a scratch copy of control_converter_tb with run low for a given time at
80 ns) showed the same at ss_cold: after 56 ns asleep the reference woke at 0.377 V, sagged to
0.339 V and load_gate took 78.7 ns to come within 1 % of its final value.

The fix parks the reference at VSS asleep with a 4 um NMOS, whose gate an inverter on run
drives, since the block has no run_b. Every wake then finds the reference at VSS, as after an
endless sleep, and the start-up acts. On the same block bench at ss_cold the 4 um device
brought the reference from 0.58 V to 0.03 V within 1 ns of run falling, where 1 um left
0.39 V, above the start-up's release, and load_gate took 75 ns. With 4 um load_gate settled in
54 to 62 ns after sleeps of 0.3, 0.5 and 1 ns, and with 1 um in 53 to 54 ns after 16 and 56 ns,
where the reference had reached VSS. With the fix, the first attempt on the row (`signoff
sim` as above on the working tree), every wake after 16 or 96 ns found the reference at 0 V
and the row was met:

| corner | 16 ns: settled, margin | 96 ns: settled, margin |
|---|---|---|
| ss_cold | 57.7 ns, 43.9 ns | 57.9 ns, 43.7 ns |
| ss_hot | 67.0 ns, 34.5 ns | 67.3 ns, 34.2 ns |
| tt | 23.7 ns, 77.7 ns | 23.9 ns, 77.4 ns |
| ff_cold | 24.6 ns, 76.6 ns | 25.4 ns, 75.8 ns |
| ff_hot | 33.4 ns, 67.8 ns | 34.0 ns, 67.2 ns |

These match the wake from an endless sleep (wake_settle 24.7 to 68.1 ns in the CI run of
8a86471), so the count stays at 6. Asleep the macro draws 3.34 uA at ff_hot with the fix (sleep
bench), against 3.39 uA before. The CI run of fa30e48 gave the same ten rewake figures, and
from an endless sleep wake_settle 24.9 to 67.5 ns and ready_margin 35.0 ns or more. In that
run the nominal tune figures are those of 8a86471 to 0.1 MHz, but the 16 mismatch samples
moved: duty at mean -+ 3 sigma 46.48 to 53.95 % (47.84 to 52.13 % before), f(0.2 V) at mean
+ 3 sigma 1.605 GHz (1.600) and f(1.0 V) at mean - 3 sigma 2.002 GHz (1.999). Since the park is
off awake, this points to the three added devices shifting the samples' draws rather than to
the circuit; it was not studied further.

Shorter enable-low pulses were run on the same bench with the fix, outside CI (`--at
sleep_ns=1` at every corner, `--at sleep_ns=0.3` at ss_cold and ss_hot). After 1 ns at every
corner the reference woke at 0.004 to 0.43 V (the highest at ss_cold), the clock settled in
12.3 to 65.7 ns and ready followed it by 35.8 ns (ss_hot) to 89.0 ns. After 0.3 ns at ss_cold
and ss_hot the bias nodes hardly moved (reference 0.61 and 0.55 V), the clock settled within
1.9 ns, and ready still came 101.5 ns after the rise, so the pulse had cleared the count. In every case the count restarted and
ready followed settling.

### Wake deck cut short without a run

The wake deck's stop time was made a fixed 225 ns (commit 8ab97e0) and committed without a
run. The old stop time was the only place where the deck's text began a brace with
enable_delay_ns; the enable time that remained, `{20n + enable_delay_ns * 1n}`, uses the
parameter too, but signoff does not see it there and refused the deck ("the deck of bench
wake never uses {enable_delay_ns}"), so every wake row failed in the CI run of 51e1d31
(exit 2 after 4820 s). The enable time now reads `{enable_delay_ns * 1n + 20n}`, the same
value, and the deck was run again at each corner before it was committed (Wake at 225 ns,
below).

### Converter reference stuck at zero from sleep

The converter's reference copy is cascoded by a device whose gate is the reference itself,
which held the reference's drift to 5 mV over the supply range (32 mV without it, at
ss_cold). Zero current is then a stable state too. Benches that start from an operating
point found the working state, but the converter bench, which wakes from sleep, sat at
0.03 V of reference and 17 uA of converter current at 1.0 V control at every corner
(control_converter_tb at tt, ss_cold and ff_hot). A weak inverter on the reference, powered
from run, now turns on a pull-down on the PMOS diode until the reference passes about
0.4 V; asleep run is low and it cannot conduct. A plain leak of 0.3 um / 20 um on run was
tried first and charged the 0.5 pF of the reference's cmim far too slowly. With the start-up
load_gate settles within 12.0 to 23.4 ns of run (control_converter_tb at ss_cold, tt and
ff_hot, at 1.08 and 1.32 V).

### Tails leaking asleep

With the 144 um tails and no cut the macro drew 19.8 uA asleep at ff_hot (sleep bench on
the schematic), past the 10 uA limit: asleep the resistors hold every output at VDD, so the
common nodes sit near VDD - Vtn and each tail sees about 1 V at Vgs = 0. A sleep cut on run
at each stage's tail source took it to 3.96 uA. The cut carries the stage's 650 uA awake,
and at 40 um it dropped 10 to 15 mV over the corners (a DC operating point of the device
alone), so it is now 64 um.

### Buffer without a clock at the top of the range

The first buffer, with its mirror-loaded pairs directly on the ring, gave no clock edge at
ss_hot at 1.0 V control, where the ring's outputs swung 0.16 V (tune at ss_hot on the
schematic with the first cut of this stage). The buffer now has a resistor-loaded first
gain stage on its own tail, with sleep cuts on every tail, and holds 48.6 to 51.5 % duty
from 0.25 to 0.5 V of input swing at 1.4 to 2.6 GHz at every corner (clock_buffer_tb at the
five corners); on the drawn core the tune bench reads 49.1 to 50.4 % at both ends.

### Converter copies running high at ff_hot

Without cascodes the converter's full-scale copies ran 8 % above their design current at
ff_hot, where their drains sit about 0.3 V above the reference's, while at ss_cold at full
control the steering device sits in triode and passes 86 % of it. The fraction of the tail
current that reaches the loads at full control then spread with the corner, and the fast
corners ran out of swing first. Cascoding the copies from the reference holds them to their
design current.

### Saturated loads do not tune

Loads of 0.5 um length, which add current but little conductance, kept the stage's gain at
full control but moved the frequency by only 1.18 to 1 over the control range, against 1.5
for 0.13 um loads (prototype ring at ff_hot and ss_cold). Equation 8 predicts tuning from the
swing alone, but this ring runs near its linear limit, where the frequency follows 1 /
(R_eff C). The loads stay 0.13 um long.

### ring_core_tb window too short

With the wider tails tail_bias carries about 9 pF (estimated from the gate areas), the
start-hold detector lets go 22 to 24 ns after run instead of 7 to 11 ns, and the ring's 30th
crossing at ss_hot came after the bench's 50 ns stop, so ring_frequency gave no value there.
The bench now runs 80 ns and reads its levels and current over the last 10 ns.

### Planted wrap fault not reaching the drawn core

The wrap_polarity patch changed only the schematic, while every bench simulates the drawn
core, so the slip would have reached no simulation; the new layout script, which checks
each stage's connections against the netlist, also refused to build from it. The patch now
plants the same slip in the script's stage table, as a slip in the drawing would be.

On the resistor stage the planted slip is not caught: it spreads the four stage delays to
10.17 to 11.42 % over the five corners against the 12 % of stage_balance, from 2.11 to
2.70 % in the design (tune at the five corners on a patched copy). The 50 uA NMOS secondary
pair weighs less in the stage delay than the full-swing stage's PMOS pair did, so a
secondary path fighting its primary moves the delays less. The fault stands in
signoff/pending until a row that catches it at every corner is found.

### make run silent for 13 minutes

`make run` ran the wake bench with both reference phases, two decks that printed nothing
until both ended, 13 minutes on a fresh clone. It now runs the one phase that the document
plots use (`--at enable_delay_ns=18`), says what it simulates and how long it takes before it
starts, and names the figures that it prints. On a clean clone of 5d11c69 it took 10.0
minutes and printed the CI run's tt figures (settle_ns 57.698, ready_ns 162.34, clock_ghz
2.006). Its run folder is named tt_enable_delay_ns_18.0, which the plots target now reads.

### Start kick released in the middle of settling

The first cut held n1 at VDD with a 1 um PMOS on kick_b, released on the third gated
reference edge. The device could not hold n1 against a tail, so the ring ran against it
from about 10 ns, and its release at 43 ns stepped the clock by 3 % while it settled (see
First light). ring_core now releases the hold from a level on tail_bias. A ratioed inverter
(an NMOS of 1 um / 0.5 um against a PMOS of 0.3 um / 4 um, both gated by tail_bias) drives
the hold's gate through a second inverter, so n1 is held while tail_bias is below the
trip point and let go for good once the tails conduct, before the ring has grown. On
ring_core_tb the hold lets go 6.3 to 9.3 ns after run over the five corners, and the ring
parts by 0.3 V 9.3 to 18.9 ns after run. The wake bench at tt settles in 48.9 ns at both
reference phases, with the clock rising without a step to within 0.01 % of 1.9927 GHz by
97 ns (wake bench at tt, read from its wake.txt), and doc/wake_tt.png shows that run.
kick_b of the sequencer no longer drives anything in the analog; the logic keeps it until
the sequencer is next changed.

### Rail-following cascode bias latched off

The first form of attempt 2 fed the PMOS diode that sets cascode_bias from a mirror copy of
tail_bias. That loop has a second state: with the cascode off, tail_bias rises to the
source's compliance (1.48 V in the scratch deck at tt), the copy pulls cascode_bias lower,
and the cascode stays off. The attempt that was run sets the diode's current with an
rppd resistor to VSS instead, which has no such state.

### Shared-bias noise bench too short at the slow corners

The bias_noise bench counted 45 ring periods in a 25 ns transient, which the ring at
0.6 V control does not reach at ss_hot and ss_cold, so the measure found nothing there. It
now counts 20 periods from the 15th in 45 ns.

### Balanced operating point stops the ring

The first tune run showed a flat clk_out. The operating point had every stage balanced,
with stage 1's primary pair cut off (p4 = n4 = 0.27 V) and p1 = n1 = VDD. This is a true
DC solution of the ring, and a transient started from it stays there. The tune and pushing
benches now push stage 1 apart with .ic for the operating point only. The wake bench starts
from sleep, where every node is parked at VDD and the start hold keeps n1 there, and it is
the bench that shows the real start.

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
The floor was later tripled for the drawn core (see Drawn ring core).

### Frequency spread over corners

The first cut misses the tuning rows at the process corners. At 0.2 V control the ring runs
at 2.43 GHz at ff_cold and 2.35 GHz at ff_hot, and at 1.0 V at 1.90 GHz at ss_hot and
1.98 GHz at ss_cold (CI run). Each corner tunes over about 1.5 to 1,
but the centre moves by nearly 2 to 1 from ss to ff. The outputs swing nearly rail to rail
(0.13 to 1.2 V at tt), so the ring behaves as a latch-assisted inverter ring whose speed
follows the PMOS and NMOS strengths, not the mirrored tail current. This is attempt 1 on
both tuning rows. Attempts 2 and 3 are under Stage rework.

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
row. Attempts 2 and 3 tried that fix and are under Stage rework.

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

## Crossing runs

Each block's own bench and the tune bench were run once, outside CI, at the crossings of
the specification's ranges, on the circuit of commit 4a6353f with the schematic ring core
and the 12.5 uA converter floor (on 2026-12-25). The floor was tripled afterwards for the
drawn core, and the crossings were not run again on the drawn core. The slow and cold crossing is the ss_cold corner, the fast and hot one at
the low rail is `--corner ff_hot --at vdd=1.08`, and the passives against the transistors
are two corners of a configuration kept outside the project (ss devices at 1.08 V and
105 C with res and cap bcs, ff devices at 1.32 V and 0 C with res and cap wcs), run with
`signoff sim` like the others.

| bench | ss, 1.08 V, 0 C | ff, 1.08 V, 105 C | ss, res and cap bcs | ff, res and cap wcs |
|---|---|---|---|---|
| bias_mirror_tb, tail copy | 655 uA, +2.3 % | 811 uA, -4.5 % | 633 uA, +9.1 % | 912 uA, -4.0 % |
| control_converter_tb, load_gate at 0.2 / 1.0 V | 0.488 / 0.336 V | 0.647 / 0.485 V | 0.550 / 0.389 V | 0.819 / 0.645 V |
| ring_core_tb, ring_ghz and stage_gain_min | 1.111 GHz, 7.0 | 2.735 GHz, 6.0 | 1.238 GHz, 6.0 | 2.369 GHz, 9.6 |
| clock_buffer_tb, duty and swing | 50.97 %, 99.9 % | 49.54 %, 99.9 % | 50.20 %, 100.0 % | 49.49 %, 99.9 % |
| wake_sequencer_tb, ready after enable | 162.6 ns | 162.4 ns | 162.6 ns | 162.3 ns |
| tune, f at 0.2 / 1.0 V | 1.134 / 1.980 GHz | 1.877 / 2.816 GHz | 1.191 / 1.946 GHz | 2.415 / 3.369 GHz |
| tune, duty and stage spread | 51.6 to 52.0 %, 8.6 % | 51.2 to 51.3 %, 4.8 % | 51.3 to 51.6 %, 7.1 % | 50.5 to 50.8 %, 5.0 % |

Every block works at every crossing. The only figures that miss a row are the tuning
figures, which miss at the standard corners too (tuning_low at the fast crossings,
tuning_high at the slow ones), so no new row is needed. Swapping the passive corners moves
the tune frequencies by 3 % or less. The largest effect of the passives is the mirror's
copy error, +9.1 % with bcs passives on ss devices against +3.3 % at ss_hot, which comes
from the rppd resistor that biases the cascode. With the rail at 1.08 V the fast hot ring
runs 20 % slower at 0.2 V control than at ff_hot, so ff_hot at 1.32 V remains the corner
of the fastest low tuning end.

### Start on mismatch

The wake bench at tt ran on four mismatch samples (seeds 1 to 4) at both reference
phases, with `signoff sim signoff/wimclockring.toml wake --corner tt --samples 4 --at
enable_delay_ns=18,0.5` (outside CI, on 2026-12-25, same commit). The ring started and
settled on every sample: settle_ns 48.4 to 48.9 ns, ring_start_ns 5.1 to 9.7 ns, clock
2.000 to 2.045 GHz, and ready_margin_ns at least 113.5 ns. Without `--at` the sample decks
lack enable_delay_ns, because no wake row carries samples, and ngspice stops on the
undefined parameter.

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

## Sequencer logic and flow

The sequencer's testbench (tests/logic) runs in Icarus Verilog 13 on the RTL and on the Yosys
gate netlist, with the kit's stdcell models and zero delays, around a model of the ring's
settling at 74.1 ns (the worst of the wake bench on the resistor stage, ss_hot) and at the
architecture's 100 ns budget (until COUNT = 6, 82.8 and 150 ns). It
sweeps the enable phase over a reference period in 0.1 ns steps, drives enable and reset_n
pulses from 10 ps to 20 ns, enable falling at 16 points of the count and 600 random toggles
from a fixed seed, 623 cases and 244 884 checks on each netlist with COUNT = 6, and finds no
failure (`python3 benches/logic.py` on the working tree that became 5f928a8). The reset test finds no
unknown output. With enable and reset_n held low from
time zero with no edge, the RTL's flops never clear in Icarus while the gate netlist's do,
because an edge-triggered clear in the RTL needs an edge, so the reset test applies reset as
an edge. The planted early_ready fault (now the count one edge short) gives 4108 failures.

flow/run_flow.sh takes the sequencer through the stock OpenROAD flow on ihp-sg13g2 to the
final routed GDS with CORNERS = slow fast, the kit's own Liberty files (the platform's copies
are an older revision), and the hand-placed cells kept as written. Slack is read by a STA
script of its own on the final database, one Liberty at a time, with parasitics extracted
again and scaled by 1.11 at slow and 0.89 at fast, and with the SDC's 5 % derate. The
worst setup slack, 0.208 ns at slow, is the 1 ns bound on the asynchronous inputs into the
clears and the clock gate, and the worst hold slack, 0.127 ns at fast, is a counter bit into
ready (CI run of 5d11c69). The router reports no violation and the kit's KLayout deck finds
none, run without its density rules (row flow_drc). The density rules are run apart and held
by the own row flow_density, which stands unmet. The first flow script ran them not at all,
so the check was only left out; the block then failed the minimum-density rules of Metal1 to
TopMetal2 and of Activ and GatPoly fill. With the platform's metal fill (USE_FILL) the
TopMetal rules pass, but 7 global density markers stay (AFil.g, GFil.g, M1.j to M5.j, each at
least 35 %), and the kit's filler.py run by hand on the same GDS left the same 7. A 22-cell
block inside its power ring is too sparse on its own, so density is left to the tile that
places and fills the block. The testbench's settle model first used 77.9 ns, the worst
settling before the converter change; it now uses 82.8 ns. The flow's make lvs runs no LVS on
ihp-sg13g2 as installed, so the script stops before it.

### Density, attempt 2

The hand run of filler.py left the same 7 markers because it filled nothing: the kit's fill
macros fill only the holes of an EdgeSeal (39/0) shape, the seal ring of a whole die, and the
routed block has none. flow/run_flow.sh now runs the kit's filler.py (Activ and GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2) on a copy of the final GDS inside a 2 um EdgeSeal
frame that flow/seal_frame.py draws round the die for the fill alone and takes off after,
failing where the filled copy holds no Activ, GatPoly or Metal1 to Metal5 filler. That test
is of presence, not of growth: the platform's fill already puts filler on Metal2 to Metal5, so
only the Activ, GatPoly and Metal1 fillers, which it leaves empty, show that the kit's fill ran. The kit's DRC and its
density rules then run on the filled copy. The kit's fill added 339 Activ and 339 GatPoly
fillers and 391 to 1023 on each of Metal1 to Metal5, the DRC still finds no marker, and the
density markers fell from 7 to 4: Activ 30.10 % (AFil.g, at least 35), Metal1 21.40 % (M1.j),
Metal3 33.25 % (M3.j) and Metal4 33.74 % (M4.j) stay under their minimum, while GatPoly
(22.83 %), Metal2 (36.20 %), Metal5 (35.26 %) and both top metals now pass (`signoff sim
signoff/wimclockring.toml flow` on the working tree that became 8a86471, and the same figures from a
hand run of the two scripts on the GDS of the CI run of 5f928a8). The kit's fill keeps its
spacing from every drawn shape, and the block inside its power ring has too little room left
for more, so flow_density stays unmet at 4 and density is left to the tile, which fills it
with its neighbours.

## Ring model

The model (python/wimclockring/model.py) takes equation 8 of the reference paper ("Design of
Low Power Delay Cell for Wide Tuning Voltage Controlled Oscillator for Frequency Synthesis
Applications", section IV), f = Iss / (2N Vsw C), and its equation 3 (section III) for the
1/df^2 phase noise. The model bench (benches/model.py) gets the parameters at each corner
from one schematic delay cell driven by two sine phases, the secondary 45 degrees ahead of
the primary, and loaded by the two cells that it drives in the ring, with their dummy gates
and with every capacitor of the extracted core placed between the nodes that carry the
phases of its two ring nets. The drive's frequency is searched until it equals 1 / (8 td),
and its levels follow the cell's own output levels. The cell's delay, mean tail current,
output swing and steepest edge are read at five control voltages, at the three rail levels
and at the three temperatures of the corners. C is fixed at mid control, so the model holds
the driven cell's frequency at 0.6 V by construction, and its figure of agreement is that
cell against the whole drawn ring on the same bias. eta is the stage delay over the swing's
transition time at the steepest slope. The stage noise comes from .noise of one cell held at
its balanced crossing, as the noise current between its outputs at 1 GHz (above the flicker
corner) over that of two resistors of Vsw / Iss. The shared terms are those of the
bias_noise deck, which the bench runs as it is.

### Driven chain unlike the ring

The first model bench read a chain of cells driven by sines. With one shaping cell and the
wiring of the drawn core summed onto each output as a grounded capacitor (19.3 fF a net), it
read 73.2 ps of stage delay at tt, 1.707 GHz against 2.052 GHz for the drawn ring, so the
model was 16.8 % low. Hand runs of the chain deck at tt found two causes. The schematic ring
with 17.4 fF grounded on each phase ran at 1.919 GHz against 2.054 GHz drawn, so the
coupling between phases counts far less than its sum, and the wiring is now placed by phase.
With no wiring the chain read 2.469 GHz against 2.571 GHz for the schematic ring, and a second
shaping cell brought it to 2.547 GHz. That chain agreed within 0.08 % at tt and ff_cold but
missed by 6.2 % at ss_cold and 2.1 % at ss_hot (model bench at the five corners). Hand runs at
ss_cold showed why: the delays along the chain alternated between about 80 and 97 ps from cell
to cell, and the cell under test read 1.455 to 1.582 GHz with the drive's amplitude and the
number of shaping cells, against 1.495 GHz for the ring. A chain has no loop to make its cells
equal. The bench now drives the cell under test directly, through 200 ohm, with sine levels
that follow its own output, and hand runs of that bench read 2.031, 1.494, 1.501, 2.666 and
2.452 GHz at tt, ss_cold, ss_hot, ff_cold and ff_hot against 2.047, 1.495, 1.516, 2.746 and
2.618 GHz for the ring (0.8, 0.1, 1.0, 2.9 and 6.3 % low). Two more drives were tried by hand
and not kept. A drive that copies the cell's own output waveform, one and two stage delays
ahead, read 4.0 to 4.6 % low at tt, ss_cold, ff_cold and ff_hot through 10 ohm and 4.2 to
4.8 % low through 200 ohm, and 3.8 % high at tt with no wiring against the schematic ring. With the
placed wiring the copied drive slows the cell by 27 % at tt, where the drawn core slows the
ring by 20 %, and without it the stiff copy runs fast, which points at the wiring placement
and at the missing kick of the cell's gate-drain capacitance into the stage before it. Neither
was mended. The sine through 200 ohm lands nearest and stays 6.3 % low at ff_hot.

### Model against a ring on another reference

The first model bench also compared the chain, biased through the kit PMOS reference of the
tune bench, with the ring of the bias_noise deck, which runs on an ideal 100 uA. The PMOS
reference gives 77 uA at ss_hot and 127 uA at ff_cold (bias_mirror_tb), so the model read
7.7 % low at ss_hot and 8.5 % high at ff_cold. The bench now runs the ring on the same bias
text as the stage, and keeps the bias_noise deck for its noise densities and sensitivities.

### Planted mirror fault

The planted fault weak_tail draws the mirror's reference at the cascode's 0.5 um instead of
the tails' 2 um. The own row mirror_copy, which holds the copy within 10 % of 7.5 x iref at a
0.3 V tail drain, catches it at every corner (-41.6 to -51.1 %, CI run of 5d11c69). The model
moves with it. The model bench at tt on a copy with the patch applied reads a tail current of
396.9 uA against 592.95 uA, 1.4914 GHz at mid control against 2.0238 GHz, and a phase-noise
estimate of -103.85 dBc/Hz against -107.05 dBc/Hz, the tail_bias share rising to -105.24
dBc/Hz (`signoff sim signoff/wimclockring.toml model --corner tt` on the patched copy). The
first run on the patched copy stopped at 0.8 V control after 8 stage runs, still settling by
0.5 ps a run, so the bench now allows 12, which leaves the good design's figures unchanged
because every point there settles within 8.

### Phase noise, attempt 1

The model bench of the two-cell chain, on the first converter, puts the stages at -111.25
dBc/Hz at 10 MHz at tt (eta 0.82 and noise factor 8.1 from the block runs), inside their
-109 dBc/Hz budget, but the converter's share on load_gate is -100.91 dBc/Hz and the estimate
is -100.52 dBc/Hz, past the -105 dBc/Hz limit. The other corners give -99.95 (ss_hot),
-100.57 (ss_cold), -103.26 (ff_cold) and -100.39 dBc/Hz (ff_hot), with load_gate at -100.37
to -104.41 dBc/Hz (`signoff sim signoff/wimclockring.toml model` at the five corners). The cause is the converter noise
found for the design review: its noise current reaches all eight loads, which copy six times
its diode, and the ring moves about 5 GHz/V with load_gate. Scaling the whole converter by k
at the same current density keeps load_gate, and so the tuning, where it is, and lowers both
its thermal and its flicker noise voltage on load_gate by 10 log k. Attempt 2 scales it by 8.

### Phase noise, attempt 2

Every converter device is eight times its first size at the same current density: the diode
16 um, the transconductor 8 um / 1 um, the rppd 4 um wide (1.25 squares), the sleep cut 32 um
and the floor 24 um / 2 um (300 uA). The tune bench at tt reads 1.7845 and 2.5346 GHz at the
two control ends, against 1.785 and 2.541 GHz before, the converter bench at tt draws 404 uA at
0.6 V control and 9.8 nA asleep, and the sleep bench at ff_hot reads 6.75 uA against 6.28 uA
before. The model bench puts load_gate at -108.60 (ss_hot) to -112.83 dBc/Hz (ff_cold), and
the estimate at -106.08 (ff_hot) to -107.84 dBc/Hz (ff_cold), which meets the -105 dBc/Hz
limit at every corner but not the -110 dBc/Hz stretch (`signoff sim signoff/wimclockring.toml
model` at the five corners, with the bench of the final model). The converter's own row,
-115 dBc/Hz on load_gate, stays unmet by 6 dB: the thermal and flicker shares fall as 10 log k,
so it would take about four times the converter's 0.4 mA again, or a lower ring sensitivity
to load_gate.
