=====================
iron-delta datasheet
=====================

1. Design
=========

iron-delta is a second-order continuous-time delta-sigma ADC for the
receive path of a radio transceiver, on IHP SG13G2 with 1.2 V sg13_lv
devices. It is clocked at 320 MHz and converts a 10 MHz band (OSR 16) into
a 2-bit thermometer code, which a sinc-cubed decimator turns into 9-bit
words at 80 MS/s.

The loop filter uses the capacitive feedforward summing node of Bolatkale
et al., "A 4 GHz Continuous-Time Delta-Sigma ADC With 70 dB DR and
-74 dBFS THD in 125 MHz BW" (section II-B), reduced to second order. The
second integrator is a Gm-C stage whose output current charges the whole
capacitance of the summing node y. That capacitance includes the
quantizer's input capacitance, so the quantizer adds no parasitic pole.
C_A1 adds the first integrator's output onto y, and DAC2 steps y directly
to compensate the loop delay of about half a period.

The signal path is shown below.

::

    inp/inn ──R_in──┬── INT1 (active-RC, OTA) ── x1 ──┬── 1/3 ── GMC ──► y ──► QUANTIZER ──► d[2:0] ──► DECIMATOR ──► word[8:0]
                    │                                  └──── C_A1 ─────► y     ▲      │
                    ▲                                         DAC2 (cap_cmim) ─┘      │
                    └──────────── DAC1 (3 PMOS current units, NRZ) ◄─────────────────┘

The quantizer samples y on each rising clock edge. Its retiming latch
changes d[2:0] after the falling edge, so both DACs switch about 0.54 T
after the sample whatever the comparators' decision time. The target noise
transfer is (1 - z^-1)^2, which sets the coefficients c1 = 2.05 (C_A1 path),
c2 = 1.00 (Gm-C path) and k0 = 0.976 (DAC2) for a delay of 0.55 T.

2. Pins
=======

The modulator's pins are listed in the following table.

============  =========  ====================================================
Pin           Direction  Function
============  =========  ====================================================
vdd, vss      supply     1.2 V analog supply and ground
inp, inn      input      differential input, 0.6 V common mode, 1.0 Vpp full scale
clk           input      320 MHz clock, sampling on the rising edge
vrefp, vrefn  input      references, 1.00 V and 0.20 V
vcm           input      common-mode reference, 0.60 V
ibias         input      10 uA bias current into the chip
trim2..trim0  input      Gm-C bias trim, static, mid code 100; sets the bias
                         from -53% (000) to +40% (111) of code 100, short of
                         the +50% that the specification asks
d2, d1, d0    output     thermometer code, changes after the falling clock edge
============  =========  ====================================================

The decimator's ports are listed in the next table.

==========  =========  =====  =======================================================
Port        Direction  Width  Function
==========  =========  =====  =======================================================
clk160      input      1      160 MHz, rising edges aligned with the rising edges of clk
rst_n       input      1      reset, asserted asynchronously, released on the second
                              rising edge of clk160 that sees it high
d           input      3      thermometer code, captured on both edges of clk160
word        output     9      two's complement, gain 64 (+-192), held between strobes
valid       output     1      high for one clk160 cycle with each new word
==========  =========  =====  =======================================================

The sample taken on the falling edge of clk160 after the release is x[0].
Word m ends on x[4m+3] and appears two clk160 cycles (12.5 ns) after the
rising edge that captures x[4m+3]. Every register is reset, so an unknown
code during reset never reaches the outputs.

3. Operating conditions
=======================

Every limit of section 4 holds over the conditions below. The corners are
tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C, R and C high), slow_hot
(ss, 1.08 V, 85 C, R and C high) and fast_hot (ff, 1.32 V, 85 C, R and C
low).

=======================  ===================================================
Condition                Value
=======================  ===================================================
Supply                   1.08 to 1.32 V
Temperature              -20 to 85 C
Clock                    320 MHz, 50 ps edges, 50 Ohm source
Input                    1.0 Vpp differential full scale at tt, 0.6 V common mode
SNDR test tone           -6 dBFS (0.5 Vpp), 3.75 MHz
Bias                     10 uA into ibias
Trim                     code 100 for every SNDR figure
=======================  ===================================================

Every bias of the modulator comes from IBIAS through the mirrors of
ip/bias.spice and the blocks' own diodes, except the cascode bias of DAC1
(vcas). vcas is held through DAC1's own cascode xmkc and also has a stable
state with no current, so a start-up path in ip/dac1.spice (xmtl, xmts and
xmtp) pulls vcas down while DAC1's NMOS reference carries no current, and
is off in operation. The start-up table of section 4 gives DAC1's
full-scale current after a supply ramp from 0 V at each corner, with code
111 and the virtual grounds held at 0.6 V.

