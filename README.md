# iron-delta

iron-delta is a second-order continuous-time delta-sigma modulator on IHP
SG13G2 (sg13_lv devices, 1.2 V) for the receive path of a radio transceiver.
It is clocked at 320 MHz and converts a 10 MHz band (OSR 16) into a 2-bit
thermometer code for a sinc-cubed decimator to 80 MS/s. The loop filter uses
the capacitive feedforward summing node of Bolatkale et al., "A 4 GHz
Continuous-Time Delta-Sigma ADC With 70 dB DR and -74 dBFS THD in 125 MHz BW"
(section II-B), reduced to second order. The Gm-C integrator charges the total
capacitance of the summing node y, which holds the quantizer's input
capacitance, so the quantizer adds no parasitic pole. DAC2 steps y directly to
compensate half a period of loop delay.

    inp/inn ──R_in──┬── INT1 (active-RC, OTA) ── x1 ──┬── 1/3 ── GMC ──► y ──► QUANTIZER ──► d[2:0]
                    │                                  └──── C_A1 ─────► y     ▲      │
                    ▲                                         DAC2 (cap_cmim) ─┘      │
                    └──────────── DAC1 (3 PMOS current units, NRZ) ◄─────────────────┘

Every block is a hand-written SPICE subcircuit on the PDK's devices (ip/), and
every benches/ deck is plain ngspice. The clock, the references and the
10 uA bias current come from the testbench.

## 1 Results

RESULTS_TABLE

## 2 Blocks

The blocks and their files are listed below.

| File | Block |
|---|---|
| ip/ota.spice | two-stage Miller OTA, NMOS input, resistive CM sense |
| ip/int1.spice | first integrator, R_in 5 kOhm and C1 0.456 pF around the OTA |
| ip/gmc.spice | Gm-C second integrator, 1/3 divider, degenerated pair, folded output, CMFB, 3-bit bias trim |
| ip/sumnet.spice | feedforward capacitors C_A1 (0.72 pF a side) |
| ip/comparator.spice | preamplifier with reset, StrongARM, SR latch, retiming latch |
| ip/ladder.spice | 12-segment rppd threshold ladder |
| ip/dac2.spice | 3 x 98 fF loop-delay compensation DAC onto y |
| ip/qcore.spice | three comparators, ladder, DAC2 and clock buffers |
| ip/dac1.spice | three 33.3 uA PMOS units with cascoding steering switches |
| ip/bias.spice | mirror bank from IBIAS |
| ip/modulator.spice | the whole modulator |

## 3 Use

A fresh machine needs the tools listed below, which the CI script checks.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off |
| ngspice 45 and the IHP SG13G2 PDK under $PDK_ROOT | every bench |
| Python 3 with the packages of requirements.txt | measurements, plots, tests |

Two commands set the project up and exercise it:

    make setup test   # installs the Python packages and runs the measurement tests
    make sim          # runs the typical-corner loop and writes doc/loop_spectrum_tt.png

`make bench BENCH=ota CORNER=slow_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off, as CI does (.ci/run). Rows that are
not met yet, and parts not built yet, are listed in signoff/pending.

## 4 Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
