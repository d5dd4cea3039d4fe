=====================================
iron-delta design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before design work against its budgets, at the worst
corners, with real loads. Each finding below was shown with a failing case.
The table gives the case, its severity, the fix, and the test or run that
covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The preamplifier reset closed on the sampling edge while the
       StrongARM was still integrating, so at 5 mV overdrive the latch
       decided on its own offset.
     - serious
     - The reset closes only once the StrongARM has resolved and opens at
       the falling clock edge.
     - quantizer bench (5 mV on each comparator), thresholds bench
   * - 2
     - y and x1 were budgeted at their sampled values. y integrates with
       the old DAC2 level until the DAC switches and peaks at 0.57 V
       differential at tt, which pushed a Gm-C device out of saturation
       when its drain sat on y.
     - serious
     - y is budgeted at its continuous peak, x1 enters the Gm-C through a
       1/3 rppd divider, and the Gm-C output is folded.
     - gmc bench (Gm and its linearity at the x1 of fast_hot), loop bench
       (x1 and y peaks)
   * - 3
     - The OTA could not deliver x1 at fast_hot (1.14 V) or at the top of
       a 1.08 V supply.
     - serious
     - x1 scaled by 0.8 (C1 0.456 pF), C_A1 rescaled, C_A0 dropped.
     - ota bench, loop bench x1 peak at every corner
   * - 4
     - The outer comparators ran both preamplifier pairs far from balance,
       their gain fell to a third of the centre comparator's, and tail
       mismatch added 6 mV of offset sigma.
     - serious
     - Both pairs degenerated with rppd and linear past 0.2 V, with matched
       tails.
     - quantizer and thresholds benches, worst of the three comparators
   * - 5
     - The full scale follows R_in by 10% because DAC1 runs from a fixed
       reference current, so a 0 dBFS input overloads DAC1 at fast_hot.
     - serious
     - None in the circuit, since a DAC1 current from a reference voltage
       over rppd doubles the spread of c1. The full scale is stated at each
       corner and every SNDR row uses 0.5 Vpp.
     - model bench (full scale at each corner, in the datasheet's model
       table), ``make records`` (SNDR against level at tt and slow_hot,
       overload by the model) and ``make overload`` (the same burst on
       transistors at tt), recorded in the datasheet
   * - 6
     - A 256-sample rectangular-window SNDR was bimodal because the record
       holds a term equal in every bin, so a perfect loop read 31 dB in
       about 14 of 32 records.
     - serious
     - The term is subtracted from bins 1 to 8 before the in-band sum.
       Case 2 of section 2 changes how the term is found.
     - tests/test_spectrum.py, loop bench
   * - 7
     - Gm was twice too large (94 uS gave k2 = 2) and the loop diverged.
     - serious
     - Gm is one output's current per differential input volt, 56 uS
       referred to x1.
     - gmc bench prints Gm
   * - 8
     - Nothing joined the 320 MS/s code to the decimator's two 160 MHz
       phases.
     - serious
     - clk160 from the testbench, aligned with clk. d is captured on both
       edges.
     - decimator bench (the model's bitstream through both phases, every
       word compared, and the planted phase swap that it must catch) and
       the flow bench (slack of the half-cycle capture paths at the slow
       and fast corners)
   * - 9
     - The loop delay exceeds T/2 by the latch, driver and switch delay, so
       k0 = 0.875 clipped y and x1 at fast_hot.
     - serious
     - Coefficients set for a delay of 0.55 T (c1 2.05, k0 0.976).
     - loop bench prints the measured delay (loop_delay_t)
   * - 10
     - At the slow corners with the OTA at its 250 MHz floor and large
       threshold errors the loop gave 41.7 to 44.8 dB against the 46 dB
       model row.
     - serious
     - DAC1 on the fixed reference current, the OTA designed for 500 MHz at
       the slow corners, offset sigma 8 mV. The 50 dB stretch row is out of
       reach at the slow corners for this NTF.
     - ota bench at every corner, model bench at every corner (row
       model_sndr, worst of 8 draws), loop bench (row model_agreement)
   * - 11
     - A threshold search by slow ramp took 7 to 15 minutes a sample, too
       long for 30 samples in CI.
     - serious
     - Thresholds found by bisection inside one run.
     - thresholds bench (CPU time in its log)

2. Cases from a second reading
==============================

