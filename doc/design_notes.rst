============================
iron-delta design notes
============================

1. Design failures
==================

Each failure met while the blocks were designed is listed below with its
cause and its fix. The figures of sections 1.1 to 1.3 describe intermediate
versions of each block, not the committed one. They were printed by the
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
   * - The operating point of the ota bench failed (singular matrix at y).
     - The summing node had capacitors only, so it had no DC path.
     - The testbench gives y a 1 MOhm path to vcm, an estimate of the
       Gm-C output resistance.
   * - Output common mode at 0.550 V instead of 0.600 V.
     - Half of the first-stage load was a fixed mirror whose devices sat
       at unequal Vds, 15 to 20% off.
     - The CMFB sets the whole first-stage load, its tail runs at the main
       tail's current density, and the NMOS mirrors use L = 1 um.
   * - CM loop phase margin of 23 deg.
     - The CMFB mirror (L = 0.5 um, ratio 4) put a pole near 100 MHz at
       its control node.
     - L = 0.26 um, ratio 2, and rppd degeneration between split CMFB
       tails.
   * - CM phase margin fell to 37 to 41 deg when Cc was cut from 0.9 pF to
       0.45 pF.
     - The same control-node pole.
     - The same degeneration and ratio.
   * - DC gain 38.5 dB at fast_hot.
     - The input pair was close to triode (Vds 0.14 V).
     - Second-stage driver at L = 0.13 um, whose higher threshold lifts the
       first-stage output, and input pair at L = 0.4 um (41.9 dB).
   * - A PMOS-driver output stage gave only 41.9 dB at slow_hot and
       2.39 mA at tt.
     - Its headroom at 1.08 V.
     - Rejected in favour of the NMOS driver.
   * - The ota bench printed a CM phase margin of 384 deg for a design
       with the Miller capacitors cut to a quarter.
     - ngspice's continuous phase (cph) unwraps past 180 deg.
     - The margins are folded into (-180, 180], which reads 24.5 deg for
       that design.

1.2 Second integrator Gm-C
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Mirror currents 40 to 46% high.
     - Strong DIBL of sg13_lv_nmos in weak inversion, +46% from 0.25 to
       0.75 V of Vds at L = 1 um (scratch deck).
     - L = 2 um in the mirror bank, the tail copy under a replica input
       device, PMOS cascodes on the reference copies.
   * - y stuck at 0.48 V.
     - Those current errors exceeded the CMFB's 2.5 uA range.
     - 6 uA CMFB tails, Vds-matched copies and a cascoded CMFB diode.
   * - y common mode 50 mV low at fast_hot.
     - The vcm-side CMFB devices entered triode.
     - A 30 kOhm rppd level shift above the diode, bypassed by 100 fF,
       which also raised the CM margin from 51 to 58 deg at tt.
   * - Integrator DC gain of 12 dB, leak pole near 4 MHz.
     - A bare NMOS sink gives about 30 kOhm on y.
     - Cascoded NMOS sinks (28 to 31 dB).
   * - Cascoding the CMFB diode cut the CM margin to 37 deg.
     - An added pole in the CM loop.
     - The bypass capacitor above and a diode-to-sink ratio of 4.7
       (52 to 58 deg).
   * - The gmc bench crawled at 1 ps steps and never applied its trim
       codes.
     - The 1 GH loop-break parts stayed in the transient, and vectors
       made with $& are lost after setplot.
     - The break parts are altered to 1 nH and 1 fF before the transient,
       and the codes are copied into shell variables.

