# EUCANS

EUCANS is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a
wearable biopotential chip. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices, samples at 1.024 MHz
with an oversampling ratio of 128 (a 4 kHz band), and takes a 0.5 V differential reference from outside, so
a full-scale input is 0.5 V peak differential. A production tester raises TM and reads PASS and DONE: the
self-test sequencer bist_seq resets both integrators, counts ones with a quarter of the sampling array on
+Vref and then on -Vref, and checks both counts against their windows.

The interstage coefficients and capacitors come from a multicriteria scaling tool, after E. Collard-Fréchette,
"Optimisation of the dynamic range of sigma-delta analog-to-digital converters" (M.Eng. thesis, in French,
École de technologie supérieure, 2012), section 3.6. It minimises mean integrator swing plus a weight times
total capacitance, under an SNR floor that counts each integrator's kT/C noise through its own noise
transfer function and the quantisation noise of its own loop simulation. The tool writes the unit counts
that both integrators use.

```
 VINP/VINN --> INT1 --x1--> INT2 --x2--> COMP --D--> DOUT ----------+
 (test mode:    ^  ^ OTA1    ^  OTA2      ^ StrongARM + SR latch     |
  1/4 of Cs1    |  +---------+------------+---- D (1-bit DAC, both)  |
  takes +-Vref) |            |                                       v
 CLK --> CLKGEN (ph1, ph1d, ph2, ph2d and complements) --> SWDEC --> switch controls
 IBIAS --> BIAS (cascode mirrors, VCMI = VCM/2)                      |
 TM, RSTN --> BIST_SEQ --> TE, TP, RST (to SWDEC), PASS, DONE <------+
```

Reset (RST, held while RSTN is low and for 4 cycles before each self-test polarity) shorts each OTA's
outputs and inputs together, ties both outputs to VCM and each CMFB control node to its bias, keeps the
summing nodes on VCMI and presets the comparator's latch to D = 1. The EUCANS datasheet has
the pins, timing and the whole table with margins.

## Results

Integrator 1 and the bias block are simulated as extracted from their layouts (capacitance only, fingers
joined), every other block as its schematic, and the model rows come from the real-number model with its
parameters from block benches at the same corner. Limits are the specification's. The margin is taken at
the worst corner. Open items, with their reasons, are in signoff/pending.