Two more cases were raised by reading the plan and the specification. The
table gives what a simulation showed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With R and C 10% low the swings do not shrink with the supply, and
       no bench combined low R and C with a 1.08 V supply, where both
       integrators could clip at -6 dBFS.
     - serious
     - A loop run at fast_hot process, R and C with the supply at 1.08 V.
       The case did not hold on transistors. In the signoff run of commit
       2fd9083 the loop converted at 45.8 dB
       with x1 at 0.678 V and y at 0.452 V differential peak, so no swing
       was rescaled.
     - row sndr_lowrc_low_supply of signoff/iron_delta.toml
   * - 2
     - Subtracting bin 0 puts any DC offset of the converter into every
       in-band bin. A 3 mV offset (0.006 of full scale) made an ideal loop
       read 24 dB.
     - serious
     - The term is computed from the change of x1 over the record, sampled
       at the DAC switching instants and scaled by a least-squares fit of
       the integrator, instead of from bin 0.
     - tests/test_spectrum.py (offset cases; measure() on the test's ideal
       record with that offset printed 50.5 dB, and 23.8 dB with bin 0
       subtracted, while the test itself asserts above 45 and below 30), row
       sndr_mismatch of signoff/iron_delta.toml (signoff run of commit
       2fd9083: 47.0 and 48.1 dB, where
       bin 0 subtraction read 43.3 and 42.0 dB)

3. Findings from the first whole-loop records
=============================================

The records of the first whole-loop sign-off runs were read against an ideal
loop with each corner's coefficients. The table gives each case, its
severity, the fix and the run that covers it. Figures of this session's
runs are in doc/design_notes.rst, sections 1.4, 1.6 and 3 to 5.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop read 2.5 to 4.6 dB below an ideal loop with the same
       coefficients at slow_cold, with an in-band floor that the NTF does
       not shape. x1 took a 20 to 30 mV bump at every DAC1 transition.
     - serious
     - A dac1 bench measures the charge error of a transition, and DAC1 was
       redrawn for it, from 2.5 to 3.1% down to 0.014 to 0.070% (design
       notes 1.4 and 3).
     - dac1 bench at every corner (row dac1_transition), loop bench
   * - 2
     - psr read 40.07 dB worst of 30 samples against 40 dB, with no margin
       for layout.
     - serious
     - DAC1's cascode and bias rework, 46.85 dB worst of 30 samples and
       43.66 dB nominal at the lowest corner in the CI run of commit
       e71283f (design notes 1.4).
     - psr bench, 30 samples, and row psr_corners at every corner
   * - 3
     - Decision time read 0.907 ns at slow_cold on the schematic against
       1.1 ns, before any wiring was drawn.
     - serious
     - The core is drawn and passes DRC and LVS. Its decision time is met
       as extracted at tt and fast_hot and missed at the slow corners after
       three recorded attempts (design notes 1.6).
     - quantizer bench on the extracted core in both configurations (row
       open at the slow corners)
   * - 4
     - The Gm-C trim moved Gm by -16% and +5% for a bias range of -53%
       (000) to +40% (111) of code 100, and Gm read 47.3 uS at slow_hot.
     - moderate
     - None yet. The gmc bench prints Gm T / C_T at codes 000, 100 and 111
       for the trim table, and a wider trim waits for the rest of the
       specification.
     - gmc bench (gm_t_ct_000, gm_t_ct_100, gm_t_ct_111)
   * - 5
     - tran's print step of 10 ps capped the internal step, so a loop run
       took 18 to 20 minutes a corner, and CI had no room for more loop
       rows.
     - moderate
     - The steps were compared over four records at tt and slow_cold
       against a 5 ps reference. The bench keeps a 10 ps print step and
       lets the internal step grow to 50 ps, within 0.72 dB of the
       reference and a third of the time (design notes 5).
     - loop bench, and the row sndr_mismatch_slow that the time saved
       makes room for
   * - 6
     - The quantizer bench stepped y 5 mV beyond the ideal thresholds, so
       the systematic threshold error (up to 3.5 mV on the schematic and
       11.5 mV as extracted) entered the overdrive and some decisions came
       out wrong.
     - serious
     - The bench finds each comparator's trip point first and counts the
       overdrive from it. Its 100 Ohm source became 10 Ohm, because
       DAC2's step was still on y at the next edge after a slow decision
       (design notes 1.5).
     - quantizer bench, which prints the trip points
   * - 7
     - As extracted, d changed 335 ps after the falling clock edge at
       slow_cold, the loop delay reached 0.582 T and the loop read 39 dB.
     - serious
     - Retiming latch and its buffers twice as wide, 266 ps and 0.560 T
       (design notes 1.7), then 241 ps with the d lines spaced (finding 8).
     - quantizer bench (d_delay_ns) and loop bench (loop_delay_t), on the
       extracted core
   * - 8
     - With the extracted core the loop read 39.49 dB at slow_hot, with an
       in-band floor that the NTF does not shape. Adjacent d lines were
       coupled by up to 52 fF, so each d edge moved with its neighbour's
       and DAC1's timing depended on the code.
     - serious
     - The d lines keep free tracks and columns on both sides in the
       layout script (at most 16.9 fF between two d lines). With finding 9
       the slow_hot records read 42.28 to 46.22 dB over four tone phases
       (design notes 1.7).
     - loop bench with qcore's layout key (row sndr at slow_hot), and
       DRC, LVS and extraction in both configurations
   * - 9
     - The gmc bench loaded the Gm-C with an estimate of the comparator
       inputs and wiring. The drawn core holds 55 fF more on each side of
       y, so k2 read 0.95 at tt with the extracted core.
     - moderate
     - The gmc bench loads the Gm-C with qcore itself, extracted with its
       layout (C_T 1.259 pF at tt), and the Gm-C's degeneration resistor
       is 10% smaller for k2 = 1.007 (design notes 1.7).
     - gmc bench (c_t_pf, gm_t_ct_100)
   * - 10
     - After a supply ramp from 0 V, DAC1's cascode bias stayed without
       current at slow_cold, and the loop gave a square wave.
     - serious
     - A start-up path on vcas, and a timer-released boost on the units'
       gate; the loop reads 48.85 dB 32 periods after a 10 ns ramp
       (design notes 1.4).
     - startup bench (row dac1_startup), ``make startup``
   * - 11
     - The loop bench read x1 at the change of d, before DAC1 had
       switched, and the model switched DAC1 with d and carried noise the
       transient lacked.
     - serious
     - x1 read at the least-residual instant, DAC1's delay from a block
       run, the noise as seeded sources (design notes 1.5).
     - tests/test_spectrum.py, tests/test_noise.py, row model_agreement
   * - 12
     - After a 1 us ramp the timer stays low and DAC1 settles on xmpd
       alone; the start-up table held 10 ns and 100 us only.
     - moderate
     - Stated in datasheet sections 3 and 4.
     - scratch runs named there; no bench

