Design review
=============

The plan of wimclockring was reviewed before any circuit existed, by working concrete
cases through it at the worst corner with real loads. The table keeps each fault that
held, the fix taken into the plan, the test or run that covers it, and where it stands on
the first-light transistors. Figures name the run that made them (see the results table
in the README for the runs).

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
     - Every ring output parked at VDD. n1 held at VDD by a PMOS on kick_b until the
       third gated reference edge, with an off copy on p1 to keep the stage balanced.
     - sleep bench; wake bench at every corner, printing ring_start_ns
     - Built. Asleep 0.69 uA at tt and 6.2 uA at ff_hot for the whole macro. At tt the
       ring starts 10.3 ns after enable and settles in 50 to 60 ns.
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
     - wake rows at both phases; logic bench (not built yet)
     - Wake rows built. Enable 0.6 ns before an edge is still caught at ss_hot on the
       sequencer bench.
   * - 5
     - Headroom at ss_cold with 1.08 V: the primary pair is left almost no overdrive, so
       the ring caps near 2.0 GHz.
     - tuning_high
     - Stack closed at ss_cold from the tables, tail may touch its knee at the crossing,
       swing set by what the secondary PMOS needs.
     - tune bench at ss_cold, printing tail_vds_v
     - Still open. At ss_cold the tail averages 0.12 V and f_high is 1.98 GHz, so
       tuning_high is unmet there (pending).
   * - 6
     - Tail copy against the rail: tail Vds follows VDD while the reference's is fixed,
       so the tails alone push the frequency by 20 %/V.
     - pushing
     - Reference device at the tails' Vds at 1.2 V, tail length for the highest Early
       voltage the tail_bias budget allows, each pushing term budgeted.
     - pushing bench, printing tail_ua_108 and tail_ua_132
     - Still open. The tails leave saturation on the full-swing first cut, 351 uA at
       1.08 V against 492 uA at 1.32 V, and pushing is 102 %/V (pending).
   * - 7
     - tail_bias settling from a 50 uA reference past the count.
     - ready_margin
     - iref 100 uA, at most 6 pF on tail_bias, K from the measured settling.
     - wake bench, printing bias_settle_ns
     - Built. About 5.5 pF on tail_bias. At tt bias_settle_ns is 69 to 74 ns in the
       macro, past the 60 ns budget, yet the clock settles in 50 to 60 ns.
   * - 8
     - Converter at the top of the range at ss_cold: the transconductor leaves
       saturation once load_gate drops below vctrl less Vtn.
     - tuning_high, pushing
     - load_gate at least 0.45 V at 1.0 V control at ss_cold, diode and loads sized to it.
     - tune bench at ss_cold, printing load_gate_v
     - Still open. load_gate is 0.34 V at 1.0 V control at ss_cold.
   * - 9
     - CI time: ten wake decks of about 66 000 time points.
     - CI time
     - 150 CPU minutes budgeted, late-phase wake ends after ready, step count measured.
     - design notes, CI wall time
     - Measured: 71 873 time points for one wake deck at tt.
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
     - bias_noise bench (estimate from .noise); model bench (not built yet)
     - Holds, and the larger term is load_gate. At tt the bias_noise bench reads
       6.5 nV/rtHz on tail_bias and 19.0 nV/rtHz on load_gate at 10 MHz, with 0.96 and
       -5.3 GHz/V of sensitivity, so the shared bias alone gives -102.9 dBc/Hz
       (tail_bias -127.1, load_gate -102.9), past the limit before any stage noise.
       The tail term is small because the first cut barely follows its tail current.
       Listed as pending with the model.
   * - 12
     - Extracted pushing, duty and one end of the tuning range are never judged when
       the drawn core carries a single row, so wiring capacitance or unequal p and n
       routing at the crossover can pass unseen.
     - tuning, pushing, duty
     - The drawn-core configuration carries both tuning rows, the pushing row and both
       duty rows at all five corners, with the extracted core inside clock_core.
     - ring_core configuration (not built yet)
     - Not built yet, listed as pending.
