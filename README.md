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

The table below gives every row of the specification with its worst figure and corner, from the CI run (.ci/run on a clean clone) of commit 2fd9083 (2026-12-19, 31 minutes on 8 cores, verdict SIGNOFF OPEN). Every transistor figure is from the schematic with estimated wire loads. No layout is drawn yet, so no row is extracted.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| decision_time | <= 1.1 ns | 0.907 ns | slow_cold | met on the schematic |
| threshold_error | <= 30 mV | 19.5 mV | tt, worst of 30 samples | met on the schematic |
| ota_ugf | >= 250 MHz | 508 MHz | slow_hot | met |
| ota_pm | >= 55 deg | 75.1 deg | slow_cold | met |
| ota_cm_pm | >= 45 deg | 49.9 deg | fast_hot | met |
| gm_cm_pm | >= 45 deg | 52.3 deg | fast_hot | met |
| psr | >= 40 dB | 40.07 dB | tt, worst of 30 samples | met |
| psr_stretch | >= 50 dB | 40.07 dB | tt, worst of 30 samples | missed (stretch, gates nothing) |
| sndr_typical | >= 40 dB | 47.9 dB | tt | met |
| sndr | >= 40 dB | 40.9 dB | slow_cold | met |
| power | <= 10 mW | 4.06 mW | tt | met |
| model_agreement | <= 5 dB | none | | pending, the model is not built |
| model_sndr | >= 46 dB | none | | pending, the model is not built |
| model_sndr_stretch | >= 50 dB | none | | not built (stretch) |
| decimator_bench | 0 mismatches | none | | pending, the decimator is not built |
| decimator_reset | 0 unknown outputs | none | | pending, the decimator is not built |
| flow_setup | >= 0 ns | none | | pending, the flow is not built |
| flow_hold | >= 0 ns | none | | pending, the flow is not built |
| flow_violations | 0 | none | | pending, the flow is not built |

The project adds two rows of its own, from the second reading of the plan (doc/design_review.rst), in the same run.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| sndr_lowrc_low_supply | >= 40 dB | 45.8 dB | fast_hot process, R and C, at 1.08 V | met |
| sndr_mismatch | >= 40 dB | 47.0 dB | tt, worst of 2 samples | met |

The loop bench prints more than its rows. Its figures at each corner, from the same run, are listed below (x1 and y are differential peaks, the delay is from the sampling edge to the DAC switching, in periods).

| Corner | SNDR | x1 peak | y peak | Loop delay | Power | CPU time |
|---|---|---|---|---|---|---|
| tt | 47.9 dB | 0.436 V | 0.418 V | 0.523 T | 4.06 mW | 18.1 min |
| slow_cold | 40.9 dB | 0.384 V | 0.392 V | 0.544 T | 3.05 mW | 19.0 min |
| slow_hot | 44.8 dB | 0.342 V | 0.363 V | 0.533 T | 3.22 mW | 19.6 min |
| fast_hot | 43.4 dB | 0.713 V | 0.568 V | 0.517 T | 5.15 mW | 19.4 min |
| fast_hot at 1.08 V | 45.8 dB | 0.678 V | 0.452 V | 0.528 T | 3.70 mW | 18.5 min |

The CPU time is the wall time of each single-threaded ngspice run while up to eight ran at once. The thresholds bench took 1.9 to 2.2 minutes a sample in the same run.

![Output spectrum at tt](doc/loop_spectrum_tt.png)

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

    make test   # installs the Python packages and runs the measurement tests
    make sim    # runs the typical-corner loop (about 22 minutes) and writes doc/loop_spectrum_tt.png

`make bench BENCH=ota CORNER=slow_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off, as CI does (.ci/run). Rows that are
not met yet, and parts not built yet, are listed in signoff/pending.

## 4 Documents

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
