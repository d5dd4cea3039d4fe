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
   * - A d line held by its keeper rose 118 mV above VDD and fell 71 mV
       below 0 V at every rising clock edge at slow_cold (scratch deck of
       qcore with y at a high impedance behind C_A1).
     - The 8 um PMOS and 4 um NMOS clock devices sit next to the output and
       dump their channel charge into d as they turn off, and only the
       0.3 um keeper restores the line.
     - Not fixed. Clocked inverters into inner nodes, with static 16/8 um
       inverters driving d, held d within 2 mV of the rails in the same
       deck and, with the PMOS clock devices on the core's clock pin and
       the NMOS ones on a light first stage of their own, moved d 132 ps
       after the falling clock edge at slow_cold (145 ps before). In the
       loop, that latch made the modulator convert at 27.3 to 28.5 dB at tt
       and slow_cold with the first DAC1 and either DAC2 switch size
       (36.0 dB at tt with its clock
       devices on clki and clkbi), against 47.3 dB with the committed latch
       in the same record. Per-period fits of x1 and y gave the same
       coefficients with both latches, an ideal OTA left the loss in place
       (26.9 dB), and weaker output inverters did not change it (27.6 dB).
       With a version of the redrawn DAC1 the same latch read 49.0 dB at
       tt and 30.3 dB at slow_cold. The cause was not found, so the
       single-stage latch stays (scratch loop runs at 10 and 50 ps print
       steps, tone phase 0, not kept).
   * - The decision time of that latch read 1.003 ns at slow_cold.
     - Its inner node was named la, which is also the SR latch's series
       node, so the two were shorted.
     - Renamed (0.890 ns in the quantizer bench).
   * - DAC2's step on y reached 95% only 0.76 to 0.83 ns after the falling
       clock edge at slow_cold (same scratch deck).
     - The 1.5 and 3 um switches.
     - Not changed. Switches three times wider settled in 0.36 to 0.40 ns
       (same deck, with the two-stage latch above), but two loop records at
       a 50 ps print step read 43.0 dB at tt and 46.4 dB at slow_cold,
       against 47.3 and 43.3 dB with the committed switches, which shows no
       gain within the spread of single records. A faster step also draws
       C_A1's share of the DAC2 charge from the OTA output in less time.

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

DAC1 was then redrawn for its transition error, which the dac1 bench
measures as the charge one transition adds or loses, in % of a unit's
charge in a period. The figures below are from ``signoff sim`` of the dac1
bench (every corner) and of the psr bench (30 samples at tt, and nominal
at every corner).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Transition error 2.5 to 3.1% at the four corners.
     - The switches were driven between vdd and the bias node vcas, so each
       turn-on dumped its gate charge into vcas. vcas rose about 12 mV a
       transition and recovered over tens of ns, which moved the switches'
       sources and the units' drains. The slow fall to vcas (a high
       crossover) also spiked the unit's drain by 90 mV.
     - A static cascode (96/0.3 um, gate at vcas) under full-swing switches,
       and drivers built as a NOR latch, so a switch opens only after its
       partner conducts and the skew between d and db cannot leave the
       unit's drain floating (0.014 to 0.070% at eight corners).
   * - The dac1 bench printed -0.04% for every unit at tt.
     - The bench's compensating input followed d alone, whose rising edges
       were 30 ps late.
     - The input follows d - db (0.016%).
   * - A window outside the run was not caught.
     - meas integ clips its window silently, or returns 0 with from=nan, and
       does not keep its preset.
     - The bench checks the end of the run and rejects 0 as well as the
       preset.
   * - psr 43.4 dB at tt and 40.0 dB at slow_hot with the first cascode.
     - ib rippled through the Cgd of the sink reference's mirror (xmpc) to
       the quiet node nd.
     - A cascode on xmpc and a 400 um2 PMOS gate capacitor from ib to vdd
       (46.87 dB worst of 30 samples at tt, 43.69 dB nominal at slow_hot,
       the lowest corner).
   * - Smaller cascodes, to cut their capacitance, gave 38.8 dB at tt.
     - The units lost Vsd.
     - The cascodes stay at 96 um.

