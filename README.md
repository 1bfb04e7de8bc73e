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
| snr | at least 78 dB | 80.33 dB | ss_hot | 2.33 dB | 81.05, 80.33, 81.16, 80.80 | A, model |
| dr | at least 81 dB | 86.53 dB | ss_hot | 5.53 dB | 87.04, 86.53, 87.69, 87.26 | A, model |
| dr_stretch | at least 83 dB | 86.53 dB | ss_hot | 3.53 dB | as dr | A, model |
| snr_m2p5_stretch | at least 80 dB | 81.79 dB | ss_hot | 1.79 dB | 82.15, 81.79, 82.34, 82.87 | A, model |
| noise | at most 20 uVrms | 14.05 uVrms | ss_hot only | 5.95 uVrms | estimate, ss_hot only | A, noise |
| swing1 | at most 0.6 Vref | 0.469 Vref | ff_cold | 0.131 Vref | 0.469, 0.468, 0.468, 0.469 | A, swing |
| swing2 | at most 0.6 Vref | 0.211 Vref | tt | 0.389 Vref | 0.211, 0.208, 0.209, 0.206 | A, swing |
| function | at most 3 counts | 1 count | every corner | 2 counts | 174 ones of 175 at each | A, swing |
| agreement | at most 10% | 1.06% | ff_cold | 8.9 points | 0.97, 0.82, 0.74, 1.06 | A, swing |
| selftest_pos | 77 to 83 | 80 | tt, ss_hot, ff_cold alike | 3 counts | 80, 80, stopped, 80 with bist_seq; met at every corner in D | A, co-simulated; D |
| selftest_neg | 45 to 51 | 47 | tt, ss_hot, ff_cold alike | 2 counts | 47, 47, stopped, 47 with bist_seq; met at every corner in D | A, co-simulated; D |
| selftest_pos_mismatch | 77 to 83 | met in D | | | 4 fixed-seed samples at tt | D |
| selftest_neg_mismatch | 45 to 51 | met in D | | | 4 fixed-seed samples at tt | D |
| transfer | at most 3 counts | met in D | tt only | | 24, 48 and 72 ones expected | D |
| ota1_gain | at least 60 dB | 73.35 dB | ss_hot | 13.35 dB | 81.99, 73.35, 80.11, 83.85 | C, and B |
| supply | at most 250 uA | 100.7 uA | tt only | 149.3 uA | tt only | B |
| stability_ota1 | at least 60 deg | 76.90 deg | ff_cold | 16.90 deg | 77.98, 79.53, 79.89, 76.90 | B |
| stability_ota2 | at least 60 deg | 76.89 deg | ff_cold | 16.89 deg | 77.60, 78.19, 78.37, 76.89 | B |
| stability_cmfb1 | at least 45 deg | 86.13 deg | ff_cold | 41.13 deg | 86.55, 87.96, 89.08, 86.13 | B |
| stability_cmfb2 | at least 45 deg | 84.29 deg | ss_cold | 39.29 deg | 84.74, 84.77, 84.29, 85.14 | B |
| startup | at most 30 mV | 11.24 mV | ff_cold | 18.76 mV | 5.05, 7.12, 10.28, 11.24 | B |
| logic_bench | 0 failures | 0 | one corner | 0 | 249,544 checks | F, seqbench |
| logic_reset | 0 unknown outputs | 0 | one corner | 0 | 1,560 checks | F, seqbench |
| flow_violations | 0 | 0 | slow and fast | 0 | route DRC 0, antenna nets 0 | F, flow |
| slack_slow | at least 0 ns | 0.270 ns | slow | 0.270 ns | hold; setup 386.29 ns | F, flow |
| slack_fast | at least 0 ns | 0.114 ns | fast | 0.114 ns | hold; setup 386.87 ns | F, flow |

The runs behind the table:

- A: the whole CI run of this landing's sign-off configuration on a clean clone (`.ci/run`, commit d9fe36f,
  in which the self-test bench was still the co-simulated one). It did not finish in the session: it was
  ended after 87 minutes, when the model, noise and swing benches had finished at every corner and the
  co-simulated self-test at tt, ss_hot and ff_cold (80 and 47 ones, PASS and DONE high at each), while its
  self-test at ss_cold had stopped with a time-step error (Design failures, Co-simulated self-test stopped at ss_cold). signoff/int1.toml
  ran whole in the same CI and ended SIGNOFF PASS, and the 189 unit tests passed.
- B: `signoff sim signoff/eucans.toml stability ota1 supply startup --samples 0` on the same commit, while
  A was running.
- C: signoff/int1.toml in run A (SIGNOFF PASS): OTA1's gain in the drawn block, with zero DRC errors and an
  LVS match of integrator 1 and the bias block, and the planted layout fault caught.
