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

The table below gives every row of the specification with its worst figure and corner, from the CI run (.ci/run on a clean clone beside shared/, empty HOME) of commit d5be57e (2026-12-21, 21 minutes on 8 cores and 123 CPU minutes). Both configurations end SIGNOFF PASS. The rows of signoff/iron_delta.toml are judged with the quantizer core extracted from its layout (three comparators, ladder, DAC2 and clock buffers), and every other block on its schematic, with estimated wire loads between blocks. signoff/qcore.toml judges the drawn core on its own: DRC, LVS, extraction and the decision time. The datasheet (doc/datasheet.rst) gives every row with its minimum, typical and maximum over the corners.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| decision_time | <= 1.1 ns | 0.846 ns | slow_cold | extracted | met (0.469 ns at tt, 0.810 ns at slow_hot, 0.349 ns at fast_hot) |
| threshold_error | <= 30 mV | 19.0 mV | tt, worst of 30 samples | extracted | met |
| ota_ugf | >= 250 MHz | 508 MHz | slow_hot | schematic | met |
| ota_pm | >= 55 deg | 75.1 deg | slow_cold | schematic | met |
| ota_cm_pm | >= 45 deg | 49.9 deg | fast_hot | schematic | met |
| gm_cm_pm | >= 45 deg | 51.2 deg | fast_hot | schematic, loaded by the extracted core | met |
| psr | >= 40 dB | 46.81 dB | tt, worst of 30 samples, DAC1 at code 011 | schematic | met |
| psr_stretch | >= 50 dB | 46.81 dB | tt, worst of 30 samples, DAC1 at code 011 | schematic | missed (stretch, gates nothing) |
| sndr_typical | >= 40 dB | 51.2 dB | tt | extracted core in the loop | met |
| sndr | >= 40 dB | 44.6 dB | slow_hot | extracted core in the loop | met (51.2 dB at tt, 50.5 dB at slow_cold, 54.8 dB at fast_hot) |
| power | <= 10 mW | 4.79 mW | tt | extracted core in the loop | met |
| model_agreement | <= 5 dB | 4.62 dB | fast_hot | model against the transistor loop | met (1.22 dB at tt, 2.75 dB at slow_cold, 1.85 dB at slow_hot) |
| model_sndr | >= 46 dB | 46.8 dB | slow_hot | model, worst of 8 draws | met |
| model_sndr_stretch | >= 50 dB | 46.8 dB | slow_hot | model, worst of 8 draws | missed (stretch, gates nothing) |
| decimator_bench | 0 mismatches | 0 | logic | Icarus, the model's bitstream | met |
| decimator_reset | 0 unknown outputs | 0 | logic | Icarus | met |
| flow_setup | >= 0 ns | 0.647 ns | slow and fast, 5% derate | routed decimator | met |
| flow_hold | >= 0 ns | 0.094 ns | slow and fast, 5% derate | routed decimator | met |
| flow_violations | 0 | 0 | | routed decimator | met |

The supply rejection is read with DAC1 held at code 011, one net unit, the static code nearest a zero input. At the full-scale codes 000 and 111 the three units follow the supply together, and the rejection falls below 40 dB at tt and at the slow corners (datasheet, section 4).

model_agreement compares one transistor record, at tone phase 0, with the mean of 32 model records. The loop bench reads x1 where DAC1 has switched (the instant of least integrator-fit residual, 0.63 to 0.72 T after the edge), the model switches DAC1 its own measured delay after d, and the transient carries the int1 block run's input-referred thermal noise as seeded PWL sources, as the model's records do (design notes, section 1.5). In the run above the transistor record lies 1.22 dB above the model's mean at tt, 2.75 dB above at slow_cold, 1.85 dB below at slow_hot and 4.62 dB above at fast_hot. A single 256-period record still scatters, because its noise sits mostly in bins 7 and 8: 400 model records a corner have a standard deviation of 2.3 to 2.9 dB, and 2.5% (slow_cold) to 9.7% (fast_hot) of them lie more than 5 dB from the mean of the first 32 (model/bench.py's records with the block runs of commit 0fc109e, scratch script). A loop that follows its model therefore misses this row in about one CI run in five, and a change of the netlist or of the bench moves the record. With DAC1's start-up servo and without the noise sources, slow_hot read 5.68 dB above the model (commit 0fc109e, design notes, section 1.5).