A longer bias-block cascode (xmc2 at L = 2 um) did not help (46.13 dB at tt
either way, 40.90 dB against 41.83 dB at slow_hot) and was not kept. In
ip/bias.spice, xmn1 has a gds of 3.4 uS with its drain moving with vdd, so
every PMOS mirror output moves by about 30% per volt at low frequency
(scratch operating-point and ripple decks). A cascode there is left for the
bias block's next revision.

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
   * - A scratch loop run at one corner took twice its time.
     - ``signoff sim --corner`` runs every row's ``at`` combination at that
       corner, so sndr_lowrc_low_supply added a 1.08 V run at tt.
     - Scratch loop runs use a configuration with one sndr row.
   * - The quantizer bench stepped y 5 mV beyond the ideal thresholds, so
       it added each comparator's systematic threshold error to the
       overdrive or took it away. That error is -3.5, +0.2 and +3.5 mV on
       the schematic at tt (the pairs' common modes differ by 25 mV) and
       reached -11.5 mV as extracted, so some decisions came out wrong.
     - Overdrive is counted from the comparator's own trip point. The
       threshold error is judged by its own row.
     - The bench first finds the three trip points by bisection from the
       first decision, as the thresholds bench does, then steps y 5 mV
       beyond each of them. It prints the trip points and fails when the
       timing run does not sit at them.
   * - At slow_cold the extracted core decided one level a period late.
     - The 100 Ohm source left 14 mV of DAC2's step on y at the next edge
       when a slow decision delayed d (scratch waveforms).
     - 10 Ohm, which takes the step up within 0.1 ns.
   * - The thresholds bench took 3.1 minutes a sample on the extracted core
       (scratch nominal run at tt on an idle machine).
     - 25 transients of 1.8 ns each at a 5 ps step.
     - The clock edge comes at 0.1 ns and each transient stops at 1.5 ns
       with steps up to 20 ps. The 20 ps step alone moved one threshold of
       the extracted core by one bisection step (0.47 mV) at tt, and cut
       the time of a sample from 3.1 to 2.1 minutes. The earlier edge was
       not timed on its own.

1.6 Quantizer core layout
-------------------------

layout/qcore.py draws the core from the kit's PCells with the sizes and nets
of the schematics. Each comparator slice is one half drawn once and its
mirror image, with every differential net swapped for its partner and the
partners crossing in a strip on the axis. The preamplifier pairs are placed
ABBA with their tails interleaved, the ladder has a dummy segment at each
end, and DAC2's six units sit in one row with a dummy at each end. The
figures below are from ``signoff run signoff/qcore.toml`` and ``signoff sim
signoff/qcore.toml quantizer`` on the extracted netlist, and from a scratch
configuration that runs the thresholds bench once with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every d edge moved the threshold taps by 25 to 40 mV.
     - t7 ran beside d2 in the top band (34 fF).
     - The reference tracks lie apart from the d tracks, with a vdd shield
       between them.
   * - clki overshot to 1.21 V and kicked the bias node.
     - clki ran beside clkbi (63 fF) and ib (61 fF).
     - Spaced tracks, with a vss shield between quiet and logic tracks.
   * - The StrongARM stayed near 0.5 V for a whole phase.
     - One shared channel gave sn and sp 48 fF each, 15 fF between them.
     - Two stacks, the preamplifier below and the StrongARM and latches
       above, each with its own channel.
   * - A singular matrix at the operating point.
     - Floating dummy capacitors.
     - Dummies tied to vss.
   * - DRC errors V1.c1 and M1.d.
     - A tap via at a corner of Metal1, and small single-finger gate pads.
     - Fixed in the script.
   * - Systematic threshold errors of -15 to -18 mV on every comparator as
       extracted.
     - Asymmetric routing, with op and on at 52.7 and 60.8 fF.
     - The mirrored slice (1.2 mV or less with the first mirrored draw,
       4.5 mV at tt and 5.4 mV at slow_cold with the committed one, whose
       back end was resized and rerouted).
   * - As extracted, the decisions at 5 mV came late, wrong or not at all
       at every corner (for example 1.5 to 2.0 ns and one missing at
       slow_cold).
     - Wiring roughly three times the device load on the fast nodes
       (sn and sp 33 fF, srq 37 fF, rstg 19 fF). The detector's 0.3 um
       pull-ups could not charge dn and dp, and rstg did not close the
       preamplifier reset in time.
     - The StrongARM, detector, output buffers and SR latch were resized
       for their wiring (0.873 ns at slow_cold on the schematic, 0.907 ns
       before, and 0.53 mA against 0.47 mA for the core at slow_cold), and the fast
       nets got free tracks beside them (sn and sp 25.5 fF, srq 29.7 fF).
       Not enough: at slow_cold the six decisions read one wrong, 1.36,
       one wrong, 1.03 and 1.59 ns and one missing, and tt and fast_hot
       still miss decisions. op and on now carry 57 fF against their 9 kOhm
       loads, which settle with a time constant near 1 ns, and the wired
       StrongARM resolves so late that the preamplifier reset reopens while
       the StrongARM's reset still kicks op and on (scratch waveforms at
       slow_cold). The StrongARM, detector and SR latch must be wired by
       hand beside the axis, and the op and on risers shortened. The
       decision_time row of signoff/qcore.toml stays open.
   * - With the preamplifier's loads halved (below), decisions still came
       out wrong at 5 mV from the ideal thresholds, at tt and fast_hot as
       well.
     - op took 2.2 fF from rstg and on 0.2 fF, because the reset switch's
       gate stub ran beside op's stub in the axis strip. rstg swings rail
       to rail as the reset opens.
     - The gate stub runs between the op and on stubs, one column from
       each (op and on then 50.3 and 50.0 fF in all).
   * - The StrongARM favoured sp: sp took 1.99 fF from clkbi and sn
       1.38 fF.
     - Every pair crossed at the left edge of the strip, so one net of
       each pair ran the width of the strip beside clkbi. In the lower
       strip the same made op and on take 12.5 and 9.0 fF from the pairs'
       sources, which follow y and the references.
     - The crossings were moved to the middle of the strip, where each net
       runs as far on either level.
   * - Trip points of +6 to +9 mV at fast_hot, every comparator alike.
       With the netlist's capacitors averaged between partners they fell
       to 1.2 mV or less, and with only sn and sp averaged to 2.6 mV or
       less.
     - The crossing stepped one net on Metal5 and jogged the other on
       Metal3 and Metal2 across the device stubs, so sp carried 0.6 fF
       more than sn (25.6 against 25.0 fF).
     - Both nets jog alike across the same stubs (sn 26.0 and sp 25.9 fF).
       The trip points then read +1.6 to +6.3 mV at tt and +5.9 to +8.7 mV
       at fast_hot.
   * - While the strip was reworked: DRC M3.d (Metal3 area) on the
       crossing's pads, an LVS short of rstg into the StrongARM side, and
       no free Metal3 column left for xd7's pins.
     - Pads of 0.2 by 0.29 um, a crossing riser placed on the column that
       the switch's stubs were moved to afterwards, and four columns kept
       for the risers inside xd7's slot.
     - Pads of 0.2 by 0.72 um, the risers chosen clear of the switch's
       three columns, and two spare columns beside xd7 and xd8.