4. Review of the second drawing of the quantizer core
=====================================================

The first drawing of the quantizer core passed DRC and LVS but missed the
decision time as extracted at the slow corners, because its channel router
took every net out to a Metal4 track and back. The plan for a hand-placed
second drawing was reviewed against the first drawing's extracted netlist
and stage times at slow_cold. The table gives the three findings, numbered
after those of section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The wiring budget named five nets, but the rising decision passes
       ten. With the others left as drawn, the decision took 1.12 to
       1.15 ns at slow_cold, and the retiming latches loaded clki with
       about two thirds of its gate.
     - serious
     - Every net on the rising path has a budget, the stacked devices share
       their diffusion, and the retiming latches take clkr from a buffer
       stage of their own. The extracted decision time is 0.846 ns at
       slow_cold against 0.795 ns on the schematic (design notes 1.9).
     - quantizer bench in signoff/qcore.toml at every corner, and the
       wiring table of layout/wiring.py in design notes 1.9
   * - 13
     - A layout fault made as a detour of one StrongARM output adds 15 to
       58 ps, which a row with 0.1 ns of margin does not catch.
     - serious
     - The planted fault runs sn and sp side by side at minimum Metal1
       spacing, over a length chosen to add at least twice the margin
       left at slow_cold (design notes 1.9).
     - the fault sn_sp_parallel in signoff/qcore.toml, which must fail
       spec:decision_time
   * - 14
     - The preamplifier's lag cannot meet its 60 ps budget, and the loop
       delay given to the model left it out.
     - serious
     - The quantizer bench prints the lag at every corner (lag_ns), and
       the model takes the lag of its own quantizer run as a first-order
       pole on y ahead of the sampler (tau_pre).
     - quantizer bench (lag_ns), model block run (lag), loop bench (row
       model_agreement)