The decision time is met as extracted at every corner, within 7% of the schematic's (doc/design_notes.rst, section 1.9). Four planted faults are caught in the same run: the OTA's Miller capacitors cut to a quarter (ota_pm), the Gm-C's input divider at 2/3 instead of 1/3 (model_sndr), the decimator's two phases swapped (decimator_bench), and sn and sp of one comparator run side by side in Metal1 for 64 um (decision_time in signoff/qcore.toml). The project adds rows of its own, from the readings of the plan and of the first records (doc/design_review.rst), in the same run.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| sndr_lowrc_low_supply | >= 40 dB | 46.1 dB | fast_hot process, R and C, at 1.08 V | met |
| sndr_mismatch | >= 40 dB | 48.1 dB | tt, worst of 2 samples | met |
| sndr_mismatch_slow | >= 40 dB | 47.2 dB | slow_cold, worst of 2 samples | met |
| dac1_transition | <= 0.2% | 0.043% | slow_hot | met |
| dac1_transition_all | <= 0.2% | 0.051% | slow_hot | met |
| dac1_startup | <= 5% | 0.00046% | slow_hot | met |
| psr_corners | >= 40 dB | 43.84 dB | slow_hot, nominal, DAC1 at code 011 | met |

dac1_startup runs DAC1 with the bias block from a supply ramp of 10 ns and of 100 us from 0 V, and compares its full-scale current 2 us after the ramp with its operating point. The datasheet's start-up table (section 4) gives, from the same run, the time after each ramp at which it stays within 0.5%. The loop after a supply ramp is a make target outside CI (`make startup`). At slow_cold the record that starts 32 periods after a 10 ns ramp reads 48.85 dB against 40 dB, with a tone gain of -0.18 dB (on the netlist of commit e99fca2): an RC timer in DAC1 enables, for about 150 ns after a fast ramp, a boost that settles the units' gate, which the 10 uA reference alone brought within 1% only 0.71 to 1.05 us after the ramp (datasheet, section 3; design notes, section 1.4).

The loop bench prints more than its rows. Its figures at each corner, from the same run, are listed below (x1 and y are differential peaks, the loop delay is from the sampling edge to d and the x1 read is where the bench reads x1, both in periods, and the model column is the mean of 32 model records from the block runs that the loop bench makes at its corner).

| Corner | SNDR | Model mean | x1 peak | y peak | Loop delay | x1 read | Power |
|---|---|---|---|---|---|---|---|
| tt | 51.2 dB | 50.0 dB | 0.414 V | 0.421 V | 0.526 T | 0.656 T | 4.79 mW |
| slow_cold | 50.5 dB | 47.7 dB | 0.318 V | 0.396 V | 0.539 T | 0.709 T | 3.63 mW |
| slow_hot | 44.6 dB | 46.4 dB | 0.350 V | 0.356 V | 0.539 T | 0.719 T | 3.77 mW |
| fast_hot | 54.8 dB | 50.1 dB | 0.517 V | 0.491 V | 0.521 T | 0.631 T | 6.04 mW |

Two goals of the redrawn core are not met and stay in signoff/pending as the project's own. Four records at slow_hot that differ only in the tone's phase, read at the change of d and without the noise sources, gave a mean of 44.1 dB with the drawn core at commit e71283f (43.5 dB at commit fd63bd8) against 47.0 dB with the schematic core, and their worst reads 41.3 dB, where the goals were at most 1 dB of loss and 42 dB. Three recorded attempts on the layout read means of 42.6, 44.2 and 43.1 dB and were not kept, and four records resolve the mean only to about 2 dB (design notes, section 1.9). The long records of the model and the overload records are in the datasheet, section 4.