The scratch figures above were read from the netlists of ``signoff run
signoff/qcore.toml --only drc,lvs,pex`` and from nominal runs of the
thresholds and quantizer benches on them. The averaged netlists were made
from those by a scratch script and are not kept.

The decision time as extracted took three recorded attempts, and the slow
corners still miss it. The figures are the quantizer bench's, run as in
``signoff sim`` on the extracted core of each attempt, as the worst of its
six decisions.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Attempt
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1: back end resized for its wiring, fast nets with free tracks
       beside them (the committed core before these attempts)
     - no value
     - 1.59 ns, two wrong, one missing
     - no value
     - no value
   * - 2: preamplifier at twice the current with half the load and
       degeneration resistance (op and on settle against 50 fF of wiring),
       symmetric crossings, and the bench's overdrive taken from each
       comparator's own trip point
     - 0.68 ns
     - 1.38 ns, one missing
     - 4.17 ns (one decision a period late)
     - 0.51 ns
   * - 3: bench source 10 Ohm, StrongARM tail twice as wide, loads
       3.5 kOhm so the StrongARM pair sees 80 mV more common mode
     - 0.65 ns
     - 1.20 ns
     - 1.20 ns
     - 0.50 ns

As committed, with the wider retiming latch of section 1.7, the CI run of
commit 3f096c3 read 0.667 ns at tt, 1.253 ns at slow_cold, 1.219 ns at
slow_hot and 0.509 ns at fast_hot.

Two SR latches that set srq one gate after sn falls were tried in attempt
3 and not kept. NAND gates on sn and sp loaded them by the latch's state
(the NMOS on sn conducts into a grounded or a floating node), so every
comparator kept its last decision against 8 mV. A PMOS on sn beside the
series pull-up turned on in the common-mode fall of sn and sp at fast_hot
and corrupted the latch. In every attempt the rising decisions were the
slowest, because srq rises through the inverter, srqb and the series
pull-up. With the extracted capacitance of sn and sp (about 25 fF each)
taken out of attempt 2's netlist, five of the six decisions at slow_cold
took 0.68 to 0.92 ns in a scratch run. The next step is therefore the
hand-wired StrongARM cluster of the failure above. In attempt 2 the
missing and late decisions came from the bench, whose 100 Ohm source left
14 mV of DAC2's step on y at the next edge when a slow decision delayed
d. Through 10 Ohm every decision was right (section 1.5).

