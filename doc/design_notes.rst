============================
iron-delta design notes
============================

1. Design failures
==================

Each failure met while the blocks were designed is listed below with its
cause, its fix and the run that shows it. The figures of sections 1.1 to
1.3 describe intermediate versions of each block. They were printed by the
block's own bench (ota, gmc, quantizer or thresholds) at tt unless a corner
is named, or, where marked, by a scratch deck of the same block that is not
kept in the project.

1.1 First integrator OTA
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ota bench's operating point failed (singular matrix at y).
     - The summing node had capacitors only, with no DC path.
     - The testbench gives y a 1 MOhm path to vcm, an estimate of the
       Gm-C output resistance.
   * - Output common mode at 0.550 V instead of 0.600 V.
     - Half of the first-stage load was a fixed mirror at unequal Vds,
       15 to 20% off.
     - The CMFB sets the whole first-stage load with its tail at the main
       tail's current density, and the NMOS mirrors use L = 1 um.
   * - CM phase margin of 23 deg, and 37 to 41 deg with Cc cut from 0.9 to
       0.45 pF.
     - The CMFB mirror (L = 0.5 um, ratio 4) put a pole near 100 MHz at
       its control node.
     - L = 0.26 um, ratio 2, and rppd degeneration between split CMFB
       tails.
   * - DC gain 38.5 dB at fast_hot.
     - The input pair was close to triode (Vds 0.14 V).
     - NMOS second-stage driver at L = 0.13 um and input pair at
       L = 0.4 um (41.9 dB).
   * - A CM phase margin of 384 deg for the Miller capacitors cut to a
       quarter.
     - ngspice's continuous phase (cph) unwraps past 180 deg.
     - Margins are folded into (-180, 180], which reads 24.5 deg there.

1.2 Second integrator Gm-C
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Mirror currents 40 to 46% high, beyond the CMFB's 2.5 uA range, so
       y stuck at 0.48 V.
     - DIBL of sg13_lv_nmos in weak inversion, +46% from 0.25 to 0.75 V of
       Vds at L = 1 um (scratch deck).
     - L = 2 um in the mirror bank, Vds-matched and cascoded copies, 6 uA
       CMFB tails and a cascoded CMFB diode.
   * - y common mode 50 mV low at fast_hot, and a CM margin of 37 deg
       with the cascoded diode.
     - The vcm-side CMFB devices entered triode, and the cascode added a
       pole.
     - A 30 kOhm rppd level shift above the diode, bypassed by 100 fF, and
       a diode-to-sink ratio of 4.7 (52 to 58 deg).
   * - Integrator DC gain of 12 dB, leak pole near 4 MHz.
     - A bare NMOS sink gives about 30 kOhm on y.
     - Cascoded NMOS sinks (28 to 31 dB).
   * - The gmc bench crawled at 1 ps steps and never applied its trim
       codes.
     - The 1 GH loop-break parts stayed in the transient, and vectors made
       with $& are lost after setplot.
     - The break parts are altered to 1 nH and 1 fF before the transient,
       and the codes are kept in shell variables.

1.3 Quantizer core
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - d2 kept its old value with +7 mV at the preamplifier output.
     - The NAND SR latch loaded the StrongARM outputs unequally by its
       state.
     - Identical inverter buffers on both outputs, into a NOR SR latch.
   * - d changed 276 ps after the falling clock edge.
     - A transmission-gate retiming latch behind a three-stage clkb path.
     - Clocked-inverter outputs with clkb from the first buffer stage
       (96 ps at tt, 145 ps at the slow corners, still over the 100 ps
       budget of section 2).
   * - Decision time rose from 0.53 to 0.63 ns.
     - The retiming stage loaded the SR latch directly.
     - Buffer inverters between them (0.519 ns).
   * - The thresholds deck stopped with RHS "mid" invalid.
     - Vectors made with let after a tran vanish at the next tran.
     - The search state is kept in the const plot.
   * - 50.6 uA drawn from VREFP at idle (scratch deck).
     - With the clock low from t = 0 the SR latches stayed metastable, so
       d sat mid-rail and the DAC2 switches conducted.
     - Two clock periods run before the clock stops (33.6 uA, the ladder
       alone).
   * - The preamplifier reset left 25% of the output (scratch deck).
     - Two series PMOS left from a dropped XOR scheme.
     - One 2 um PMOS (13% left).
   * - A d line held by its keeper rose 118 mV above VDD and fell 71 mV
       below 0 V at every rising clock edge at slow_cold (scratch deck).
     - The 8 um PMOS and 4 um NMOS clock devices dump their channel charge
       into d as they turn off, and only the 0.3 um keeper restores it.
     - Not fixed. A two-stage latch held d within 2 mV of the rails, but
       the loop read 27.3 to 28.5 dB with it against 47.3 dB with the
       committed latch, for a cause not found (scratch loop runs, not
       kept), so the single-stage latch stays.
   * - DAC2's step on y reached 95% only 0.76 to 0.83 ns after the falling
       clock edge at slow_cold (same scratch deck).
     - The 1.5 and 3 um switches.
     - Not changed. Switches three times wider settled in 0.36 to 0.40 ns
       but showed no loop gain within the spread of single records.

1.4 DAC1 and supply rejection
-----------------------------

The psr row (at least 40 dB at 2.5 MHz, worst of 30 mismatch samples at
tt) took three recorded attempts. Each figure below is the range of the 30
samples printed by ``signoff sim signoff/iron_delta.toml psr --corner tt``
after the change. The CI run of commit 2fd9083 read 40.07 to 41.18 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt and figure
     - Cause
     - Fix
   * - 1: 27.0 to 27.7 dB.
     - The held code puts one more unit on vgn than on vgp, and each unit
       follows the supply through the bias mirror and its own output
       conductance. The bench had no DC path across C1.
     - A DC servo across C1 in the bench (open at 2.5 MHz), then a cascode
       on the bias block's DAC1 mirror.
   * - 2: 33.6 to 34.1 dB.
     - The units' own output conductance, with triode switches.
     - The switches are driven to a bias level (vcas), so they saturate and
       cascode the units.
   * - 3: 40.1 to 41.1 dB, met.
     - The first vcas left the units at Vsd 0.2 V and 28 uA at slow_cold.
     - vcas from a replica at a sixth of the unit density, units 144/4 um
       and a long narrow cascode-bias diode (31.8 uA at slow_cold).