The run above took 21 minutes on 8 cores and 123 CPU minutes (bash's `times` at the end of .ci/run), within the 45 minutes and 200 CPU minutes that CI is meant to stay under. It was not run on 2 cores. The nine loop runs take most of it, because Magic extracts each finger of the core as its own device. The time of each bench in that run, read from its run folders (wall minutes of one run while the others shared the machine), is listed below.

| Bench | Runs | Minutes a run |
|---|---|---|
| loop (with its block runs) | 9 | 7.0 to 10.0 |
| quantizer, in each configuration | 4 | 2.6 to 3.1 |
| thresholds | 30 | 0.5 to 0.9 |
| model | 4 | 1.1 to 1.4 |
| flow | 1 | 1.5 |
| gmc | 4 | 0.4 to 0.8 |
| dac1 | 4 | 0.5 to 0.6 |
| startup | 4 | 0.5 |
| psr | 34 | under 0.1 |
| ota, decimator | 4, 1 | under 0.1 |

![Output spectrum at tt, CI run of commit d5be57e](doc/loop_spectrum_tt.png)

## 2 Blocks

The blocks and their files are listed below.

| File | Block |
|---|---|
| ip/ota.spice | two-stage Miller OTA, NMOS input, resistive CM sense |
| ip/int1.spice | first integrator, R_in 5 kOhm and C1 0.456 pF around the OTA |
| ip/gmc.spice | Gm-C second integrator, 1/3 divider, degenerated pair, folded output, CMFB, 3-bit bias trim |
| ip/sumnet.spice | feedforward capacitors C_A1 (0.72 pF a side) |
| ip/comparator.spice | preamplifier with reset, StrongARM, SR latch, retiming latch on its own clock stage (clkr) |
| ip/ladder.spice | 12-segment rppd threshold ladder |
| ip/dac2.spice | 3 x 98 fF loop-delay compensation DAC onto y |
| ip/qcore.spice | three comparators, ladder, DAC2 and clock buffers |
| ip/dac1.spice | three 33.3 uA PMOS units with static cascodes, full-swing switches and NOR-latch drivers, start-up path on the cascode bias, timer-released boost on the units' gate after a supply ramp |
| ip/bias.spice | mirror bank from IBIAS |
| ip/modulator.spice | the whole modulator |
| layout/qcore.py | the drawn quantizer core, hand placed from the PDK's PCells (three comparators, ladder, DAC2, clock buffers) |
| layout/wiring.py | the extracted core's wiring capacitance against its budgets |
| rtl/decimator.sv | polyphase sinc-cubed decimator by 4, d[2:0] captured on both edges of clk160, 9-bit words at 80 MS/s |
| flow/ | the decimator through the PDK's stock OpenROAD flow at 160 MHz, slow and fast corners, 5% derate |
| model/loop.py | state-space model of the loop, stepped exactly with the matrix exponential |
| model/blocks.py, benches/model/ | block runs that give the model its parameters at a corner |

The quantizer core is drawn by hand: every device sits at a coordinate of
the floorplan and every net is drawn as explicit segments (doc/design_notes.rst,
section 1.9). It takes 11,425 um2, passes DRC and LVS, and the modulator's
quantizer, thresholds, gmc and loop benches simulate it as extracted
(qcore's layout key in signoff/iron_delta.toml). Wire loads between the
blocks are estimates in ip/modulator.spice.

![The drawn quantizer core](doc/qcore_layout.png)

## 3 Use

A fresh machine needs the tools listed below, which the CI script checks.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off |
| ngspice 45 and the IHP SG13G2 PDK under $PDK_ROOT | every bench |
| KLayout's Python module ($PYTHON_EXE), Magic and Netgen | drawing the quantizer core, DRC, LVS and extraction |
| Icarus Verilog (iverilog, vvp) | the decimator's self-checking and reset benches |
| Yosys, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME | the decimator's flow |
| Python 3 with the packages of requirements.txt | measurements, plots, tests |

The make targets below set the project up and exercise it:

    make test     # installs the Python packages and runs the measurement tests
    make sim      # draws the core, runs the typical-corner loop once and writes doc/loop_spectrum_tt.png
    make layout   # draws build/layout/qcore.gds and writes doc/qcore_layout.png
    make qcore    # draws the core and runs signoff/qcore.toml (DRC, LVS, extracted decision time)
    make records  # model bench at every corner, then the long model records and their plots
    make overload # 1.2 FS burst for 1000 periods on transistors at tt, 88 CPU minutes with the first drawing of the core
    make startup  # the loop at slow_cold read 32 periods after a 10 ns supply ramp from 0 V, 5.5 minutes of wall time on one core with three other benches running, on the netlist of commit e99fca2
    make flow     # the decimator through the OpenROAD flow

`make sim` took 20 minutes of wall time and 19.7 CPU minutes on a fresh clone of commit d0c395f with an empty HOME (mostly the loop at tt), and it makes its plot whatever the rows read. `make bench BENCH=ota CORNER=slow_cold` runs one bench at one corner,
`make crossed` runs the short block benches at the crossed corners of
benches/crossed.toml (outside CI), and `make signoff` runs the modulator's
sign-off. CI (.ci/run) draws the core, runs both configurations and prints its CPU time. Rows
that are not met yet, and parts not built yet, are listed in signoff/pending.

## 4 Documents

- doc/datasheet.rst: the datasheet, with the results of every row over the corners, the model's figures, the trim table, power by block, loop stability, the noise estimate, the decimator's ports and the departures from the published loop. Its tables are generated by doc/datasheet.py from a sign-off run (`make datasheet RUN="..." RECORDS="..."` after `make records`).
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.rst: design failures met on the way, with cause and fix, the budgets not met, the loop's loss budget against an ideal loop, the crossed-corner runs and the loop bench's print step.