1.3 Quantizer core
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With +7 mV at the preamplifier output, d2 kept its old value
       (hysteresis).
     - The NAND SR latch loaded the StrongARM outputs unequally, depending
       on its state.
     - Identical inverter buffers on both StrongARM outputs, feeding a NOR
       SR latch.
   * - d changed 276 ps after the falling clock at tt.
     - A transmission-gate retiming latch behind a three-stage clkb path
       and a small output inverter.
     - Clocked-inverter outputs with the clock devices next to the output,
       clkb from the first buffer stage (96 ps at tt, 145 ps at the slow
       corners, still over the 100 ps budget).
   * - Decision time rose from 0.53 to 0.63 ns at tt.
     - The retiming stage loaded the SR latch directly.
     - Buffer inverters between the SR latch and the retiming stage
       (0.519 ns).
   * - The thresholds deck stopped with RHS "mid" invalid.
     - Vectors made with let after a tran belong to that plot and vanish at
       the next tran.
     - The search state is kept in the const plot and passed in string
       variables.
   * - An idle-current run (scratch deck) drew 50.6 uA from VREFP.
     - With the clock held low from t = 0 the SR latches stayed at their
       metastable operating point, so d sat mid-rail and the DAC2 switches
       conducted between the references.
     - Two clock periods run before the clock stops (33.6 uA, the ladder
       alone).
   * - The preamplifier reset left 25% of the output (scratch deck).
     - Two PMOS in series, left from a dropped XOR scheme.
     - One 2 um PMOS (13% left).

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
   * - 1: 27.0 to 27.7 dB. The bench itself first railed x1.
     - The held code puts one more unit on vgn than on vgp, and each unit
       follows the supply through the bias block's NMOS mirror and its
       own output conductance. The bench had no DC path across C1.
     - A DC servo across C1 in the bench (20 kOhm in series with 10 H,
       open at 2.5 MHz), then a cascode on the bias block's DAC1 mirror.
   * - 2: 33.6 to 34.1 dB.
     - The units' own output conductance, with triode switches.
     - The switches are driven to a bias level (vcas) so they saturate and
       cascode the units.
   * - 3: 40.1 to 41.1 dB, met.
     - A first vcas at a quarter of the unit density left the units at
       Vsd 0.2 V and 28 uA at slow_cold, and the bias cascode starved the
       mirror (8.7 uA into DAC1).
     - vcas from a replica at a sixth of the unit density, units 144/4 um,
       a long narrow cascode-bias diode in the bias block (31.8 uA units
       at slow_cold).

1.5 Loop and quantizer benches
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first loop run gave no power figure, which voided all of its
       rows.
     - par() expressions are not accepted by meas inside .control, and
       v(vdd) was not among the saved vectors.
     - The powers are let vectors of saved nodes, averaged by meas.
   * - The thresholds bench took 3.5 to 4.6 minutes a sample, over its
       3-minute budget.
     - Each of the 25 transients ran to the second decision (4.9 ns).
     - Only the first decision is read (1.8 ns). 2.0 minutes a sample on
       an idle machine (tt, sample 3), 1.9 to 2.2 minutes in the CI run of
       commit 2fd9083. Its thresholds moved by 0.94 mV,
       which is the DAC2 kick of the first decision into the bench's
       50 Ohm references, left in the second decision.

2. Budgets not met
==================

The rows of the specification are met as listed in the README, but three
block budgets of the plan are not. None of them is a row, and the loop
converts at every corner with them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Budget
     - Figure
     - Note
   * - d changes within 100 ps of the falling clock edge
     - 145 ps at slow_cold and slow_hot (quantizer bench, CI run of commit
       2fd9083)
     - The rising output waits for the second clock stage and a PMOS stack
       into about 40 fF. The loop delay stays within its 0.55 T budget
       (0.517 to 0.544 T in the loop bench, CI run of commit 2fd9083).
   * - Preamplifier lag at most 60 ps
     - about 180 ps at tt (time constant read off a scratch transient of
       the committed comparator)
     - Set by the 9 kOhm loads and about 35 fF. Five times the current, or
       smaller devices with more offset, would be needed.
   * - Gm-C trim over plus or minus 50% of the bias
     - the bias moves by that much, Gm by -16% and +5% at tt (gmc bench,
       gm_min_us and gm_max_us, CI run of commit 2fd9083)
     - The pair runs in weak inversion with its degeneration, so Gm follows
       the bias at about 0.15 of its rate. At slow_hot Gm is 47.3 uS at the
       mid code and 50.4 uS at code 111, short of the 56 uS target.