DAC1's units' gate (20 pF) would settle on the 10 uA diode xmpd alone with
a time constant of about 150 ns (scratch AC and ramp runs of the DAC1 of
commit ffdea60). That pole filters the bias block's current into ib, which
carries 0.62 uA/V of supply ripple at 2.5 MHz at tt; a reference that
follows it reads about 9 dB less psr (scratch copies of the psr decks of
the CI run of commit ffdea60). So after a fast supply ramp an RC timer in
ip/dac1.spice (xct and xrt, about 150 ns) enables a small pair that nulls
the drop across xrs, 100 kOhm in xmpd's diode loop, and a mirror that slews
the gate down while that drop is large. A slow ramp lifts the timer node by
its RC times the slope, about 2 mV for 100 us, and in operation every part
of the boost is off (scratch operating points at the four corners). After
a 10 ns ramp DAC1's full scale stays within 0.5% from 112 to 235 ns on
(start-up table, section 4), and at slow_cold the loop's record that starts
32 periods after a 10 ns ramp reads 48.85 dB with a tone gain of -0.18 dB
(``make startup`` on the netlist of commit e99fca2). The boost needs a
fast ramp. A ramp of about 1 us lifts tmr to 0.13 V (fast_hot) to 0.27 V
(slow_cold) as it ends, so the timer does not enable the boost and DAC1
settles on xmpd alone: its full scale leaves the 0.5% band for the last
time 304 ns (fast_hot) to 1043 ns (slow_cold) after the ramp ends, and
errs by 0.0010% at slow_cold and less elsewhere 2 us after it (scratch
copies of the startup bench with a 1 us ramp at the four corners, on the
netlist of commit f71722c). At slow_cold the loop's record that starts 32
periods after a 1 us ramp reads 7.87 dB, which fails the 40 dB of
``make startup``, with a tone gain of 2.96 dB (a scratch copy of
``make startup`` with a 1 us ramp, on the netlist of commit f71722c). The
start-up bench has no mismatch run.

4. Performance
==============

The tables of this section are generated by doc/datasheet.py from the
values.csv that ``signoff run`` leaves and from the logs of its runs, and
by model/sweeps.py for the long model records. The source of every row is
given: the model, the schematic, or the quantizer core extracted from its
layout ("configured" in signoff's terms, with every other block on its
schematic and estimated wire loads between blocks). A thermal-noise figure
is an estimate from .noise, because ngspice's devices are silent in a
transient.

The supply-rejection rows (psr and psr_corners) are read with DAC1 held at
code 011, one net unit, the static code nearest a zero input. At the
full-scale codes 000 and 111 the three units follow the supply together,
and the rejection at 2.5 MHz falls below 40 dB at tt and at the slow
corners. It reads 38.1 dB at tt, 34.9 dB at slow_cold, 34.1 dB at slow_hot
and 40.5 dB at fast_hot, nominal, in a copy of benches/psr.sp with the code
and the input offset changed, run with ``signoff sim`` at commit e5293b0
and not kept.

.. include:: datasheet_tables.rst

The model takes every figure of its table from block runs at the corner.
Its Gm-C is fed from the bias block, as in the modulator, and reads 7% more
Gm at tt than the gmc bench, whose Gm-C has an ideal 10 uA bias (59.4
against 55.6 uS in the CI run of commit d5be57e).

model_agreement compares one transistor record with the model's mean.
A single 256-period record scatters with a standard deviation of 2.3 to
2.9 dB, so a loop that follows its model misses the row in about one run
in five (README, section 1).

After a 1.2 FS tone (3.75 MHz) for 1000 periods, the transistor loop at tt
converts a -6 dBFS tone again 5 periods after the burst ends (``make
overload``, benches/overload.sp of commit 3903de0 with the circuits of
commit 659a8ce). x1 reached 1.165 V during the burst, the OTA's output
limit, and the last 256 periods read 46.4 dB. The model, run the same way
by ``make records``, does not recover: it has no clipping, so the burst
leaves it in a limit cycle with x1 at 16 V, which no circuit can reach. Its
overload figure is therefore not an answer, and the transistor run is the
one that counts.

The full scale follows R_in over the corners, because DAC1 is fed from the
reference current, and the model table above gives it at each corner.
Every SNDR row uses 0.5 Vpp, which is -6 dBFS at tt and lies at least
5.9 dB below the full scale of every corner.

5. Departures from the published loop
=====================================

The published loop is third order with a 4-bit quantizer at 4 GHz, DAC1
one period and DAC2 half a period after the sample (Bolatkale et al.,
sections II-A, II-B and III-B). iron-delta is second order with a 2-bit
quantizer at 320 MHz, d and DAC2 at 0.52 to 0.55 T and DAC1's current 0.05 to
0.08 T later. The ideal-loop table of
section 4 gives the model's figure for each step from the published loop
to this one, at the same OSR of 16. The ideal loops there have the
published loop's pure integrators and noise-transfer zeros at DC, without
its resonator or its input feedforward C_A0. The clock moves no figure of
an ideal loop at a fixed OSR. With this design's blocks the clock sets what
the model's block figures (OTA bandwidth, Gm-C delay, decision time) cost,
which the model table of section 4 gives at 320 MHz.

A third-order loop with a 2-bit quantizer is unstable with this noise
transfer, as the last line of the ideal-loop table shows. The 50 dB
stretch figure of the model is out of reach at the slow corners for the
same reason, because only the order or the resolution would raise it.

6. Plots
========

The plots below are made by committed scripts. The transistor spectrum at
tt comes from the CI run of commit d5be57e (doc/plot_spectrum.py, 51.2 dB),
the model's spectrum and its SNDR against level from ``make records`` at
commit d5be57e (doc/plot_records.py), and the drawn core from
layout/qcore.py.

.. image:: loop_spectrum_tt.png

.. image:: model_spectrum_tt.png

.. image:: model_sndr_level.png

.. image:: qcore_layout.png