DAC1 was then redrawn for its transition error, the charge one transition
adds or loses in % of a unit's charge in a period. The figures are from
``signoff sim`` of the dac1 bench at every corner and of the psr bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Transition error 2.5 to 3.1% at the four corners.
     - Each switch turn-on dumped its gate charge into vcas, which rose
       about 12 mV a transition and recovered over tens of ns.
     - A static cascode (96/0.3 um, gate at vcas) under full-swing
       switches, driven by a NOR latch so a switch opens only after its
       partner conducts (0.014 to 0.070% at eight corners).
   * - The dac1 bench printed -0.04% for every unit at tt.
     - Its compensating input followed d alone, whose rising edges were
       30 ps late.
     - The input follows d - db (0.016%).
   * - A measurement window outside the run was not caught.
     - meas integ clips its window silently, or returns 0.
     - The bench checks the end of the run and rejects 0 and the preset.
   * - psr 43.4 dB at tt and 40.0 dB at slow_hot with the first cascode.
     - ib rippled through the Cgd of xmpc to the quiet node nd.
     - A cascode on xmpc and a 400 um2 PMOS gate capacitor from ib to vdd
       (46.87 dB worst of 30 samples at tt, 43.69 dB nominal at slow_hot,
       the lowest corner).
   * - After a supply ramp from 0 V, DAC1 gave 0.0001 of its 94.8 uA at
       slow_cold 2 us after the ramp, and was 3.9% and 9.7% off at tt and
       slow_hot (startup bench at commit 835b673).
     - vcas had a second stable state near vdd, with xmkc off, no current
       into nd and xmnc off. The other benches start from the operating
       point, which finds the conducting state.
     - A start-up path (xmtl, xmts, xmtp) pulls vcas down while nd is low
       and is off in operation (at most 0.005% at every corner, startup
       bench at commit 25e0536). vcas from a mirror of its own cost 2.4 dB
       of psr at every corner and was not kept.
   * - With the start-up path, the loop at slow_cold converts from about
       0.6 us after a 10 ns supply ramp, and the record that starts 32
       periods after the ramp reads 2.4 dB with a tone gain of +4.3 dB
       (``make startup`` at commit e5293b0).
     - DAC1's full scale settles within 1% only 0.71 to 1.05 us after the
       ramp, because the 10 uA diode xmpd alone moves the units' gate
       (ib, a 150 ns time constant in a scratch run).
     - A boost for about 150 ns after a fast ramp, released by an RC
       timer (xct, xrt) that a slow ramp barely lifts: a small pair nulls
       the drop across xrs, 100 kOhm in xmpd's diode loop, and an 80x
       mirror slews the gate down while the drop is large. make startup
       reads 48.85 dB and -0.18 dB, and DAC1 is within 0.5% 112 to 235 ns
       after the ramp (runs on the netlist of commit e99fca2). Not kept
       before: a 100 uA reference (41.5 dB, psr 38.1 dB at tt), an ib
       pull-down (9.9 dB), a bypass switch (2 to 36% off as it faded).
   * - With the servo, block runs of the model under mismatch at
       slow_cold did not converge. The quantizer run spent 35 CPU minutes
       in a transient operating point (CI run of commit bd18658, stopped),
       and without xmvc and xmnu the int1 run landed in a state with
       C1 = 1.55 pF and a negative C_vg (CI run of commit 2675c4f).
     - Gmin and source stepping failed in their operating points. A copy
       of the quantizer deck ended in about 1.5 minutes with the earlier
       DAC1, and also without xmvc and xmnu, but hung with either of the
       two left in.
     - The servo was taken out (commit ffdea60). The boost of commit
       e99fca2 has no latch, every part of it is held at a rail in
       operation, and it has no pull-up slew path (next row).
   * - A pull-up slew path on the gate (three mirrors) left the int1 block
       run at slow_cold samples 1 and 2 without an operating point, or at
       C_vg < 0 (scratch block runs). NMOS parts on the gate cost psr: a
       24 um drain 2.6 dB, an idling pair 2.4 dB at tt.
     - The block decks' operating points at slow_cold under mismatch are
       marginal (100 kOhm alone made the quantizer deck fail at sample 1).
       Capacitance from the gate to vss passes the supply ripple to the
       units.
     - Left out; only PMOS sources and n-well touch the gate. With that
       DAC1 the block runs converged on the cells of all nine loop folders
       of the CI run of commit ffdea60 (scratch script), yet one hung in
       CI with the devices in the committed order (section 1.5).
   * - An unbounded slew-down mirror (a 24 um sense, 24 um pull-down)
       overshot: DAC1 read +249% 100 ns after the ramp at fast_hot. A
       PMOS pull-down driven through 200 kOhm loads, with slew paths both
       ways, then oscillated at tt with a 60 ns period after the timer
       had decayed (scratch ramp decks).
     - The pull-down turned off only once ib had recovered, and the
       resistive loads made each slew path a delayed comparator.
     - Mirrors without resistive loads, the slew-down path only, enabled
       by the timer through xmsw, and a 4 um sense: +5.0% at 100 ns at
       slow_cold and at most 0.6% at 200 ns at every corner.
   * - After a supply ramp of about 1 us, the loop's record that starts
       32 periods after it failed 40 dB at slow_cold (scratch copy of
       ``make startup``; datasheet section 3 gives the figures and runs).
     - Such a ramp lifts tmr far less than the supply, so the timer does
       not enable the boost and xmpd alone settles the units' gate.
     - None in the circuit: datasheet sections 3 and 4 state that the
       boost needs a fast ramp.
   * - With the start-up path, model_agreement read 5.08 dB at tt and
       5.66 dB at slow_hot (CI run of commit e71283f), where commit d6ebba2
       reads 4.95 and 0.15 dB on the same machine.
     - The row takes one record at tone phase 0, which any netlist change
       moves, and the bench read x1 at the change of d, 0.13 to 0.18 T
       before DAC1's current had switched. Phases 0, 6.75, 14.85 and
       22.95 degrees read 44.81, 49.38, 46.88 and 48.56 dB at tt and
       41.33, 45.79, 47.39 and 41.89 dB at slow_hot (``signoff sim`` with
       ``--at tone_phase``), against model means of 49.89 and 46.99 dB.
     - x1 read where DAC1 has switched, DAC1's own delay in the model and
       the noise sources in the transient (section 1.5).

In ip/bias.spice, xmn1 has a gds of 3.4 uS with its drain moving with vdd,
so every PMOS mirror output moves by about 30% per volt at low frequency
(scratch decks). A cascode there is left for the bias block's next
revision.