| Row | Limit | Worst figure | Worst corner | Margin | Figures at tt, ss_hot, ss_cold, ff_cold | Run |
|---|---|---|---|---|---|---|
| snr | at least 78 dB | 80.225 dB | ss_hot | 2.225 dB | 81.10, 80.225, 81.09, 80.84 | N, model |
| dr | at least 81 dB | 86.56 dB | ss_hot | 5.56 dB | 87.04, 86.56, 87.69, 87.31 | N, model |
| dr_stretch | at least 83 dB | 86.56 dB | ss_hot | 3.56 dB | as dr | N, model |
| snr_m2p5_stretch | at least 80 dB | 81.66 dB | ss_hot | 1.66 dB | 82.13, 81.66, 82.31, 82.98 | N, model |
| noise | at most 20 uVrms | 14.05 uVrms | ss_hot only | 5.95 uVrms | estimate, ss_hot only | N, noise |
| swing1 | at most 0.6 Vref | 0.469 Vref | ff_cold | 0.131 Vref | 0.469, 0.468, 0.468, 0.469 | N, swing |
| swing2 | at most 0.6 Vref | 0.214 Vref | ff_cold | 0.386 Vref | 0.205, 0.208, 0.209, 0.214 | N, swing |
| function | at most 3 counts | 1 count | every corner | 2 counts | 174 ones of 175 at each | N, swing |
| agreement | at most 10% | 1.06% | ff_cold | 8.94 points | 0.97, 0.82, 0.74, 1.06 | N, swing |
| selftest_pos | 77 to 83 | 80 | every corner | 3 counts | 80, 80, 80, 80 | N, selftest |
| selftest_neg | 45 to 51 | 47 | every corner | 2 counts | 47, 47, 47, 47 | N, selftest |
| selftest_pos_mismatch | 77 to 83 | 80 | every sample | 3 counts | samples 1 to 4 at tt: 80, 80, 80, 80 | N, selftest |
| selftest_neg_mismatch | 45 to 51 | 47 | every sample | 2 counts | samples 1 to 4 at tt: 47, 47, 47, 47 | N, selftest |
| transfer | at most 3 counts | 0 counts | tt only | 3 counts | 24, 48 and 72 ones | N, transfer |
| ota1_gain | at least 60 dB | 73.35 dB | ss_hot | 13.35 dB | 81.99, 73.35, 80.11, 83.85 | N, ota1 (both configurations) |
| supply | at most 250 uA | 100.7 uA | tt only | 149.3 uA | tt only | N, supply |
| stability_ota1 | at least 60 deg | 76.90 deg | ff_cold | 16.90 deg | 77.98, 79.53, 79.89, 76.90 | N, stability |
| stability_ota2 | at least 60 deg | 76.89 deg | ff_cold | 16.89 deg | 77.60, 78.19, 78.37, 76.89 | N, stability |
| stability_cmfb1 | at least 45 deg | 86.13 deg | ff_cold | 41.13 deg | 86.55, 87.96, 89.08, 86.13 | N, stability |
| stability_cmfb2 | at least 45 deg | 84.29 deg | ss_cold | 39.29 deg | 84.74, 84.77, 84.29, 85.14 | N, stability |
| startup | at most 30 mV | 12.71 mV | ff_cold | 17.29 mV | 5.12, 7.12, 10.59, 12.71 | N, startup |
| logic_bench | 0 failures | 0 | one run | 0 | | N, seqbench |
| logic_reset | 0 unknown outputs | 0 | one run | 0 | | N, seqbench |
| flow_violations | 0 | 0 | slow and fast | 0 | | N, flow |
| slack_slow | at least 0 ns | 0.270 ns | slow | 0.270 ns | hold; setup over 386 ns | N, flow |
| slack_fast | at least 0 ns | 0.114 ns | fast | 0.114 ns | hold; setup over 386 ns | N, flow |

The runs behind the table:

- N: the whole CI run (`taskset -c 0,1 bash .ci/run`, so on 2 of the 8 cores, clean clone, empty HOME,
  alone on the machine) of the commit with the clock breakpoints, trtol 60 and the 10 ns start-up step.
  The unit tests passed, and signoff/int1.toml (OTA1's gain in the drawn block, zero DRC errors, LVS match,
  layout fault caught) and signoff/eucans.toml (every row at every corner, the self-test in its four
  fixed-seed mismatch samples, three planted faults caught) both ended SIGNOFF PASS. The self-test runs are
  driven by bist_seq in Icarus through d_cosim, which raised PASS and DONE in every one.
- The self-test's reset releases in N: VCMI within 0.49 to 2.18 mV of 0.3 V at the corners and 1.93 to
  2.84 mV in the samples; both output common modes within 11.04 mV of VCM at ss_cold (integrator 1) and
  within 3.8 mV everywhere else.

The change from run K, the CI run before the whole-circuit cost was cut, in every transistor row that the
setting can move, against a tenth of the row's margin in run K. The model, noise, ota1 and stability rows
come from block benches that keep their own setting, and came out as in run K in every printed digit.

| Row | Run K | Run N | Change | A tenth of the margin |
|---|---|---|---|---|
| swing1 (worst, ff_cold) | 0.469 Vref | 0.469 Vref | under 0.001 Vref | 0.013 Vref |
| swing2 (worst) | 0.211 Vref at tt | 0.214 Vref at ff_cold (0.206 in run K) | +0.008 Vref at ff_cold | 0.039 Vref |
| function | 1 count at every corner | 1 count at every corner | none | |
| agreement (worst, ff_cold) | 1.06% | 1.06% | under 0.01 points | 0.89 points |
| selftest_pos and selftest_pos_mismatch | 80 everywhere | 80 everywhere | none | |
| selftest_neg and selftest_neg_mismatch | 47 everywhere | 47 everywhere | none | |
| transfer | 24, 48 and 72 ones | 24, 48 and 72 ones | none | |
| supply | 100.71 uA | 100.71 uA | under 0.01 uA | 14.9 uA |
| startup (worst, ff_cold) | 11.24 mV | 12.71 mV | +1.47 mV (ss_cold +0.31, tt +0.07, ss_hot -0.03) | 1.88 mV |
| planted OTA2 fault, startup | 378.4 to 494.1 mV | 378.8 to 494.2 mV | under 0.5 mV | caught at every corner |

