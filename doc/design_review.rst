Design review
=============

The plan of wimclockring was reviewed before any circuit existed, by working concrete
cases through it at the worst corner with real loads, and again after the first transistor
cut (rows 13 to 17, the stage reworked for supply pushing) and after the plan allowed wider
tails with a wake boost (rows 18 to 20), and after the resistor-bounded stage replaced the
full-swing one (rows 25 to 31). The table keeps each fault that held, the fix
taken into the plan, the test or run that covers it, and where it stands now. Figures name
the run that made them (see the results table in the README for the runs).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status now
   * - 1
     - Ring parked with one stage-1 node low: both primary NMOS of stage 1 join p1 to n1,
       tens of uA flow asleep, and the nodes equalise, so the ring wakes symmetric.
     - sleep and every wake row
     - Every ring output parked at VDD. n1 held at VDD by a PMOS until a detector on
       tail_bias sees the tails conduct, with an off copy on p1 to keep the stage
       balanced. (The first cut released the hold on kick_b at the third gated edge, and
       its 1 um PMOS could not hold n1, so the release stepped the clock by 3 %.)
     - sleep bench; wake bench at every corner, printing ring_start_ns; ring_core_tb,
       printing hold_release_ns
     - Built. The hold lets go 7.2 to 10.9 ns after run on ring_core_tb over the corners
       with the drawn core, and the clock settles in 47.8 to 82.8 ns at every corner with
       no step (CI run). Asleep the macro draws 6.75 uA at ff_hot (CI run).
   * - 2
     - Buffer parked with stage 4 at VDD: a pair output parked low drags its mirror on,
       and the weak cross-coupled inverters fight the chain.
     - sleep
     - Pair outputs and mirror nodes parked at VDD, weak inverters cut by series devices
       on run and run_b, odd chain parity leaves clk_out low.
     - sleep bench; clock_buffer_tb
     - Built. The buffer alone draws 37 nA at tt and 0.76 uA at ff_hot asleep, most of
       it tail leakage.
   * - 3
     - Sequencer flops clocked asleep draw about 7 uA at 50 MHz at the fast corner.
     - sleep
     - One sg13g2_lgcp_1 enabled by run ahead of every flop, reset synchroniser cleared by
       run.
     - sleep bench with clk_ref running; wake_sequencer_tb
     - Built. The sequencer draws 0.59 uA at tt and 1.24 uA at ff_hot asleep, of which
       about 0.72 uA is the clock gate's own input stage toggling.
   * - 4
     - Earliest ready at the slow corner: enable 0.5 ns before an edge misses it, so
       ready_margin reads 20 ns that do not exist.
     - ready_margin
     - Early case at enable_delay_ns 18, late case at 0.5, both rows with a 2 ns guard.
       The logic bench sweeps the enable phase.
     - wake rows at both phases; logic bench
     - Wake rows built. Enable 0.6 ns before an edge is still caught at ss_hot on the
       sequencer bench. The logic bench sweeps the enable phase in 0.1 ns steps on the RTL
       and the gate netlist with no failure (row logic_bench, 0 failures, CI run).
   * - 5
     - Headroom at ss_cold with 1.08 V: the primary pair is left almost no overdrive, so
       the ring caps near 2.0 GHz.
     - tuning_high
     - Stack closed at ss_cold from the tables, tail may touch its knee at the crossing,
       swing set by what the secondary PMOS needs.
     - tune bench at ss_cold, printing tail_vds_v
     - Out of reach on this stage. At ss_cold the stage-1 tail's Vds falls to 0.129 V at
       1.0 V control against a Vdsat of 0.29 V, and f_high is 1.898 GHz on the drawn core
       (CI run). tuning_high stands pending after three attempts (design notes, Stage
       rework).
   * - 6
     - Tail copy against the rail: tail Vds follows VDD while the reference's is fixed,
       so the tails alone push the frequency by 20 %/V.
     - pushing
     - Reference device at the tails' Vds at 1.2 V, tail length for the highest Early
       voltage the tail_bias budget allows, each pushing term budgeted.
     - pushing bench, printing tail_ua_108 and tail_ua_132
     - Out of reach on this stage. An sg13_lv NMOS has an Early voltage of 3 to 8 V at any
       length. The kept stage's tail carries 502 uA at 1.08 V and 648 uA at 1.32 V at tt,
       and pushing is 89.6 %/V there and 98.5 %/V at worst (CI run). Holding the tail current still
       with a rail-following cascode (attempt 2) left pushing at 126 to 220 %/V, so the
       delay follows the pull-ups and the swing. Pending after three attempts.
   * - 7
     - tail_bias settling from a 50 uA reference past the count.
     - ready_margin
     - iref 100 uA, at most 6 pF on tail_bias, K from the measured settling.
     - wake bench, printing bias_settle_ns
     - Built. About 5.5 pF of tails on tail_bias, and the converter's floor devices, now
       24 um by 2 um, load it further. bias_settle_ns is 51.4 to 86.6 ns in the macro over the
       corners, past the 60 ns budget at tt and the hot corners, yet the clock settles in
       47.8 to 82.8 ns and ready follows by 79.7 ns or more (CI run).
   * - 8
     - Converter at the top of the range at ss_cold: the transconductor leaves
       saturation once load_gate drops below vctrl less Vtn.
     - tuning_high, pushing
     - load_gate at least 0.45 V at 1.0 V control at ss_cold, diode and loads sized to it.
     - tune bench at ss_cold, printing load_gate_v
     - Still open. load_gate is 0.29 V at 1.0 V control at ss_cold (CI run). The converter
       only had its floor tripled for the drawn core, because the stage that it drives is
       kept.
   * - 9
     - CI time: ten wake decks of about 66 000 time points.
     - CI time
     - 150 CPU minutes budgeted, late-phase wake ends after ready, step count measured.
     - design notes, CI wall time
     - Measured: 71 873 time points for one wake deck at tt. With the drawn core and the
       new rows CI took 29.7 and 32.9 minutes (213 and 237 CPU minutes) on 8 cores in the
       last two runs with the same figures, so neither the 30-minute aim nor the 150
       CPU-minute budget is held; ci.time stands pending (design notes, CI time with the
       drawn core).
   * - 10
     - An ideal 1.08 V source behind 1 ohm leaves the pins below the range under load.
     - tuning margins
     - Rail levels set at the pins, the 1.08 V pushing step is a load release.
     - pushing bench, printing rail_108_v and the other levels
     - Built. The pins sit at 1.0804 V before the release and 1.1003 V after at tt.
   * - 11
     - The phase-noise estimate counts only a stage's own noise. The reference device of
       the shared mirror modulates all four tails at once, and with frequency following
       the tail current it alone is near -107 dBc/Hz at 10 MHz.
     - phase_noise
     - The model must add the .noise of tail_bias and of load_gate, each times its
       measured frequency sensitivity, and the mirror and converter are sized against
       that total together with the settling budget.
     - bias_noise deck (estimate from .noise), run inside the model bench at every corner
     - Holds, and the larger term is load_gate. With the first converter the load_gate
       share was -100.4 (ss_hot) to -104.4 dBc/Hz (ff_cold) and the estimate -99.95 to
       -103.26 dBc/Hz. The converter is now eight times its first size at the same current
       density, which puts load_gate at -108.60 (ss_hot) to -112.83 dBc/Hz (ff_cold) and the estimate at
       -106.08 (ff_hot) to -107.84 dBc/Hz, inside the
       limit at every corner (CI run). The own rows load_gate_noise (-115) and
       tail_bias_noise (-118, -114.83 dBc/Hz at ff_cold) stand pending.
   * - 12
     - Extracted pushing, duty and one end of the tuning range are never judged when
       the drawn core carries a single row, so wiring capacitance or unequal p and n
       routing at the crossover can pass unseen.
     - tuning, pushing, duty
     - The drawn-core configuration carries both tuning rows, the pushing row and both
       duty rows at all five corners, with the extracted core inside clock_core.
     - signoff/wimclockring.toml with the ring core's layout key; signoff/ring_core.toml
     - Built. Every bench runs on Magic's extraction of the drawn core, so tuning,
       pushing and duty are judged extracted at every corner (CI run). The extracted core
       runs 15 to 22 % slower than its schematic, and the converter floor was tripled to
       keep 0.6 V control at 2.0 GHz at tt. The drawn core is DRC-clean and LVS-matched
       in signoff/ring_core.toml.
   * - 13
     - Triode loads cannot set a 0.3 to 0.6 V swing at ss_cold, since the converter
       limits their overdrive to about 0.11 V, and smaller loads bring back the full swing.
     - tuning, pushing, wake at ss_cold
     - A diode-connected PMOS clamp beside each load sets the low level from VDD, and
       the saturated loads steer current away from it to tune.
     - tune bench at every corner, printing out_high_drop and out_low_drop at both
       control ends; crossing runs at ss, 1.08 V, 0 C
     - Tried and not taken. No clamp the node can carry holds the swing at ss_cold:
       with 4 and 8 um clamps (attempts 3 and 2) the low level stayed 0.15 to 0.25 V
       above VSS and every tuning and pushing figure got worse (design notes, Stage
       rework). The kept stage swings 0.95 V at 0.2 V control and 0.82 V at 1.0 V at
       ss_cold on the drawn core (CI run).
   * - 14
     - At a 0.3 V swing the latch and secondary pair sit below threshold, so the dual
       path is inert and a kicked ring with a primary gain of 1.3 can decay.
     - tuning at ff_hot, wake, the stage's technique
     - Low level at least \|Vtp\| + 0.1 V below VDD at ss_cold, primary gain at least 2
       at every corner and both control ends.
     - broken-loop .ac of one stage in ring_core_tb (own row stage_gain); stage_balance
       and the wrap_polarity fault
     - Holds on the kept stage, whose swing is nearly rail to rail. stage_gain is 3.45 to
       4.35 at the lower of the two control ends over the corners (CI run), and
       wrap_polarity is caught by stage_balance at four of the five corners (11.9 to
       15.1 % against 12 %).
   * - 15
     - The tail leaves saturation at each crossing at ss_cold, where a 0.6 V swing puts
       its drain at 0.15 to 0.28 V against a Vdsat near 0.3 V.
     - pushing
     - The tail may touch its knee only near the crossing; the bench reports the least
       Vds over a cycle against Vdsat; an analysis from the tables comes first.
     - tune bench printing tail_min_vds and tail_vdsat at both ends; pushing bench
       printing tail_ua_108 and tail_ua_132
     - Holds, and worse than the case: the tail's Vds falls to 0.056 V at 0.2 V control
       at ss_cold against 0.29 V of Vdsat (CI run). The analysis in the design notes (Window at
       ss_cold and ff_hot) shows the window does not close at the low rail and names
       pushing as the row that gives way.
   * - 16
     - The phase-noise split did not add up (-112, -115 and -106 dBc/Hz sum to -104.6),
       and a load_gate filter cannot buy the converter's share within 20 ns of settling.
     - phase_noise and its stretch
     - Stages -109, converter -115, tail_bias -118 dBc/Hz, adding to -107.6; the
       converter's 12 dB from current, length, a lower diode-to-load ratio and a lower
       sensitivity.
     - model bench at every corner: rows phase_noise, load_gate_noise and tail_bias_noise
     - phase_noise met at -106.08 dBc/Hz (ff_hot) at worst with the converter scaled by 8; its stretch
       (-110) is not. The stages give -109.77 to -111.91 dBc/Hz, inside their -109
       budget, while the converter gives -108.60 to -112.83 and tail_bias -114.83 to -135.10
       dBc/Hz, both above their budgets (CI run).
   * - 17
     - The model's frequency expression disagreed with the plan's delay formula, so a
       node capacitance from a block run would leave the model 21 to 31 % low.
     - model_agreement
     - C in the model is the effective switched capacitance from a single delay_cell
       transient driven and loaded as in the ring.
     - model bench at every corner (model_agreement)
     - Built, C from one delay cell driven by sines and loaded as in the ring, with the
       drawn wiring placed by phase. The model agrees within 1.11 % at tt, ss_hot
       and ss_cold and misses by 3.07 % at ff_cold and 6.37 % at ff_hot (CI run). A driven chain of cells was
       worse (16.8 % at tt, 6.2 % at ss_cold), because a chain has no loop to make its cells
       equal. model_agreement stands pending after three attempts.
   * - 18
     - Tails saturated at 1.08 V need 6 to 10 times the first cut's width and 30 to 50 pF
       on tail_bias, which 100 uA of iref cannot slew in 60 ns.
     - wake rows, bias budget
     - A wake boost from a local copy of the reference, enabled only with run and ended
       by a level on tail_bias.
     - wake bench at every corner printing bias_settle_ns
     - Not built. The analysis shows no tail that tail_bias can carry stays saturated
       near the crossing at the low rail, and attempt 2 held the tail current still
       without lowering pushing, so the tails keep 60 um and tail_bias about 5.5 pF.
   * - 19
     - A 1 % error on tail_bias moves a dense tail's current about 8 %, so a boost
       released on an edge can leave the clock settling after ready.
     - ready_margin
     - The boost leaves the mirror's operating point unchanged, and K is set again from
       the clock's settling at every corner.
     - wake rows at both reference phases
     - Does not arise, because no boost is built and the tails are unchanged. K stays 9,
       and ready follows settling by 79.7 ns or more at every corner (CI run).
   * - 20
     - Wider tails leak asleep (about 4.8 uA more at ff 105 C), and a boost enabled as
       "not yet at the level" fights the tail_bias park asleep.
     - sleep_current
     - Tail leakage counted in the sleep budget at ff_hot; boost enabled only with run.
     - sleep bench at ff_hot; logic bench with short enable pulses
     - Does not arise, because the tails are unchanged and no boost is built. The new
       bias detector in ring_core draws nothing asleep, since tail_bias is parked at VSS,
       and the macro draws 6.75 uA at ff_hot asleep (CI run).