1.5 Loop and quantizer benches
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first loop run gave no power figure, which voided its rows.
     - meas inside .control does not accept par(), and v(vdd) was not
       saved.
     - The powers are let vectors of saved nodes, averaged by meas.
   * - The thresholds bench took 3.5 to 4.6 minutes a sample, over its
       3-minute budget.
     - Each of its 25 transients ran to the second decision (4.9 ns).
     - Only the first decision is read (1.9 to 2.2 minutes a sample in the
       CI run of commit 2fd9083). The thresholds moved by 0.94 mV, the
       first decision's DAC2 kick into the bench's 50 Ohm references, left
       in the second decision.
   * - The quantizer bench stepped y 5 mV beyond the ideal thresholds, so
       each comparator's threshold error (up to 3.5 mV on the schematic,
       11.5 mV as extracted) entered the overdrive.
     - Overdrive must be counted from the comparator's own trip point.
     - The bench finds the three trip points by bisection first and fails
       when the timing run does not sit at them.
   * - At slow_cold the extracted core decided one level a period late.
     - The 100 Ohm source left 14 mV of DAC2's step on y at the next edge
       after a slow decision.
     - 10 Ohm, which takes the step up within 0.1 ns.
   * - The thresholds bench took 3.1 minutes a sample on the extracted
       core (scratch run at tt).
     - 25 transients of 1.8 ns each at a 5 ps step.
     - The clock edge at 0.1 ns, each transient stopped at 1.5 ns, steps up
       to 20 ps (2.1 minutes, one threshold moved by one 0.47 mV step).
   * - The loop bench's integrator term was wrong whenever the codes at
       a record's two ends differed.
     - x1 was read at the change of d, while DAC1's current finishes
       switching 0.63 to 0.72 T after the edge, so each increment of x1
       spanned two codes. The model switched DAC1 with d.
     - x1 is read at the instant, up to 0.4 T after the change of d, where
       the integrator fit leaves the least residual (x1_read_t), and the
       model's quantizer run measures DAC1's delay from d to the halfway
       point of its current, 0.048 T at fast_hot to 0.079 T at slow_hot.
       Read so, the waveforms of the CI run of commit e71283f give
       49.38 dB at tt against a model mean of 49.31 dB, and 41.76 dB at
       slow_hot against 46.79 dB (commit 23772b3).
   * - With DAC1's start-up servo (commit 0fc109e), the loop at slow_hot
       read 52.08 dB against a model mean of 46.41 dB, 5.68 dB above it
       (``signoff sim ... loop --samples 0``).
     - A single 256-period record scatters. Its noise lies mostly in bins
       7 and 8, so it rests on few degrees of freedom. 400 model records a
       corner with the block runs of that commit have a standard deviation
       of 2.3 to 2.9 dB, and 2.5% (slow_cold) to 9.7% (fast_hot) of them
       lie more than 5 dB from the mean of the first 32.
     - None for the scatter. The transient had no thermal noise, while the
       model's records carry it, so the loop bench now adds the int1 block
       run's input-referred noise as seeded PWL sources (irondelta/
       noise.py). The next run at commit 42e0c63 read 0.36 dB (tt),
       2.76 dB (slow_cold), 3.83 dB (slow_hot) and 0.99 dB (fast_hot) from
       the model, and the CI run of commit ffdea60, without the servo,
       3.61, 0.02, 2.32 and 0.13 dB.
   * - ``make startup`` read 56.1 dB at slow_cold while DAC1 had no
       current after the ramp (commit 835b673).
     - The code was a square wave following the input's sign, and its
       harmonics all lie out of band.
     - The record also reads the output tone against the input
       (tone_gain_db, +8.1 dB in that record), held within 2 dB by the row
       tone_gain_after_ramp.
   * - With DAC1's gate boost, the quantizer block run of the loop bench
       at slow_cold sample 1 hung in a transient operating point (CI run
       of commit e6f4dd2, 28 CPU minutes, stopped).
     - Gmin and source stepping failed in its transients, whose nodesets
       held only the comparators' nodes.
     - The nodesets also hold DAC1's and the bias block's own nets
       (model/blocks.py). The block runs then converged on the cells of
       all nine loop folders of that run, 28 to 34 s each (scratch
       script).

1.6 Quantizer core layout
-------------------------

The first drawing of the core, replaced by a hand-placed drawing in commit
38b9e60, was made by layout/qcore.py from the kit's PCells. Each comparator
slice was one half and its mirror image, with the partner nets crossing in
a strip on the axis. The figures are from ``signoff run
signoff/qcore.toml`` and ``signoff sim signoff/qcore.toml quantizer`` on
the extracted netlist, and from scratch nominal runs of the thresholds and
quantizer benches on it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every d edge moved the threshold taps by 25 to 40 mV.
     - t7 ran beside d2 in the top band (34 fF).
     - Reference tracks apart from the d tracks, behind a vdd shield.
   * - clki overshot to 1.21 V and kicked the bias node.
     - clki ran beside clkbi (63 fF) and ib (61 fF).
     - Spaced tracks, with a vss shield between quiet and logic tracks.
   * - The StrongARM stayed near 0.5 V for a whole phase.
     - One shared channel gave sn and sp 48 fF each.
     - Two stacks, each with its own channel.
   * - A singular operating point, DRC errors (V1.c1, M1.d, M3.d) and an
       LVS short of rstg.
     - Floating dummy capacitors, small pads and a misplaced riser.
     - Dummies tied to vss, the rest fixed in the script.
   * - Systematic threshold errors of -15 to -18 mV as extracted.
     - Asymmetric routing (op 52.7 fF, on 60.8 fF).
     - The mirrored slice (4.5 mV at tt, 5.4 mV at slow_cold).
   * - Decisions at 5 mV came late, wrong or not at all at every corner.
     - Wiring of about three times the device load on the fast nodes
       (sn and sp 33 fF, srq 37 fF, rstg 19 fF).
     - Back end resized for its wiring (0.873 ns at slow_cold on the
       schematic, 0.907 ns before) and fast nets on free tracks (sn and sp
       25.5 fF), attempt 1 below. Not enough, because op and on still
       carried 57 fF against 9 kOhm loads.
   * - Decisions still wrong at tt and fast_hot with the preamplifier's
       loads halved.
     - op took 2.2 fF from rstg and on 0.2 fF.
     - The reset gate stub runs between the op and on stubs.
   * - The StrongARM favoured sp (1.99 against 1.38 fF from clkbi).
     - Every pair crossed at the left edge of the strip.
     - Crossings in the middle of the strip.
   * - Trip points of +6 to +9 mV at fast_hot, every comparator alike.
     - sp carried 0.6 fF more than sn (25.6 against 25.0 fF).
     - Both nets jog alike (+1.6 to +6.3 mV at tt, +5.9 to +8.7 mV at
       fast_hot).

The decision time as extracted took three recorded attempts, and the slow
corners still missed it. The table gives the quantizer bench's worst of
six decisions, run as in ``signoff sim`` on the extracted core of each
attempt.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Attempt
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1: back end resized for its wiring, fast nets with free tracks
       beside them
     - no value
     - 1.59 ns, two wrong, one missing
     - no value
     - no value
   * - 2: preamplifier at twice the current with half the load and
       degeneration resistance, symmetric crossings, overdrive from each
       comparator's own trip point
     - 0.68 ns
     - 1.38 ns, one missing
     - 4.17 ns (one decision a period late)
     - 0.51 ns
   * - 3: bench source 10 Ohm, StrongARM tail twice as wide, loads
       3.5 kOhm
     - 0.65 ns
     - 1.20 ns
     - 1.20 ns
     - 0.50 ns