Where the wiring costs the time was read from the core of commit 2491d8c at
slow_cold, for the rising decision of the middle comparator, in a scratch
copy of the quantizer bench that writes the waveforms. The times from the
clock edge are the following (picoseconds, schematic against extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Point
     - Schematic
     - Extracted
   * - clki at half supply
     - 88
     - 130
   * - sn and sp 0.3 V below the supply (common-mode fall)
     - 218
     - 314
   * - sn and sp 0.1 V apart
     - 433
     - 659
   * - bn at half supply
     - 587
     - 882
   * - srqb at half supply
     - 666
     - 1026
   * - srq at half supply
     - 747
     - 1165

Every stage is about 1.5 times slower as extracted, and the longest step
is the regeneration of sn and sp. Scratch edits of the extracted
netlist's device sizes, with its wiring kept, gave the worst decision at
slow_cold below (1.253 ns as extracted). None is an attempt on the row,
and none was kept, because none closes the gap: the time lies in the
wiring of every stage, which only the hand-wired cluster removes.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Edit
     - slow_cold
   * - StrongARM cross-coupled pairs at L = 0.13 um
     - 1.620 ns
   * - the same pairs at L = 0.13 um and 1.5 times wider
     - 1.288 ns
   * - StrongARM input pair at L = 0.2 um
     - 1.223 ns
   * - output inverters and the SR latch's PMOS devices 1.5 times wider
     - 1.152 ns
   * - retiming latches' clock on a buffer of its own, off clki
     - 1.168 ns

The decision time stays in signoff/pending with its best figure until the
whole specification is built.

1.7 Loop with the extracted core
--------------------------------

With qcore's layout in signoff/iron_delta.toml, the loop bench simulates the
extracted core. The figures are from ``signoff sim`` of a scratch
configuration holding the loop bench, from ``signoff sim
signoff/iron_delta.toml loop`` with the layout key, and from ngspice runs of
those decks with scratch edits of their netlists (not kept), all with the
50 ps maximum step of section 5.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop read 38.97 dB at slow_cold (loop delay 0.582 T), against
       48.81 dB with the schematic core in the same setting, and
       45.36 dB at tt (0.552 T).
     - d changed 335 ps after the falling clock edge at slow_cold, against
       145 ps on the schematic, because each d line carries about 100 fF of
       wiring across the three slices to DAC2 and the port.
     - The retiming latch's clocked inverters and the buffers before them
       are twice as wide. d then changes after 266 ps, and the loop reads
       46.46 dB at slow_cold (0.560 T) and 47.21 dB at tt (0.538 T). The
       wider buffers load srq and srqb, so the decision time at slow_cold
       went from 1.20 to 1.25 ns.
   * - With the wider latch, the whole set read 47.21 dB at tt, 46.46 dB
       at slow_cold and 44.96 dB at fast_hot with 1.08 V, but 39.49 dB at
       slow_hot (loop delay 0.564 T), below the 40 dB of the sndr row.
       Three more records at slow_hot that differ only in the tone's phase
       (6.75, 14.85 and 22.95 degrees) read 40.90, 42.55 and 42.00 dB (mean
       of four 41.2 dB). The schematic core at slow_hot read 48.56, 41.64,
       46.35 and 48.14 dB at the same phases (mean of four 46.2 dB), so the
       loss came with the drawn core. Its in-band bins lay flat at -46 to
       -54 dBFS, bins 1 and 2 included, against -60 to -66 dBFS on the
       schematic: an error that the NTF does not shape.
     - In the extracted netlist of the earlier layout, adjacent d lines
       were coupled by up to 52 fF (d2 to d1, of about 100 fF on each
       line), where they ran side by side in the top band
       and up the periphery. An edge then came earlier or later by whether
       its neighbour switched with it, so DAC1's timing depended on the
       code. Single records at slow_hot and phase 0 with scratch edits of
       the extracted netlist: every capacitor removed 48.48 dB, every
       coupling capacitor replaced by the same capacitance from each of
       its two nets to ground 44.77 dB,
       the d lines' capacitors removed 45.13 dB, sn's and sp's removed
       42.66 dB.
     - The d lines keep an empty track on each side in the band and in
       the periphery's channel, and pass the periphery on Metal5 with two
       free columns between them. In the netlist of ``signoff run
       signoff/qcore.toml --only drc,lvs,pex`` on the committed layout, the
       largest coupling between two d lines is 16.9 fF (d1 to d2) and each
       line carries 42 to 68 fF. d changes 241 ps after the falling clock
       edge at the slow corners in the quantizer bench (CI run of commit
       240ff87), against 266 ps before.
   * - The summing node held more capacitance than the plan: the extracted
       core loads yp with 472 fF, against 376 fF for the schematic core
       (a scratch AC run at tt, DAC2 included), because yp and yn run
       across the three slices on 73 fF of wiring each. The gmc bench
       loaded the Gm-C with DAC2's capacitors and an estimate of 0.12 pF,
       so its C_T of 1.204 pF at tt read 55 fF low for the drawn core and
       38 fF high for the schematic one.
     - The estimate stood where the drawn core now stands.
     - The gmc bench loads the Gm-C with qcore itself (clock held low, own
       supply), extracted when qcore has its layout: C_T reads 1.259 pF at
       tt. The degeneration resistor went from 3.1 to 2.8 kOhm (rppd
       11.7 to 10.5 um), so Gm is 59.2 uS at code 100 and k2 = 1.006 at tt,
       against 0.95 with the old Gm on the drawn core. C_A1 and DAC2 were
       left as they are: their shares of C_T fall by 4.6%, which moved the
       ideal loop's mean by less than its scatter in a scratch run.

With both fixes in the committed circuits (scratch runs of ``signoff sim
signoff/iron_delta.toml loop`` with the layout key), the records at phase 0
read 45.23 dB at tt, 45.95 dB at slow_cold, 42.28 dB at slow_hot,
43.99 dB at fast_hot and 47.19 dB at fast_hot with 1.08 V; under
mismatch 47.84 and 50.94 dB at tt and 42.42 and 47.86 dB at slow_cold.
The CI run of commit 240ff87 (a clean clone) printed the same figures.
The four records at slow_hot read 42.28, 46.22, 45.77 and 42.34 dB (mean
44.15 dB, loop delay 0.549 to 0.570 T), against 46.2 dB on the schematic
core. The loop converts at every corner with the extracted core, so
qcore's layout key stands in signoff/iron_delta.toml. The goal of a
four-record mean of 46 dB, each record at least 44 dB, is missed at
slow_hot with the extracted core (best 44.15 dB, records down to
42.28 dB), and the rest of the loss against the schematic core is not
located yet.

Single records at slow_hot change by 3 to 6 dB with any small change of
the circuit, as they do with the tone's phase, so the scratch figures of
one record above show where a loss is large, not its size. Two more
scratch edits of the redrawn core's netlist at phase 0 read 40.53 dB
with the d lines' capacitors removed and 46.05 dB with only the couplings
between d lines replaced by the same capacitance from each line to ground,
against 41.72 dB as extracted. On the earlier layout, with the Gm-C's
degeneration at rppd 9.5 um (Gm 62.3 uS at tt, 11% above the earlier
56 uS and 5% above the committed one), the four records read 43.50,
42.32, 43.37 and 41.33 dB (mean 42.6 dB), and at 10.5 um 43.24, 41.81,
39.74 and 41.59 dB (mean 41.6 dB).

1.8 Loop model, decimator and flow
----------------------------------

The failures met while the model, its block runs, the decimator and its
flow were built are listed below. The figures were printed by the named
bench through ``signoff sim`` at the named corner, or by a scratch copy of
a deck where marked.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench's post script could not simulate the blocks at its
       corner.
     - A deck bench leaves no header file for its post script, so a second
       simulation there has no models.
     - The loop bench is a command (benches/loop_run.py) that runs
       benches/loop.sp and the block decks under $SIGNOFF_HEADER and
       $SIGNOFF_NETLIST and checks every log itself.
   * - In the int1 block deck x1 and y railed (y at 1.05 and 0.10 V).
     - int1 has no DC feedback and the Gm-C a gain of about 30.
     - 1 kOhm and 1 kH servos across C1 and 1 kH between yp and yn, open at
       every frequency the deck reads.
   * - The first .noise run read 5.5e-15 V^2/Hz at the input.
     - The input source had no AC magnitude, and ngspice said nothing.
     - acmag 1 on the source (1.91e-15 V^2/Hz at tt). The deck also checks
       that a lone rppd shows 4kTR (it read 1.00007 of it).
   * - DAC2's step read 7 aF of charge in the gmc block deck.
     - With the clock held low the SR latches stayed metastable, with d and
       db both high.
     - Sources on srq and srqb at the state each latch holds by itself.
       They carry 2.4 nA, and the deck checks that and that d sits at the
       rails.
   * - The block decks at slow_cold took up to 145 s for one operating
       point, and three of 22 fell back to source stepping.
     - The extracted core's floating nets (and, in the gmc deck, KLU).
     - A short op deck writes nodesets for the comparators' nodes, and the
       gmc deck uses the sparse solver. Nodesets on every inner node ran
       ngspice out of memory on the schematic core (traced to one ladder
       node), so they cover the comparators only.
   * - The quantizer block deck failed at slow_cold and slow_hot with
       "timing run codes wrong or unread".
     - The check took a low d of -35 to -57 uV for an unread value, against
       the preset of -1.
     - The unread test is ``< -0.5``.
   * - The quantizer block deck's timing run read the decision time 19 ps
       short with a 50 ps step ceiling.
     - Too coarse a step during regeneration.
     - 20 ps in the timing run, within 3 ps of reltol 1e-4. The threshold
       search keeps 50 ps and reltol 1e-3 (0.06 mV from 20 ps and 1e-4).
   * - The first bitstream for the decimator bench was a 1.06 FS tone.
     - The tone helper took dBFS while its callers passed a fraction of
       full scale.
     - record_tone takes a fraction of full scale everywhere.
   * - The decimator's reset test counted 8214 unknown samples although
       every word matched.
     - In Icarus, ``$isunknown`` used as an ``if`` condition was true for
       known bits.
     - The check is ``(^{word, valid}) === 1'bx``, and a test with an
       unreset word register shows that it still counts.
   * - The first word after reset would have held no sample (y[-1] = 0).
     - The output register loaded on the first phase after reset.
     - A primed flop skips that one load, so word m ends on x[4m+3].
   * - The model's overload record read a recovery of 4 periods while its
       last 256 periods read 13.9 dB (``make records``, tt).
     - The model has no clipping, so the burst left it in a limit cycle
       with x1 near 16 V, and the recovery was measured against that
       record's own tail.
     - The tail is first compared with a clean record's peak, and a tail
       above 1.5 times it is reported as no recovery. The transistor run of
       ``make overload`` gives the recovery (datasheet, section 4).
   * - The flow added a hold buffer on rst_n, and detailed routing took up
       to 191 s.
     - A removal check from rst_n, which feeds only the two-flop
       synchroniser. Routing at 40% utilisation with speed mapping, where
       one Metal3 spacing marker took 12 iterations.
     - A hold false path from rst_n. ABC area mapping, 50% utilisation and
       a placement density of 0.65 (routing in 69 to 81 s).

The quantizer and thresholds benches were shortened for CI's time without
changing what they read. Every operating point of the extracted core needs
gmin stepping, so ``noopiter`` skips the direct attempt. The search moves y
with ``alter`` instead of a reset, which parsed the netlist again (about
1.7 s a run). Each search run stops once the StrongARM's outputs sit at
opposite rails and the SR latch agrees, and the search steps out from the
tap by 7.5, 15 and 30 mV before it bisects on the same 0.47 mV grid (18 to
19 runs instead of 24). The timing run takes a 7 ps maximum step. With
scratch copies of the decks the trip points and thresholds were the same to
the printed digit at tt, at slow_cold and on two mismatch samples, and the
decision time moved by 0.52 ps at tt and 0.32 ps at slow_cold against the
5 ps run (0.664065 against 0.664581 ns at tt). A 10 ps step moved it by
1.07 ps and was not kept. KLU moved one sample's thresholds by a step,
because it changes which latch state the operating point lands in, and was
not kept either. A run at tt took 6.0 CPU minutes against 9.4 for the
committed quantizer deck, and two threshold samples 4.2 against 8.0, each
pair run at the same time on the same machine. Near-trip search runs at
slow_cold end with the SR latch still mid-rail (srq at 0.618 V for a
decision heading low at -1.875 mV), so the 1.3 ns read window, not the
comparator, sets the slow-corner trip point to within about one step. Both
decks keep that window, as before.

The model's block runs show the Gm-C at 63.3 uS at tt against the 59 uS
of its design, and a run with an ideal 10 uA in place of the bias block's
ib_gm read 59.98 uS (scratch copy of benches/model/gmc.sp). The bias block
therefore feeds the Gm-C more than 10 uA, and k2 is about 6% high at tt.
DAC1's units read 33.88 uA against 33.3 uA for the same reason. Neither is
a row, and both are left for the Gm-C's trim work.

The model is compared with the transistor loop by model_agreement. In the
CI run of commit b6df9e7 the loop bench's mean of 32 model records reads
49.88 dB at tt, 47.78 dB at slow_cold, 46.75 dB at slow_hot and 50.93 dB
at fast_hot. Against the transistor records of the same run (45.23,
45.95, 42.28 and 43.99 dB) the gap is 4.65, 1.83, 4.48 and 6.94 dB, so the
row is missed at fast_hot. Single transistor records
scatter by 3 to 6 dB with the tone's phase (sections 1.7 and 3). Three
attempts on the model's fidelity were made with scratch copies of
model/loop.py, at each corner, on the block figures of ``make records`` at
commit 3249e93 (the same decks and circuits as the CI run).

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
   * - 1. The excess delay as three lags of a third each, nearer a pure
       delay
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

None of them closes the gap at fast_hot, and none was kept. What the
transistor loop loses at fast_hot and 1.32 V is not located: at fast_hot
with 1.08 V it read 47.2 dB in the same CI run. The row stays in
signoff/pending with these figures.

2. Budgets not met
==================

The rows of the specification that are built are met as listed in the
README, with the quantizer core extracted, except the decision time at the
slow corners. Three block budgets of the plan are not met either. None of
them is a row, and the loop converts at every corner with them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Budget
     - Figure
     - Note
   * - d changes within 100 ps of the falling clock edge
     - 143 ps at slow_cold on the schematic (CI run of commit 3f096c3) and
       241 ps at slow_cold and slow_hot as extracted (quantizer bench,
       ``signoff sim signoff/qcore.toml quantizer`` on the committed core)
     - The rising output waits for the second clock stage and a PMOS stack
       into the d line, which carries 42 to 68 fF of wiring as extracted.
       The loop delay stays within its 0.55 T budget on the schematic
       (0.518 to 0.530 T in the loop bench, CI run of commit 3f096c3) and
       reads 0.525 to 0.570 T with the extracted core (section 1.7). A
       faster latch was tried and not kept (section 1.3).
   * - Preamplifier lag at most 60 ps
     - about 180 ps at tt with the earlier 9 kOhm loads (time constant read
       off a scratch transient), not measured again since
     - The loads are now 3.5 kOhm at twice the current, against about
       50 fF of wiring on op and on as extracted. Their product, 0.18 ns
       with the wiring alone, is an estimate and not a measured lag.
   * - Gm-C trim over plus or minus 50% of the bias
     - the bias moves by that much, Gm by -16.7% and +5.6% at tt (gmc
       bench, gm_min_us and gm_max_us, ``signoff sim`` of the committed
       Gm-C with the extracted core)
     - The pair runs in weak inversion with its degeneration, so Gm follows
       the bias at about 0.15 of its rate. At slow_hot Gm is 50.0 uS at the
       mid code and 53.3 uS at code 111, short of the 59.2 uS that k2 = 1
       asks there.

The gmc bench prints Gm T / C_T at codes 000, 100 and 111, with C_T the
summing node's capacitance on one side as the bench measures it: C_A1 and
the quantizer core itself, extracted. The plan needs 0.146 at the mid code
(k2 = 1). The table gives the figures of ``signoff sim
signoff/iron_delta.toml gmc`` at the four corners, on the committed
circuits with qcore's layout key.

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
     - 1.259
     - 0.122
     - 0.147
     - 0.155
     - 59.2
   * - slow_cold
     - 1.363
     - 0.110
     - 0.132
     - 0.140
     - 57.5
   * - slow_hot
     - 1.362
     - 0.095
     - 0.115
     - 0.122
     - 50.0
   * - fast_hot
     - 1.157
     - 0.136
     - 0.162
     - 0.169
     - 59.9

At slow_hot even code 111 leaves k2 at 0.84, and the trim's range is left
as it is until the whole specification is built.

3. Loss budget of the loop
==========================

The transistor loop is compared with an ideal loop of the same structure
whose coefficients are each corner's measured ones. The ideal loop is a
scratch behavioural simulation, not kept in the project: ideal integrators,
NRZ DACs switching at the measured loop delay, a 4-level quantizer with the
nominal thresholds, 64 steps a period, and the project's own SNDR
measurement (irondelta.spectrum) on 32 records of 256 periods after 32 that
differ in tone phase and initial state. The coefficients are taken from the
gmc bench (Gm T / C_T and C_T), the cap and res corners (C1 and R_in plus or
minus 10%) and the loop bench (delay).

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
phase (0, 6.75, 14.85 and 22.95 degrees, that is a start 0, 5, 11 and 17 ns
earlier) were run with the redrawn DAC1 and the 10 ps print step, and with
the comparator as it was before its back end was resized for the layout
(section 1.6). Their means lie within the ideal loop's spread. The earlier figures are the CI
run of commit 2fd9083 (one record a corner) and two 50 ps records with the
first DAC1.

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

The contributors at slow_cold, in the means above, are the following.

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

At slow_hot the ideal loop itself reaches only 46.8 dB, because the Gm-C's
k2 is 0.77 at the mid trim code. Four records at slow_hot on the schematic
core, with the circuits of commit 2491d8c, read 48.56, 41.64, 46.35 and
48.14 dB (mean 46.2 dB), within the ideal loop's spread. With the extracted
core and the committed circuits (k2 0.785 at slow_hot, section 2) the four
records read 42.28, 46.22, 45.77 and 42.34 dB (mean 44.15 dB, section 1.7),
so the drawn core still costs about 2 dB there. The four-record means at tt
and slow_cold above were taken on the schematic core, and with the
extracted core only the single records of section 1.7 and of the README
exist at tt, slow_cold and fast_hot. The goal of a four-record mean of 46 dB
at every corner, each record at least 44 dB, is met on the schematic core
at tt, slow_cold and slow_hot, missed with the extracted core at slow_hot,
and not shown at fast_hot.

4. Crossed corners
==================

The block benches were run once at the crossings that the supply,
temperature and process ranges allow, with ``make crossed`` (the corners
are in benches/crossed.toml, outside CI) on the committed circuits, with
the quantizer core extracted and the Gm-C loaded by it. The threshold
figures are two mismatch samples at each crossing, and the psr and dac1
figures are nominal. Every block works at every crossing. The decision
time misses its row with slow MOS, low R and C at 1.08 V and -20 C
(1.236 ns), as it does at slow_cold, and stays in signoff/pending under the
same row. Every other row is met, so no crossing became a row. The first
rerun stopped after the first bench, because make ends a recipe at its
first failing command and that miss failed the run, so the thresholds
bench did not run. The target now runs both benches and fails at the end
if either missed a row.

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

The Gm-C's linearity at the x1 of fast_hot reads 14.6% with slow devices
and low R, against 3.5 to 6.7% elsewhere, since its degeneration resistor
is 10% smaller than before (11.4% with the earlier one), and Gm T / C_T
spans 0.129 to 0.166 over the crossings. The loop
at fast_hot process, R and C with a 1.08 V supply is the row
sndr_lowrc_low_supply.

5. Loop bench print step
========================

ngspice's print step caps the internal step when no maximum is given, so
the print step set the loop bench's run time. The circuits of commit 280f621
(schematic core) were run at tt and slow_cold with four tone phases (0,
6.75, 14.85 and 22.95 degrees), by ``signoff sim`` of a scratch
configuration that holds the loop bench with each setting, one thread a
run, with
a load of 5 to 10 on the 8 cores. The table gives the four-record means
and the time points of a run, which do not depend on the load.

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

The 10 ps step itself reads 1.06 dB away from 5 ps at slow_cold, so 5 ps is
the reference. A 50 ps maximum step with a 10 ps print step lies within
0.72 dB of it at both corners and is the loop bench's setting. Single
records scatter with a standard deviation of 1.1 to 2.3 dB, so a
difference of two four-record means has a standard deviation of 0.9 to
1.4 dB, and the 1 dB criterion is at the limit of what four records show.
The differences change sign between the corners, which points to scatter
rather than a loss from the step. A 50 ps step also moves x1 by up to
4.3 mV from a 2.5 ps run over the first 100 ns, against 1.1 mV at 10 ps,
about 1% of x1's peak. KLU gave the same time points and the same code
record as the default solver, and no gain in time.

With the extracted core a loop run takes 11.3 to 13.8 minutes in CI
instead of about 5.5, and the thresholds bench about 2.2 minutes a sample.
The CI run of commit 240ff87 took 36 minutes on 8 cores; its 93 ngspice
runs of both configurations sum to 254 minutes of wall time, each measured
while up to eight ran at once. On a machine with 2 cores that would come to
about 127 minutes if each run took as long alone, over the 120 minutes CI
has there. This was not run on 2 cores.

Section 3's four records at 10 ps (50.67 and 48.85 dB) were run with the
comparator as it was before its back end was resized. So were the first
comparisons of 20 and 50 ps print steps, which read 1.7 to 2.4 dB below
10 ps and kept the bench at 10 ps. The table above replaces them.