Findings of the model and sequencer work
----------------------------------------

These findings come from the runs of the model bench, the logic bench and the flow, not
from a review round. Each changes the plan as the table says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Finding
     - Severity
     - Change to the plan
     - Test or run
     - Status now
   * - 21
     - The converter's noise on load_gate gave -100.4 to -104.4 dBc/Hz, past the -105
       dBc/Hz phase-noise limit on its own, and no filter fits the 20 ns settling.
     - phase_noise
     - The converter is scaled by 8 at the same current density (0.4 mA at 0.6 V control
       instead of about 50 uA), which keeps the tuning and cuts its noise by 9 dB.
     - model bench at every corner; tune, sleep, pushing and wake rows
     - Built. Power 4.359 mW at tt (3.917 mW before), sleep 6.75 uA at ff_hot (6.28 uA
       before), wake_settle 82.8 ns at ss_hot (77.9 ns before) (CI run).
   * - 22
     - The benches feed iref from a kit PMOS with a fixed gate, which gives 77 to 127 uA
       over the corners, so a model compared with a ring on an ideal 100 uA read 7 to 9 %
       off at ss_hot and ff_cold.
     - model_agreement
     - The model bench runs the stage and the ring on the same bias text. The iref spread
       is stated in the datasheet.
     - model bench at every corner
     - Built.
   * - 23
     - The model takes its tail current from the mirror's copy, and no row guarded that
       copy, so a mirror slip would move every model figure unseen.
     - model rows
     - Own row mirror_copy on bias_mirror_tb (within 10 % of 7.5 x iref at every corner),
       with the planted fault weak_tail (reference at 0.5 um).
     - bias_mirror_tb at every corner; fault weak_tail
     - Built. -6.05 to 3.29 % over the corners, and weak_tail reads -41.6 to -51.1 %
       (CI run).
   * - 24
     - The routed sequencer alone fails the kit's minimum-density rules, since a block of 22
       cells is too sparse, and the first flow script left those rules out of its DRC.
     - flow_drc
     - The flow adds the platform's metal fill, flow_drc holds the router's and the kit's
       deck without density, and the density rules run apart under the own row
       flow_density.
     - flow bench
     - flow_drc met (0 violations), setup slack 0.208 ns at slow, hold slack 0.127 ns at fast
       (CI run). flow_density unmet at 7 global density markers and pending, with density
       left to the tile.
   * - 25
     - A tuning ratio of 1.6 cannot cover the spread of rppd (234 to 286 ohm per square,
       +170 ppm/K): the low end follows 1 / (R C), so the slow corners need a ratio near 1.8,
       and a pair near gm/ID 10 then needs more swing than the tail's headroom allows at
       ss_cold.
     - tuning_low, tuning_high, pushing
     - The swing is set by a kit rppd from VDD to each output and the tuning range by the
       loads' conductance; the window of swing, headroom, gain, secondary path and converter
       saturation is worked out at ss_cold and ff_hot before sizing (design notes,
       Resistor-bounded stage).
     - window analysis in the design notes; tune at every corner, printing the tail's
       minimum Vds and Vdsat
     - Built. tuning_low is met at every corner on the drawn core (1.790 GHz at worst, ff_hot) and
       tuning_high is not (1.925 GHz at ss_cold); the ratio f(1.0)/f(0.2) is 1.27 to 1.34 and S is 
       1.20 (tune at the five corners on commit 620884e). The window closes for swing, headroom
       and the secondary path. The gain_speed bench (ladder of load Vsg at ss_cold, ss_hot and
       ff_hot on commit 51e1d31) shows the drawn ring reaching 2.2 GHz with its stage gain at
       2 or more at all three, so the top of the range at the slow corners is lost in the
       converter, not the ring (design notes, Window at full control).
   * - 26
     - A transconductor whose full scale is (vctrl - Vtn) / R spreads 1.86 to 1 from ss_cold
       to ff_hot, so the fast corners' loads take most of the tail current at full control
       and the ring stops.
     - tuning_high, stage_gain
     - The converter steers two cascoded tail_bias copies between its diode and VDD with a
       degenerated NMOS pair against a reference that does not move with the rail, so full
       control puts the same fraction of the tail current into the loads at every corner.
     - tune and ring_core_tb at every corner, both control ends; control_converter_tb
       printing each steering device's saturation margin at the trimmed control
     - Built. stage_gain is at least 2.22 (ff_hot) at both ends (ring_core_tb at the five corners,
       commit 620884e). At the trimmed control at 1.08 V the steering devices are saturated by
       46 to 247 mV, but the cascodes and copies sit up to 98 mV under their Vdsat
       (control_converter_tb at tt, ff_cold and ff_hot); the slow corners do not reach 2.0 GHz
       at 1.2 V, so their trim stops at 1.0 V control. At 1.0 V control and 1.08 V the slow
       corners' loads get 48 to 97 mV less Vsg than 2.2 GHz needs, since the input device is
       held by vctrl's own Vgs; attempts 6 (full scale from a Vgs over rppd) and 7 (lower
       steering reference, half the degeneration) did not raise it (control_converter_tb at
       four corners on scratch copies), and the design keeps attempt 5's converter.
   * - 27
     - The converter's share of pushing ignored the ring's sensitivity to load_gate, so a
       1 mV drift of the loads' Vsg over the rail could use up the share, and the noise share
       with the old power lines passed 7 mW.
     - pushing, power
     - The pushing bench prints the loads' Vsg drift over the sweep (load_vsg_drift_mv), the
       pushing_terms bench measures the ring's sensitivity to the loads' Vsg and splits the
       static pushing into the converter, tail and remaining terms; dummies draw nothing.
     - pushing and pushing_terms at every corner; power row
     - Built. The loads' Vsg drifts 1.33 to 1.65 mV over the sweep at the trimmed corners and
       4.26 mV at ss_hot at full control; the converter's term measured 0.01 to 1.51 %/V on the
       first cut (pushing_terms); power 4.887 mW at tt (CI run of fa30e48).
   * - 28
     - Tails wide enough to stay saturated at 1.08 V leak several uA more at ff_hot asleep,
       with the parked outputs putting about 1 V on their drains.
     - sleep_current
     - A sleep cut on run at each stage's tail source, its drop counted in the tail's
       headroom.
     - sleep bench at ff_hot
     - Built. 3.34 uA asleep at ff_hot on the drawn core with the 64 um cuts and the six-flop
       sequencer (CI run of fa30e48); 19.8 uA without cuts on the schematic with 144 um tails.
   * - 29
     - The CPU time of CI was planned at 150 CPU minutes and measured 213 to 259, so a
       machine with 2 cores would pass CI's 120-minute limit, and a loaded one the decks'
       30-minute time-out.
     - CI
     - Budget of 180 CPU minutes with the CPU time of each bench recorded from a clean clone;
       wake decks shortened with the count set again from the new settling.
     - CI wall and CPU time per bench
     - Open. The ring core is simulated with its parallel fingers merged (m), which gives
       Magic's netlist's figures at about a third of the CPU time; the count is 6 from the
       new settling and the wake decks stop at 161 ns; the sleep, model and pushing benches
       take fewer or shorter runs. A clean clone's run took 71.9 minutes and 464 CPU minutes
       on 8 cores (wake 97, rewake 94, tune 91, pushing 77, model 70; CI run of fa30e48), 2.6
       times the budget. ci.time stays pending.
   * - 30
     - Each 20 mV rail step moved the frequency 0.3 to 0.5 % for over 14 ns through the
       high-impedance bias nodes, so the pushing figure, which includes the steps, read far
       above the static pushing.
     - pushing
     - The converter's reference is held by 0.5 pF of cmim to VSS and its copies are
       cascoded; tail_bias carries the tails' gate capacitance; the pushing bench prints the
       time after which the clock stays within 0.1 % of its new value after each step
       (step_recovery_ns).
     - pushing at every corner
     - Built. The clock settles within 0.1 % 3.70 to 6.84 ns after each step, against the 5 ns
       aim; pushing with the steps is 7.31 and 7.41 %/V at tt and ff_cold, 11.07 %/V at
       ff_hot, and 22.3 and 28.1 %/V at ss_cold and ss_hot, where the trim stops at full
       control (CI run of fa30e48).
   * - 31
     - A short sleep left the converter's reference above the start-up's trip, so ready
       preceded settling.
     - ready_margin
     - Reference parked at VSS asleep.
     - rewake_margin, 16 and 96 ns sleeps
     - Built. 34.2 ns least (CI run of fa30e48).