With the wider retiming latch of section 1.7 the CI run of commit 3f096c3
read 0.667 ns at tt, 1.253 ns at slow_cold, 1.219 ns at slow_hot and
0.509 ns at fast_hot, and the CI run of commit b6df9e7 read 0.664, 1.257,
1.232 and 0.510 ns.

The rising decisions were the slowest in every attempt, because srq rises
through three gates into the SR latch. With the wiring of sn and sp (about
25 fF each) taken out of attempt 2's netlist, five of the six decisions at
slow_cold took 0.68 to 0.92 ns. Waveforms of the core of commit 2491d8c
showed every stage about 1.5 times slower as extracted, and the
regeneration of sn and sp was the longest step (scratch runs at
slow_cold). Resizing devices with the wiring kept did not close the gap,
so the core was redrawn by hand. The decision time stays in
signoff/pending until the whole specification is built.

1.7 Loop with the extracted core
--------------------------------

With qcore's layout key in signoff/iron_delta.toml, the loop bench
simulated the first drawing's extracted core. The figures are from
``signoff sim signoff/iron_delta.toml loop`` with the layout key or of a
scratch configuration holding the loop bench, all at the 50 ps maximum
step of section 5.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop read 38.97 dB at slow_cold (loop delay 0.582 T), against
       48.81 dB with the schematic core.
     - d changed 335 ps after the falling clock edge, against 145 ps on
       the schematic, because each d line carried about 100 fF of wiring.
     - Retiming latch and its buffers twice as wide (266 ps, 46.46 dB at
       0.560 T). The decision time at slow_cold rose from 1.20 to 1.25 ns.
   * - 39.49 dB at slow_hot, below the 40 dB of the sndr row (mean of four
       tone phases 41.2 dB, against 46.2 dB on the schematic core), with
       a flat in-band floor that the NTF does not shape.
     - Adjacent d lines were coupled by up to 52 fF, so DAC1's timing
       depended on the code.
     - The d lines keep free tracks and columns on both sides (at most
       16.9 fF between two lines, 42 to 68 fF a line), and d changed after
       241 ps at the slow corners (CI run of commit 240ff87).
   * - The extracted core loaded yp with 472 fF against 376 fF for the
       schematic (scratch AC run at tt), 55 fF more than the gmc bench
       assumed, so k2 read 0.95 at tt.
     - The gmc bench loaded the Gm-C with an estimate of 0.12 pF for the
       core.
     - The gmc bench loads the Gm-C with qcore itself (C_T 1.259 pF at tt),
       and the degeneration went from 3.1 to 2.8 kOhm (Gm 59.2 uS,
       k2 = 1.006 at tt).

With both fixes, the CI run of commit 240ff87 read 45.23 dB at tt,
45.95 dB at slow_cold, 42.28 dB at slow_hot, 43.99 dB at fast_hot and
47.19 dB at fast_hot with 1.08 V at phase 0, and under mismatch 47.84 and
50.94 dB at tt and 42.42 and 47.86 dB at slow_cold. Four records at slow_hot
read 42.28, 46.22, 45.77 and 42.34 dB (mean 44.15 dB, loop delay 0.549 to
0.570 T, scratch runs of the same configuration), against 46.2 dB on the
schematic core. The loop converted at every corner, so qcore's layout key
stands in signoff/iron_delta.toml. The goal of a four-record mean of 46 dB,
each record at least 44 dB, was missed at slow_hot, and the rest of the
loss was not located. Single records at
slow_hot change by 3 to 6 dB with the tone's phase or any small change of
the circuit.

1.8 Loop model, decimator and flow
----------------------------------

The figures below were printed by the named bench through ``signoff sim``
at the named corner, or by a scratch copy of a deck where marked.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench's post script could not simulate the blocks.
     - A deck bench leaves no header file for its post script.
     - The loop bench is a command (benches/loop_run.py) that runs every
       deck itself and checks every log.
   * - x1 and y railed in the int1 block deck.
     - int1 has no DC feedback and the Gm-C a gain of about 30.
     - 1 kOhm and 1 kH servos, open at every frequency the deck reads.
   * - The first .noise run read 5.5e-15 V^2/Hz at the input.
     - The input source had no AC magnitude.
     - acmag 1 (1.91e-15 V^2/Hz at tt), and a check that a lone rppd shows
       4kTR.
   * - DAC2's step read 7 aF of charge in the gmc block deck.
     - With the clock held low the SR latches stayed metastable.
     - Sources on srq and srqb at each latch's own state (2.4 nA).
   * - Up to 145 s for one operating point at slow_cold, three of 22 by
       source stepping.
     - The extracted core's floating nets.
     - Nodesets for the comparators' nodes, and the sparse solver in the
       gmc deck.
   * - "timing run codes wrong or unread" at the slow corners.
     - A low d of -35 to -57 uV was taken for the unread preset of -1.
     - The unread test is ``< -0.5``.
   * - Decision time 19 ps short with a 50 ps step ceiling.
     - Too coarse a step during regeneration.
     - 20 ps in the timing run, within 3 ps of reltol 1e-4. The threshold
       search keeps 50 ps and reltol 1e-3 (0.06 mV from 20 ps and 1e-4).
   * - The first decimator bitstream was a 1.06 FS tone.
     - The tone helper took dBFS and its callers a fraction of full scale.
     - record_tone takes a fraction of full scale everywhere.
   * - The reset test counted 8214 unknown samples, every word matching.
     - In Icarus, ``$isunknown`` as an ``if`` condition was true for
       known bits.
     - The check is ``(^{word, valid}) === 1'bx``, itself tested on an
       unreset register.
   * - The first word after reset would have held no sample.
     - The output register loaded on the first phase after reset.
     - A primed flop skips that load, so word m ends on x[4m+3].
   * - The model's overload record read a recovery of 4 periods with its
       last 256 periods at 13.9 dB (``make records``, tt).
     - The unclipped model stayed in a limit cycle with x1 near 16 V.
     - A tail above 1.5 times a clean record's peak is reported as no
       recovery. ``make overload`` on transistors gives the recovery
       (datasheet, section 4).
   * - A hold buffer on rst_n, and detailed routing up to 191 s.
     - A removal check from rst_n, and speed mapping at 40% utilisation.
     - A hold false path from rst_n, ABC area mapping and 50% utilisation
       (routing in 69 to 81 s).