The model's parameters come from its own block benches at each corner (ss_hot, the worst corner of the model
rows: OTA1 gain 73.4 dB, OTA2 gain 62.4 dB). The comparator noise is the scaling tool's 1 mV estimate, not a
measurement.

The planted faults, each a patch applied to a copy by the faults check of N, were all caught: bist_seq's
+Vref/4 window made one count short by logic_bench (132 failures); group A's bottom plate strapped to group
B in the layout script by LVS in signoff/int1.toml; the OTA1 tail slipped to a tenth by snr (73.96 to
76.54 dB at the four corners, worst at ss_hot, limit 78); and OTA2's CMFB references swapped by startup
(378.8 to 494.2 mV at the four corners, worst at ff_cold, limit 30).

The loop the scaling tool chose (`python3 -m eucans.scaling`, ideal loop and computed noise) against two
single-factor references: the conventional one of the reference thesis (section 3.6.3), which gives
integrator 2 the integrating capacitor of integrator 1, and one with the same coefficients whose two
integrators share the noise budget for the least capacitance at the same 83 dB floor.

| | Chosen | Conventional | Noise-sized |
|---|---|---|---|
| k1, k2, k3 | 1/7, 1/5, 2/35 | 0.145, 0.397, 0.115 | 0.145, 0.397, 0.115 |
| Cs1, Ci1 (pF) | 2.00, 14.01 | 1.79, 12.33 | 1.93, 13.28 |
| Cx2, Cr2, Ci2 (pF) | 0.35, 0.10, 1.75 | 4.90, 1.42, 12.33 | 0.31, 0.09, 0.78 |
| peak x1, x2 (Vref) | 0.493, 0.245 | 0.5, 0.5 | 0.5, 0.5 |
| mean swing (Vref) | 0.369 | 0.5 | 0.5 |
| SNR at -5 dBFS, 70 C | 83.06 dB | 82.99 dB | 83.00 dB |
| total capacitance, both halves | 36.4 pF | 65.5 pF | 32.8 pF |

Against the noise-sized reference the chosen design has 26% less mean swing for 11% more capacitance, so
here the technique buys swing, not capacitance.

## Simulation cost

The core is 337 transistors (sg13_lv) with integrator 1 and the bias block extracted (1,205 wiring
capacitors). Every run takes one solver setting from the configuration's [spice] options: Gear, reltol 1e-4,
abstol 10 pA, vntol 50 uV, a 1 Tohm shunt and the KLU solver with a lowered pivot threshold (pivrel 1e-5,
pivtol 1e-20); the noise decks go back to ngspice's own solver, which its noise analysis needs. The
whole-circuit decks add the bench fixture's own two settings: trtol 60 in place of 7, and a clock whose flat
vertices every 2 ns up to 23 ns after each edge are breakpoints, so that no long step crosses the phase
edges inside clkgen (Design failures, What the time-step stops are, and Whole-circuit cost cut by a third).
They take a 20 ns maximum step, the start-up deck 10 ns. Most of a cycle's time points sit within 25 ns of
a clock edge, and device evaluation takes 88% of the time.

CPU per cycle at tt, before (the setting of run K) and after, in paired runs on this machine, each alone on
it, one after the other (user CPU of ngspice, set-up included). The decks are the sign-off decks at tt; the
three long ones were cut to their first 40 cycles.