- D: the whole CI run of the previous landing (commit 9b6b846, CI passed in 78 minutes). Its self-test,
  mismatch and transfer decks are the ones in signoff/eucans.toml now, unchanged, but its figures were not
  kept; every row above was met there.
- E: `signoff sim` of the co-simulated self-test at tt (bist_seq in Icarus through d_cosim, no mismatch
  samples): 80 and 47 ones, PASS and DONE high, VCMI within 0.6 and 2.1 mV of 0.3 V and both output common
  modes within 1.6 mV of VCM at the two reset releases. The count of 47 is one under the ideal 48, because
  the ideal loop ties on its 128th decision.
- F: `signoff sim signoff/eucans.toml seqbench` and `... flow` on the same commit. Both slack figures are hold
  slack with the 5% derate; setup has over 386 ns at the 976.6 ns clock.

The model's parameters at ss_hot, from its own block benches in run A: OTA1 gain 73.4 dB, OTA1 output range
1.18 Vref, OTA1 noise 7.8 uVrms in band and 7.5 uVrms folded, settling error under 1e-5 (the simulation's
floor), comparator offset 0 within the ramp's 31 uV step (no mismatch at the corners). The comparator noise
is the scaling tool's 1 mV estimate, not a measurement.

The planted faults: OTA2's CMFB references swapped (caught by startup in D), the OTA1 tail narrowed in
schematic and layout together (caught by snr: 65.2 dB at tt in a copy of the tree, model bench), group A's
bottom plate strapped to group B in the layout script (caught by LVS in C), and bist_seq's +Vref/4 window
made one count short (caught by seqbench: 132 failures in a copy of the tree).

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

The core is about 280 transistors with integrator 1 and the bias block extracted (1,205 wiring capacitors).
Alone on the machine of this session, a 24-cycle supply run took 265 s of CPU at tt (11.0 s a cycle) and
268 s at ss_hot (11.2 s a cycle), with the solver setting of every whole-circuit run (Gear, reltol 1e-4,
abstol 10 pA, vntol 50 uV, a 1 Tohm shunt and a 5 ns maximum step). With eight runs at once each run is
slower: a 204-cycle swing run with its model part took about 50 minutes of CPU in run A, and the co-simulated
self-test 61.6 minutes at tt (267 cycles). Device evaluation takes about 80% of the time (ngspice
accounting of a 6-cycle copy). This is well above the 3 s a cycle of the EUCANS architecture's budget.

The whole CI run of the previous landing took 78 minutes on 8 cores (4,680 s, clean clone), over the
60 minutes allowed. This session's machine ran the core about 1.5 times slower (a swing run took about 50
minutes of CPU against 29 to 33 before), and run A had not finished after 87 minutes, with the transfer run
and the four mismatch samples still going. On a machine as slow as this one a whole run would take about
130 minutes, over the 120-minute limit of CI. The attempts at the budget are in Design failures (Sign-off run
over its time budget), and the item is open in signoff/pending.

## Using it

Everything needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3
with the packages in requirements.txt.

```
make test            # netlists, layout, extraction, unit tests, both sign-off runs, then signoff/pending (CI)
make sim             # the loop model at typical on its own defaults: SNR, dynamic range, build/sim/model_spectrum.png
make demo            # the whole modulator at tt on 60 cycles at +0.5 FS, build/demo/demo_tt.png
make layout          # integrator 1 and the bias block drawn by Magic into build/layout
make extracted       # their extraction, with each transistor's fingers joined into one device
make crossings       # the block benches at the crossings outside the sign-off corners (by hand, not in CI)
make layout-picture  # doc/int1_layout.png from the GDS
```

`make test` is what CI runs (.ci/run installs the Python packages first). `signoff` is a required tool.
`make test` runs `signoff run -j $(nproc)` whole on signoff/int1.toml (the drawn integrator 1: DRC, LVS,
extraction and OTA1's gain in it) and on signoff/eucans.toml (every row of the specification), and only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which `make test` prints after the runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: ota1, ota2, comparator, clkgen, bias, swdec, tgate, tgate_x3, tgate_x4 |
| spice | int1, int2 and eucans_core above the leaves; capacitors.json, written by the scaling tool |
| layout | Magic Tcl scripts that draw integrator 1 and the bias block, the extraction configuration and the picture script |
| rtl | bist_seq, the real-number loop model (rtl/model) and the sequencer's testbenches (rtl/tb) |
| flow | bist_seq through the stock OpenROAD flow on ihp-sg13g2 |
| benches | sign-off decks and the bench fixture; benches/blocks holds each block's own bench, benches/model the model's block benches |
| crossings | configuration of the crossing runs |
| eucans | scaling tool, SNR script, count and wave measurements, the command benches (swing, transfer, stability, noise, model, seqbench, flow) and the plots |
| tests | unit tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review table, design failures, crossings |

![Integrator 1 as drawn](doc/int1_layout.png)