The quantizer and thresholds benches were shortened for CI's time. The
direct operating-point attempt is skipped (``noopiter``), y is moved with
``alter``, each run stops once the comparator has decided, and the search
steps outward by 7.5, 15 and 30 mV before it bisects on the same 0.47 mV
grid. The timing run takes a 7 ps maximum step. In scratch copies of the
decks the trip points and thresholds were the same to the printed digit at
tt, at slow_cold and on two mismatch samples, and the decision time moved
by 0.52 ps at tt and 0.32 ps at slow_cold against the 5 ps run. A run at
tt took 6.0 CPU minutes against 9.4 for the earlier deck, and two threshold
samples 4.2 against 8.0. Both decks keep the 1.3 ns read window, so at
slow_cold, where near-trip runs end with the SR latch still mid-rail, the
window and not the comparator sets the trip point to within about one
step.

The model's block runs show the Gm-C at 63.3 uS at tt against the 59 uS of
its design, and 59.98 uS with an ideal 10 uA in place of the bias block's
ib_gm (scratch copy of benches/model/gmc.sp). The bias block therefore
feeds the Gm-C more than 10 uA, and k2 is about 6% high at tt. DAC1's units
read 33.88 uA against 33.3 uA for the same reason. Neither is a row.

model_agreement compares the model with the transistor loop. In the CI run
of commit b6df9e7 the mean of 32 model records read 49.88 dB at tt,
47.78 dB at slow_cold, 46.75 dB at slow_hot and 50.93 dB at fast_hot.
Against that run's transistor records (45.23, 45.95, 42.28 and 43.99 dB)
the gap is 4.65, 1.83, 4.48 and 6.94 dB, so the row is missed at fast_hot.
Three attempts on the model's fidelity were made with scratch copies of
model/loop.py on the block figures of ``make records`` at commit 3249e93,
and the table gives the model's mean for each.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - tt
     - slow_hot
     - fast_hot
     - Gap at fast_hot
   * - As built: the Gm-C's excess delay as one lag
     - 49.88 dB
     - 46.75 dB
     - 50.93 dB
     - 6.93 dB
   * - 1. The excess delay as three lags of a third each
     - 49.55 dB
     - 46.75 dB
     - 51.52 dB
     - 7.52 dB
   * - 2. A 0.15 ns lag on y ahead of the sampler for the preamplifier,
       with one lag for the Gm-C
     - 49.36 dB
     - 46.70 dB
     - 50.53 dB
     - 6.53 dB
   * - 3. The same preamplifier lag with three Gm-C lags, and a 0.25 ns
       lag
     - 50.09 and 50.19 dB
     - 46.31 and 46.28 dB
     - 49.78 and 50.88 dB
     - 5.78 and 6.88 dB

None closes the gap at fast_hot, and none was kept. What the transistor
loop loses at fast_hot and 1.32 V is not located. At fast_hot with 1.08 V
it read 47.2 dB in the same CI run. The row stays in signoff/pending with
these figures.

1.9 Quantizer core, second drawing
----------------------------------

layout/qcore.py now places each device at a coordinate of the floorplan and
draws each net as explicit segments. A comparator slice is 27 um wide and
mirror-symmetric about its axis, stacked in signal order: the preamplifier's
tails, degeneration, pairs and loads, then the StrongARM, detector and SR
latch as one cluster, the latch buffers and the retiming latch. The
StrongARM's input stack, the SR latch's series PMOS, the retiming latch's
stacks and the reset pull-up share their diffusion. Three slices sit side by
side (the middle one mirrored, so y and the supplies are shared at the
seams), DAC2's switches and units sit above each slice, the clock buffer in
the middle slice's switch rows, and the ladder beside the slices with its
end dummies. The retiming latches take clkr from a stage of their own
(xb5, xb6), off clki, and their NMOS still take clkbi. The core takes
11,425 um2 (27,823 um2 in the first drawing) and passes DRC and LVS in
``signoff run signoff/qcore.toml --only drc,lvs,pex`` at commit fd63bd8.
signoff/qcore.toml ended SIGNOFF PASS in the CI run of commit ebe9685,
with its planted fault caught.

The decision time was run with ``signoff sim signoff/iron_delta.toml
quantizer`` at commit fd63bd8, and on the schematic with a scratch
configuration without qcore's layout key at commit 38b9e60 (the same
circuit). Every corner is within 0.16 ns of the 1.0 ns goal and within
7% of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Schematic, ns
     - Extracted, ns
     - d delay, ns
     - Preamplifier lag, ns
   * - tt
     - 0.451
     - 0.469
     - 0.115
     - 1.228
   * - slow_cold
     - 0.795
     - 0.846
     - 0.178
     - 0.824
   * - slow_hot
     - 0.767
     - 0.810
     - 0.177
     - 0.910
   * - fast_hot
     - 0.342
     - 0.349
     - 0.081
     - 0.988

The wiring of each budgeted net is read from the netlist of the run above by
``python3 layout/wiring.py build/signoff/qcore/netlists/qcore.spice``. It
counts every capacitor that Magic extracts on the net (metal, contacts and
the gate straps), worst of the three comparators.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net (each side)
     - Budget, fF
     - First drawing, fF
     - Second drawing, fF
   * - sn, sp
     - 6
     - 25.9
     - 7.52
   * - between sn and sp
     - 1.5
     - 5.5
     - 1.56
   * - ns, x1, x2
     - 4
     - 20
     - 5.48
   * - bn, bp
     - 4
     - 11.5
     - 4.83
   * - srq, srqb
     - 8
     - 30.9
     - 8.83
   * - la, lb
     - 2
     - 9.5
     - 4.23
   * - rstg, dn, dp
     - 6
     - 17.3
     - 5.28
   * - op, on
     - 20
     - 51
     - 7.77
   * - clki
     - 80
     - 155
     - 41.5
   * - clkbi
     - 60
     - 107
     - 49.8
   * - yp, yn
     - 30
     - 73
     - 29.2
   * - d lines
     - 30
     - 42 to 68
     - 14.8
   * - between two d lines
     - 5
     - 16.9
     - 0.19

Six nets miss their budget by 0.06 to 2.2 fF. The shared diffusion leaves
la and lb, ns, x1 and x2 with the Metal1 strips and Metal2 bars that join
every strip of a four-finger stack (la and lb join five strips), and the
cross-coupled gates of sn, sp, srq and srqb cross the axis on Metal4,
since a mirror-symmetric pair can't cross on one level. They were left as
they are because the decision time has 0.25 ns of margin at slow_cold.