| Bench at tt | Cycles run | CPU before | CPU after | Per cycle before | Per cycle after | Change |
|---|---|---|---|---|---|---|
| supply | 24 (whole deck) | 137.3 s | 80.9 s | 5.72 s | 3.37 s | -41% |
| startup | 27 (whole deck) | 152.5 s | 86.4 s | 5.65 s | 3.20 s | -43% |
| selftest | first 40 of 267 | 277.2 s | 179.6 s | 6.93 s | 4.49 s | -35% |
| swing | first 40 of 204 | 247.9 s | 142.6 s | 6.20 s | 3.56 s | -42% |
| transfer | first 40 of 100, at +0.5 FS | 246.3 s | 131.0 s | 6.16 s | 3.27 s | -47% |

The whole-circuit runs of one sign-off run come to 3,384 cycles (eight self-test runs of 267, four swing runs
of 204, three transfer levels of 100, four start-up runs of 27 and one supply run of 24), and the faults
check adds four faulted start-up runs.

CI time: run N, the whole CI run of the commit with this setting on 2 of the 8 cores (`taskset -c 0,1 bash
.ci/run`, so signoff ran two jobs at a time; clean clone, empty HOME, alone on the machine), took 109.2
minutes and 3.58 hours of user CPU (make test: 6,550 s wall, 12,880 s user and 83 s system CPU, as .ci/run
printed them). That is under CI's 120 minutes but over the 100 minutes that the EUCANS architecture aims at
on 2 cores. The specification runs took 102 minutes of it, the eight self-test runs about 15.5 minutes each,
and the faults check 5.5. Before the cut, run K took 61.9 minutes on 8 cores
(clean clone, empty HOME, alone on the machine; 6.7 hours of user CPU), and runs J and L of the same work
64.2 and 64.1 minutes. Run I, the same work as run J, took 105.6 minutes and 11.8 hours of CPU on another
machine, so these figures depend on the machine as much as on the design. The budget is the EUCANS
architecture's 60 minutes on 8 cores and under 100 on 2; CI's limit is 120. The item is open in
signoff/pending, since run N missed the 2-core aim and no run on 8 cores has been made after the cut.

## Using it

Everything needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3
with the packages in requirements.txt.

```
make test            # netlists, layout, extraction, unit tests, the four sign-off runs, then signoff/pending (CI)
make sim             # the loop model at typical on its own defaults: SNR, dynamic range, build/sim/model_spectrum.png
make demo            # the whole modulator at tt on 60 cycles at +0.5 FS, build/demo/demo_tt.png
make layout          # integrators 1 and 2, the comparator and the bias block drawn by Magic into build/layout
make extracted       # their extraction, with each transistor's fingers joined into one device
make crossings       # the block benches at the crossings outside the sign-off corners (by hand, not in CI)
make layout-picture  # doc/int1_layout.png, doc/int2_layout.png and doc/comparator_layout.png from the GDS
```

`make test` is what CI runs (.ci/run installs the Python packages first). `signoff` is a required tool.
`make test` runs `signoff run -j $(nproc)` whole on each configuration: signoff/int1.toml, signoff/int2.toml
and signoff/comparator.toml (one drawn block each: DRC, LVS, extraction and the block's own row) and
signoff/eucans.toml (every row of the specification). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints after
the runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: ota1, ota2, comparator, clkgen, bias, swdec, tgate, tgate_x3, tgate_x4 |
| spice | int1, int2 and eucans_core above the leaves; capacitors.json, written by the scaling tool |
| layout | Magic Tcl scripts that draw integrators 1 and 2, the comparator and the bias block on the shared procedures of draw.tcl, the extraction configuration and the picture script |
| rtl | bist_seq, the real-number loop model (rtl/model) and the sequencer's testbenches (rtl/tb) |
| flow | bist_seq through the stock OpenROAD flow on ihp-sg13g2 |
| benches | sign-off decks and the bench fixture; benches/blocks holds each block's own bench, benches/model the model's block benches |
| crossings | configuration of the crossing runs |
| eucans | scaling tool, SNR script, count and wave measurements, the command benches (swing, transfer, stability, noise, model, seqbench, flow) and the plots |
| tests | unit tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review table, design failures, crossings |

![Integrator 1 as drawn](doc/int1_layout.png)

![Integrator 2 as drawn](doc/int2_layout.png)

![Comparator as drawn](doc/comparator_layout.png)