The failures met on the way are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The slice's LVS joined ka of both halves to clkr.
     - The minimum-length Metal2 bars of two keeper gates 0.51 um apart
       overlapped.
     - Keepers spaced by 1.1 um, fa and ga joined by short Metal3 jumpers.
   * - Metal2 spacing errors at the seams.
     - Each slice tied its taps to vss 0.25 um inside its edge, so the
       neighbours' pads came 0.12 um apart.
     - The ties sit on the seam, shared by both slices.
   * - The quantizer bench quit at slow_hot during the trip search.
     - A stop met on the last step of one run paused the next at its first
       point, and the run read as too short.
     - The run is made again once (benches/quantizer.sp).
   * - The quantizer bench failed with the planted fault at tt, although
       the decisions were measured.
     - The preamplifier's lag counted every step that moved op - on by
       less than 1 mV as missing, and the fault's StrongARM offset left
       one such step.
     - Such steps are left out, and each comparator must keep one of its
       two.
   * - A three-point lag on the 123 mV steps between comparators failed the
       quantizer bench at every corner (measures not found, commit fd63bd8's
       working tree, not committed).
     - The reset opens each period, so op - on was still rising at the step
       (28 mV of about 110 mV for xc1 at tt) and then overshot, which gave
       a negative ratio.
     - The six-step measure was kept, with the steps under 1 mV left out
       (the row below).
   * - C_T fell from 1.259 to 1.197 pF at tt (gmc bench), so k2 read 1.058.
     - The new core's y wiring and comparator inputs.
     - The Gm-C's degeneration resistor from 10.5 to 11.8 um, k2 0.995 at
       tt (``signoff sim signoff/iron_delta.toml gmc`` at commit 8193805).
   * - Nominal threshold runs started with every SR latch at 0.681 V and
       d and db both high.
     - Without mismatch the core is symmetric, and gmin stepping stopped on
       the metastable state.
     - benches/thresholds.sp detects it and repeats the run with the
       latches held by nodesets. The nominal d1 and d0 moved by +0.47 and
       +0.94 mV, the samples not at all.
   * - The gmc bench spent half its 3.9 CPU minutes on a 200 ns transient.
     - It read a DC supply current at a 0.1 ns print step.
     - The current is read at the operating point (1.4 CPU minutes).
   * - ``make sim`` ran the typical loop twice and made no plot while a row
       was open.
     - ``--corner tt`` also ran the 1.08 V run of sndr_lowrc_low_supply,
       and the plot waited for every row.
     - One run at the corner's own supply (``--at vdd=``), and the plot is
       made whatever the rows read (tests/test_makefile.py).
   * - The first planted fault, a 340 um meander of sn and sp, left
       decisions undone at the slow corners and moved a trip point by
       41 mV at tt.
     - Its 80 fF of coupling stalled the regeneration past the clock's
       falling edge.
     - A single 64 um run. A scratch run of a near copy read 1.411 ns at
       slow_cold, 1.323 ns at slow_hot, 0.727 ns at tt and 0.538 ns at
       fast_hot, and the committed fault read 1.402 ns at slow_cold in the
       CI run of commit ebe9685, so it adds 0.556 ns where the core leaves
       0.254 ns of margin.

The preamplifier's lag (lag_ns, the worst of six steps, a time constant)
reads 0.8 to 1.2 ns, far from its R_L C of about 0.2 ns. A scratch timing
run of the tt deck shows why: the reset opens about 0.3 ns after the falling
clock edge and kicks op - on by about 10 mV, and op - on then settles with a
tail of about 0.5 ns. This is recorded here and not fixed. The model takes
the lag of its own quantizer run, where y steps at 0.55 T as DAC2 does in
the loop, as a first-order pole on y ahead of the sampler. The loop delay
with the lag included is given below in periods, from ``signoff sim
signoff/iron_delta.toml model`` at commit fd63bd8 (tau is the block run's
d delay, tau_pre the lag). c1 and k0 stay set for 0.55 T.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - tau
     - tau_pre
     - Sum
   * - tt
     - 0.531
     - 0.070
     - 0.601
   * - slow_cold
     - 0.547
     - 0.095
     - 0.642
   * - slow_hot
     - 0.547
     - 0.106
     - 0.653
   * - fast_hot
     - 0.522
     - 0.065
     - 0.587

The loop was run with the drawn core at each corner, tone phase 0, with
``signoff sim signoff/iron_delta.toml loop`` at commit fd63bd8 (tt and
slow_cold) and with scratch copies of the loop deck that take the tone's
phase from the corner (slow_hot and fast_hot, the same commit). Four records
that differ only in the tone's phase (0, 6.75, 14.85 and 22.95 degrees)
were run at slow_hot and fast_hot with the drawn core, and at slow_hot with
the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40 20

   * - Corner
     - Core
     - Records, dB
     - Mean, dB
   * - slow_hot
     - schematic
     - 45.87, 47.27, 44.83, 49.96
     - 46.98
   * - slow_hot
     - drawn
     - 46.91, 42.20, 40.01, 44.91
     - 43.51
   * - fast_hot
     - drawn
     - 48.05, 45.22, 48.36, 49.25
     - 47.72

At phase 0 the drawn core reads 44.94 dB at tt (model gap 4.95 dB),
48.61 dB at slow_cold (0.67 dB), 46.91 dB at slow_hot (0.15 dB) and
48.05 dB at fast_hot (3.58 dB), so model_agreement is met at every corner
with the CI's record. The drawn core misses both goals at slow_hot: it
costs 3.5 dB of the four-record mean against the schematic core, where at
most 1 dB was the goal, and its worst record reads 40.0 dB against 42 dB.
Every drawn record lies below the model's mean (by 0.15 to 7.05 dB at
slow_hot), while the schematic core's lie on both sides of it. The block
figures that the model takes (thresholds, decision time, d delay and lag)
move by less than that would explain. The trip points are the same on
both cores (-4.9, 0.2 and 4.9 mV on the schematic and -3.0, 0.7 and
4.5 mV as extracted at slow_hot), so the loss is not a threshold error.
Scratch copies of the four slow_hot decks were run with the extracted
netlist changed, to see where it comes from (none of them is kept).

.. list-table::
   :header-rows: 1
   :widths: 50 35 15

   * - Extracted core
     - Records, dB
     - Mean, dB
   * - As Magic extracts it, one device a finger (above)
     - 46.91, 42.20, 40.01, 44.91
     - 43.51
   * - Parallel fingers merged into one device with ng, every capacitor
       kept (loop delay 0.534 T, as on the schematic)
     - 48.75, 40.60, 46.35, 42.05
     - 44.44
   * - As above, with every coupling capacitor moved to ground on both
       sides
     - 45.19, 48.58, 40.44, 47.26
     - 45.37

Merging the fingers brings the schematic's loop delay back and about 1 dB,
and moving the couplings to ground about 1 dB more, which leaves 1.6 dB
against the schematic core. Single records move by up to 8 dB between these
variants (6.75 degrees: 42.20, 40.60 and 48.58 dB), so four records resolve
the mean only to about 2 dB, and the 1 dB goal is below what they can show.
Three attempts to recover it are recorded, each as a scratch copy of the
layout script that passed DRC and LVS, with the four slow_hot records run
through the loop bench (``signoff sim`` with a scratch configuration whose
qcore layout is the scratch GDS, ``--at tone_phase=...``, at commit
34269b7). None was kept, because none moves the mean by more than the
records' own scatter.

.. list-table::
   :header-rows: 1
   :widths: 46 36 18

   * - Attempt
     - Records, dB
     - Mean, dB
   * - 1. Retiming latch with 4 um fingers (72 extracted devices fewer,
       0.843 ns at slow_cold, 17 CPU minutes a loop record)
     - 43.97, 43.04, 39.34, 44.00
     - 42.59
   * - 2. vrefn's riser 3 um further from the yp seam (vrefn to yp
       2.38 to 0.08 fF, yp 29.2 to 28.2 fF)
     - 49.42, 45.78, 39.38, 42.04
     - 44.15
   * - 3. As 2, with op and on reaching the reset switch on Metal4 1.4 um
       above the StrongARM's crossings (op to sn 0.52 to 0.36 fF, on to sp
       0.31 to 0.29 fF)
     - 45.45, 45.74, 38.78, 42.59
     - 43.14

The best mean, 44.15 dB with attempt 2, is 2.8 dB under the schematic core,
and every attempt has a record under 40 dB at 14.85 degrees. The loss stays
in signoff/pending as a goal of the project's own with these figures.

CI time is the other goal missed. A loop run takes about 20 CPU minutes
with the drawn core (80.3 CPU minutes for the four runs of the tt and
slow_cold command above), and a schematic-core run took about 11 minutes
of wall time on the same loaded machine against 22 for a drawn-core one,
because Magic extracts each finger as its own device (504 MOS instances in
the core against 279 in its schematic). Three attempts were made on the
benches' time, each measured on the same machine.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Result
   * - 1. The compact core (this section)
     - The quantizer bench took 18.4 CPU minutes for its four corners, where
       its run folders took 7.9 to 8.3 minutes each in the CI run of
       b6df9e7. A loop run takes about 20 CPU minutes, where its folders
       took 24.5 to 30.2 minutes in that run.
   * - 2. The thresholds bench holds the first run's latch states by
       nodesets and starts gmin stepping at 1e-5 S, and the gmc bench reads
       its idle current from the operating point
     - 1.07 CPU minutes a threshold sample against 2.9 (two samples on the
       drawn core, ``signoff sim ... thresholds --samples 2``), 1.4 CPU
       minutes a gmc corner against 3.9, figures unchanged.
   * - 3. Simulator settings on a 150 ns part of the slow_hot loop deck
       (scratch runs side by side) and on the quantizer's timing run
     - reltol 2e-3 saved 10%, a 100 ps maximum step 13%, trtol 10 6%,
       KLU 8% (on the timing run). None halves the run, and none was kept.

2. Budgets not met
==================

Every row of the specification is met as listed in the README, with the
quantizer core extracted. Three block budgets of the plan are not met.
None of them is a row, and the loop converts at every corner with them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Budget
     - Figure
     - Note
   * - d changes within 100 ps of the falling clock edge
     - 178 ps at slow_cold and 177 ps at slow_hot as extracted, 115 ps at
       tt (quantizer bench at commit fd63bd8)
     - The rising output waits for the second clock stage and a PMOS stack
       into the d line. The loop delay reads 0.526 to 0.546 T with the
       drawn core (section 1.9), against a 0.55 T budget.
   * - Preamplifier lag at most 60 ps
     - 0.82 to 1.23 ns as a time constant (quantizer bench, lag_ns), 0.065
       to 0.106 T in the model's own run
     - The reset opens late and kicks op - on, and op - on settles with a
       slow tail (section 1.9).
   * - Gm-C trim over plus or minus 50% of the bias
     - The bias runs from -53% (000) to +40% (111) of code 100 (7, 15 and
       21 reference fingers in ip/gmc.spice), and Gm moves by -16.0% and
       +5.3% at tt (gmc bench, gm_min_us and gm_max_us)
     - The degenerated pair in weak inversion follows the bias at about
       0.15 of its rate. At slow_hot Gm is 47.1 uS at the mid code and
       50.2 uS at code 111, short of the 60.8 uS that k2 = 1 asks there.

The gmc bench prints Gm T / C_T at codes 000, 100 and 111, with C_T the
capacitance of one side of the summing node (C_A1 and the extracted
quantizer core). The plan needs 0.146 at the mid code (k2 = 1). The table
gives the figures of ``signoff sim signoff/iron_delta.toml gmc`` at the
four corners with the drawn core of section 1.9 and the re-trimmed
degeneration (commit 8193805).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - C_T, pF
     - Gm T / C_T, 000
     - 100
     - 111
     - Gm at 100, uS
   * - tt
     - 1.197
     - 0.122
     - 0.145
     - 0.153
     - 55.6
   * - slow_cold
     - 1.301
     - 0.109
     - 0.130
     - 0.138
     - 54.0
   * - slow_hot
     - 1.301
     - 0.094
     - 0.113
     - 0.121
     - 47.1
   * - fast_hot
     - 1.096
     - 0.137
     - 0.161
     - 0.168
     - 56.4

At slow_hot even code 111 leaves k2 at 0.83. The trim's range is left as
it is until the whole specification is built.

3. Loss budget of the loop
==========================

The transistor loop is compared with an ideal loop of the same structure
whose coefficients are each corner's measured ones. The ideal loop is a
scratch behavioural simulation, not kept in the project, with ideal
integrators, NRZ DACs at the measured loop delay, a 4-level quantizer and
the project's SNDR measurement (irondelta.spectrum) on 32 records of 256
periods after 32 that differ in tone phase and initial state. Its
coefficients come from the gmc bench, the cap and res corners (C1 and R_in
plus or minus 10%) and the loop bench (delay). The table gives them with
the ideal loop's result.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 24

   * - Corner
     - c1 path k1
     - input path
     - k2
     - k0
     - delay, T
     - Ideal loop, mean of 32 (spread)
   * - tt
     - 1.00
     - 1.00
     - 0.99
     - 0.98
     - 0.52
     - 50.9 dB (45.9 to 60.5)
   * - slow_cold
     - 0.91
     - 0.83
     - 0.89
     - 0.99
     - 0.54
     - 48.9 dB (44.7 to 52.8)
   * - slow_hot
     - 0.91
     - 0.83
     - 0.77
     - 0.99
     - 0.54
     - 46.8 dB (41.9 to 52.7)
   * - fast_hot
     - 1.11
     - 1.24
     - 1.10
     - 0.96
     - 0.52
     - 53.1 dB (47.5 to 58.5)

Four transistor records at tt and slow_cold that differ only in the tone's
phase (0, 6.75, 14.85 and 22.95 degrees) were run with the redrawn DAC1 at
a 10 ps print step, on the comparator as it was before its back end was
resized for the layout (section 1.6). Their means lie within the ideal
loop's spread, as the next table shows. The first DAC1's figures are the CI
run of commit 2fd9083 and two 50 ps records.

.. list-table::
   :header-rows: 1
   :widths: 16 34 34 16

   * - Corner
     - First DAC1
     - Redrawn DAC1, four records at 10 ps
     - Ideal loop
   * - tt
     - 47.9 dB (CI record), 47.3 dB (50 ps record)
     - 50.72, 53.60, 46.35, 52.01 dB, mean 50.67 dB
     - 50.9 dB
   * - slow_cold
     - 40.9 dB (CI record), 43.3 and 45.1 dB (50 ps records)
     - 53.93, 47.84, 46.65, 46.96 dB, mean 48.85 dB
     - 48.9 dB

The contributors at slow_cold are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Contributor
     - Before
     - After
   * - DAC1 transition error
     - 2.5 to 3.1% a transition, and 3.8 to 8.0 dB below the ideal loop in
       the records above
     - 0.014 to 0.070%. A behavioural DAC1 in its place read 45.6 dB at
       phase 0 against 53.9 dB for the transistor one, so no loss is left
       that a single record can show.
   * - First-integrator OTA
     - not separated
     - An ideal OTA in its place read 52.5 dB at phase 0 against 53.9 dB,
       again within the spread of single records.
   * - Quantizer timing, Gm-C delay and the rest
     - not separated
     - The four-record mean equals the ideal loop's within 0.1 dB.

At slow_hot the ideal loop reaches only 46.8 dB, because k2 is 0.77 at the
mid trim code. Four records there on the schematic core (circuits of commit
2491d8c) read 48.56, 41.64, 46.35 and 48.14 dB (mean 46.2 dB), within the
ideal loop's spread. With the extracted core (k2 0.785, section 2) they
read 42.28, 46.22, 45.77 and 42.34 dB (mean 44.15 dB, section 1.7), so the
drawn core cost about 2 dB there. With the extracted core only the single
records of section 1.7 exist at tt, slow_cold and fast_hot. The goal of a
four-record mean of 46 dB at every corner, each record at least 44 dB, is
met on the schematic core at tt, slow_cold and slow_hot, missed with the
extracted core at slow_hot, and not shown at fast_hot.

4. Crossed corners
==================

The block benches were run once at the crossings that the supply,
temperature and process ranges allow, with ``make crossed``
(benches/crossed.toml, outside CI), with the quantizer core extracted and
the Gm-C loaded by it. The threshold figures are two mismatch samples at
each crossing, and the psr and dac1 figures are nominal. The table gives
the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 1.32 V, -20 C, R and C high
     - ff, 1.08 V, 85 C, R and C low
     - ss, 1.08 V, -20 C, R and C low
     - ff, 1.32 V, 85 C, R and C high
   * - OTA UGF, MHz
     - 671.6
     - 568.3
     - 708.1
     - 536.6
   * - OTA phase margin, deg
     - 77.6
     - 74.9
     - 71.5
     - 79.0
   * - OTA CM phase margin, deg
     - 53.6
     - 49.6
     - 47.9
     - 55.5
   * - Gm-C CM phase margin, deg
     - 54.3
     - 56.0
     - 48.8
     - 56.7
   * - Gm at code 100, uS (linearity, %)
     - 61.0 (5.4)
     - 56.3 (6.7)
     - 61.5 (14.6)
     - 56.2 (3.5)
   * - Gm T / C_T at code 100
     - 0.140
     - 0.152
     - 0.166
     - 0.129
   * - Decision time as extracted, ns
     - 0.642
     - 0.721
     - 1.236
     - 0.507
   * - d after the falling clock edge as extracted, ps
     - 153.3
     - 148.3
     - 240.8
     - 108.8
   * - Threshold error as extracted, mV (two samples)
     - 9.6 to 12.0
     - 11.0 to 12.9
     - 7.3 to 8.2
     - 12.4 to 12.9
   * - psr, dB
     - 46.63
     - 48.42
     - 47.85
     - 47.32
   * - DAC1 transition error, % (one unit, all units)
     - 0.016, 0.019
     - 0.024, 0.007
     - 0.049, 0.022
     - 0.070, 0.032

Every block works at every crossing. The decision time misses its row with
slow MOS, low R and C at 1.08 V and -20 C (1.236 ns), as at slow_cold, and
stays in signoff/pending under the same row. Every other row is met, so no
crossing became a row. ``make crossed`` runs both benches and fails at the
end if either missed a row, because a first rerun stopped at that miss
before the thresholds bench. The Gm-C's linearity reads 14.6% with slow
devices and low R, against 3.5 to 6.7% elsewhere, since its degeneration
resistor is 10% smaller than before (11.4% with the earlier one). The loop
at fast_hot process, R and C with a 1.08 V supply is the row
sndr_lowrc_low_supply.

5. Loop bench print step
========================

ngspice's print step caps the internal step when no maximum is given, so
the print step set the loop bench's run time. The circuits of commit 280f621
(schematic core) were run at tt and slow_cold with four tone phases, by
``signoff sim`` of a scratch configuration holding the loop bench with each
setting. The table gives the four-record means, the time points of a run
and its wall time with a load of 5 to 10 on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - tt, mean of four
     - slow_cold, mean of four
     - Time points
     - Wall time a run
   * - 5 ps print step (reference)
     - 47.57 dB
     - 47.07 dB
     - 186,300 to 186,600
     - 22.8 to 26.4 min
   * - 10 ps print step
     - 47.44 dB
     - 48.13 dB
     - 94,200 to 94,800
     - 12.2 to 14.4 min
   * - 10 ps print step, 20 ps maximum step
     - 49.11 dB
     - 46.46 dB
     - 51,800 to 53,000
     - 8.0 to 8.7 min
   * - 10 ps print step, 50 ps maximum step
     - 48.29 dB
     - 46.37 dB
     - 29,200 to 31,100
     - 4.9 to 7.0 min

The loop bench takes a 10 ps print step and a 50 ps maximum step, within
0.72 dB of the 5 ps reference at both corners. Single records scatter with
a standard deviation of 1.1 to 2.3 dB, so a difference of two four-record
means has a standard deviation of 0.9 to 1.4 dB, and the differences change
sign between the corners, which points to scatter rather than a loss from
the step. A 50 ps step moves x1 by up to 4.3 mV from a
2.5 ps run over the first 100 ns, about 1% of its peak.

With the extracted core a loop run takes 11.3 to 13.8 minutes in CI
instead of about 5.5. The CI run of commit 240ff87 took 36 minutes on
8 cores, and its 93 ngspice runs sum to 254 minutes of wall time, each
measured while up to eight ran at once. On 2 cores that would come to about
127 minutes if each run took as long alone, over the 120 minutes CI has
there. This was not run on 2 cores.
