# EUCANS

EUCANS is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a
wearable biopotential chip. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices, samples at 1.024 MHz
with an oversampling ratio of 128 (a 4 kHz band), and takes a 0.5 V differential reference from outside, so
a full-scale input is 0.5 V peak differential. A production tester raises TM and reads PASS and DONE: the
self-test sequencer bist_seq resets both integrators, counts ones with a quarter of the sampling array on
+Vref and then on -Vref, and checks both counts against their windows. A decimation filter in
SystemVerilog turns DOUT into 24-bit PCM words in one of three band modes at the same clock: 4 kHz (OSR 128,
words at 16 kS/s), 2 kHz (OSR 256, 8 kS/s) and 1 kHz (OSR 512, 4 kS/s).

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
 MODE, RSTN --> DECIMATOR (CIC, FIR) <-- DOUT, on the falling CLK edge
                    +--> WORD[23:0], VALID, SETTLING
```

Reset (RST, held while RSTN is low and for 4 cycles before each self-test polarity) shorts each OTA's
outputs and inputs together, ties both outputs to VCM and each CMFB control node to its bias, keeps the
summing nodes on VCMI and presets the comparator's latch to D = 1. The EUCANS datasheet has
the pins, timing and the whole table with margins, and the decimation filter's modes, word format, delays
and response.

## Results

Integrators 1 and 2, the comparator and the bias block are simulated as extracted from their layouts
(capacitance only, fingers joined). The clock generator, the switch decoder and the DOUT buffer are not drawn
yet and run as their schematics with estimated wire loads, which is why signoff notes every transistor row
as met on the schematic. The Source column says what each figure comes from: the real-number model (its
parameters from block benches on the extracted blocks at the same corner), a transistor bench on the
extracted blocks, or the schematic. Limits are the specification's. The margin is taken at the worst corner.
Open items, with their reasons, are in signoff/pending.

| Row | Limit | Worst figure | Worst corner | Margin | Figures at tt, ss_hot, ss_cold, ff_cold | Source | Run |
|---|---|---|---|---|---|---|---|
| snr | at least 78 dB | 80.46 dB | ss_hot | 2.46 dB | 80.74, 80.46, 81.34, 81.12 | model | R, model |
| dr | at least 81 dB | 86.70 dB | ss_hot | 5.70 dB | 86.99, 86.70, 87.48, 87.44 | model | R, model |
| dr_stretch | at least 83 dB | 86.70 dB | ss_hot | 3.70 dB | as dr | model | R, model |
| snr_m2p5_stretch | at least 80 dB | 81.72 dB | ss_hot | 1.72 dB | 82.34, 81.72, 82.12, 82.65 | model | R, model |
| noise | at most 20 uVrms | 14.05 uVrms | ss_hot only | 5.95 uVrms | estimate, ss_hot only | extracted integrator 1 | R, noise |
| swing1 | at most 0.6 Vref | 0.469 Vref | ff_cold | 0.131 Vref | 0.469, 0.468, 0.468, 0.469 | extracted | R, swing |
| swing2 | at most 0.6 Vref | 0.218 Vref | ff_cold | 0.382 Vref | 0.217, 0.215, 0.215, 0.218 | extracted | R, swing |
| function | at most 3 counts | 1 count | every corner | 2 counts | 174 ones of 175 at each | extracted | R, swing |
| agreement | at most 10% | 1.06% | ff_cold | 8.94 points | 0.97, 0.82, 0.74, 1.06 | model against extracted | R, swing |
| selftest_pos | 77 to 83 | 81 | tt, ss_hot, ff_cold | 2 counts | 81, 81, 80, 81 | extracted | R, selftest |
| selftest_neg | 45 to 51 | 47 | tt, ss_cold, ff_cold | 2 counts | 47, 48, 47, 47 | extracted | R, selftest |
| selftest_pos_mismatch | 77 to 83 | 81 | sample 2 | 2 counts | samples 1 to 4 at tt: 80, 81, 80, 80 | extracted | R, selftest |
| selftest_neg_mismatch | 45 to 51 | 47 | samples 1 and 3 | 2 counts | samples 1 to 4 at tt: 47, 48, 47, 48 | extracted | R, selftest |
| transfer | at most 3 counts | 1 count | tt only | 2 counts | 25, 48 and 72 ones | extracted | R, transfer |
| ota1_gain | at least 60 dB | 73.35 dB | ss_hot | 13.35 dB | 81.99, 73.35, 80.11, 83.85 | extracted integrator 1 | R, ota1 (eucans and int1 configurations) |
| supply | at most 250 uA | 101.9 uA | tt only | 148.1 uA | tt only | extracted | R, supply |
| stability_ota1 | at least 60 deg | 79.11 deg | ff_cold | 19.11 deg | 79.97, 81.29, 81.95, 79.11 | extracted integrator 1 | R, stability |
| stability_ota2 | at least 60 deg | 81.69 deg | ff_cold | 21.69 deg | 81.89, 82.04, 82.36, 81.69 | extracted integrator 2 | R, stability |
| stability_cmfb1 | at least 45 deg | 88.60 deg | ff_cold | 43.60 deg | 88.77, 89.75, 90.07, 88.60 | extracted integrator 1 | R, stability |
| stability_cmfb2 | at least 45 deg | 88.86 deg | ss_cold | 43.86 deg | 88.91, 89.09, 88.86, 89.14 | extracted integrator 2 | R, stability |
| startup | at most 30 mV | 10.12 mV | ss_cold | 19.88 mV | 4.21, 6.84, 10.12, 6.46 | extracted | R, startup |
| logic_bench | 0 failures | 0 | one run | 0 | | RTL | R, seqbench |
| logic_reset | 0 unknown outputs | 0 | one run | 0 | | RTL | R, seqbench |
| flow_violations | 0 | 0 | slow and fast | 0 | | flow | R, flow |
| slack_slow | at least 0 ns | 0.270 ns | slow | 0.270 ns | hold; setup over 386 ns | flow | R, flow |
| slack_fast | at least 0 ns | 0.114 ns | fast | 0.114 ns | hold; setup over 386 ns | flow | R, flow |

The stability bench breaks each loop inside the integrator netlist that it is given (the extracted
integrators for the rows above) and again inside the schematics, which it prints beside. On the schematics
the phase margins are lower, because the extracted wiring loads the outputs and lowers each loop's unity-gain
frequency (OTA1 in phase 1 at tt: 11.9 MHz extracted, 15.3 MHz on the schematic): OTA1 77.53, 79.16, 79.56 and
76.39 deg, OTA2 74.72, 75.58, 75.85 and 73.70 deg, OTA1's CMFB 85.53, 87.25, 88.71 and 84.92 deg and OTA2's
CMFB 80.25, 80.47, 79.80 and 80.47 deg at tt, ss_hot, ss_cold and ff_cold. The integrator 2 schematic no
longer carries estimated wire loads, so its figures are lower than those of run N (76.89 deg at ff_cold).

Rows of the project's own, in the same configuration:

| Row | Limit | Worst figure | Worst corner | Figures at tt, ss_hot, ss_cold, ff_cold | Source | Run |
|---|---|---|---|---|---|---|
| release_early | 0 releases | 0 | every corner | 0, 0, 0, 0 | schematic clkgen and swdec | R, release |
| release_delay | at most 3 ns | 0.890 ns | ss_cold | 0.536, 0.879, 0.890, 0.356 | schematic clkgen and swdec | R, release |
| first_decisions | 0 decisions | 0 | tt only | 0 at tt (0 at the other corners too) | model against extracted | R, selftest |
| decimator_words | 0 words | 0 | every corner | 0, 0, 0, 0 (7 words compared in each run) | filter in Icarus on the extracted core's DOUT | R, selftest |
| decimator_words_mismatch | 0 words | 0 | every sample | samples 1 to 4 at tt: 0, 0, 0, 0 | filter in Icarus on the extracted core's DOUT | R, selftest |
| decimator_snr_loss | at most 0.3 dB | 0.029 dB | ff_cold | -0.0002, -0.0003, 0.003, 0.029 | model through the filter's reference | R, model |
| decimator_rounding | at most 0.1 dB | 0.002 dB | ff_cold | 0.0009, -0.0001, 0.0002, 0.0017 | model through the filter's reference | R, model |
| decimator_ripple | at most 0.05 dB | 0.0032 dB | OSR 512 | 0.0024, 0.0031 and 0.0032 dB at OSR 128, 256 and 512 | RTL coefficients | R, response |
| decimator_attenuation | at least 90 dB | 93.89 dB | OSR 128 | 93.89, 94.04 and 94.08 dB at OSR 128, 256 and 512 | RTL coefficients | R, response |
| decimator_failures | 0 | 0 | one run | 383, 191 and 95 words compared at OSR 128, 256 and 512 | RTL | R, decimator |
| decimator_reset | 0 unknown outputs | 0 | one run | 30,683 checks in the reset test | RTL | R, decimator |
| decimator_flow_violations | 0 | 0 | slow and fast | | flow | R, decimator_flow |
| decimator_slack_slow | at least 0 ns | 0.280 ns | slow | hold; setup 385.5 ns, recovery 971.4 ns, removal 0.82 ns | flow | R, decimator_flow |
| decimator_slack_fast | at least 0 ns | 0.119 ns | fast | hold; setup 386.5 ns, recovery 973.8 ns, removal 0.31 ns | flow | R, decimator_flow |

The release bench drops RST 0.2, 1, 3, 6 and 20 ns after CLK falls and counts every release where rsti
falls before the next rising ph1, and times the latest fall after it. On the decoder before the phase-2
latch was added, the 0.2, 1 and 3 ns edges released about 495 ns early at tt.

Each drawn block has a configuration of its own, with its DRC (zero errors), LVS (match) and one row on the
block alone, simulated extracted (each integrator with the extracted bias block):

| Configuration | Row | Limit | Figures at tt, ss_hot, ss_cold, ff_cold | Worst | Area | Wiring | Run |
|---|---|---|---|---|---|---|---|
| int1 | ota1_gain (locked) | at least 60 dB | 81.99, 73.35, 80.11, 83.85 dB | 73.35 dB | 117,681 um2 | 4,590 fF | R |
| int2 | ota2_gain | at least 50 dB | 75.39, 62.35, 69.16, 77.43 dB | 62.35 dB | 32,605 um2 | 1,916 fF | R |
| comparator | decision_time | at most 50 ns | 2.41, 3.94, 4.21, 1.64 ns | 4.21 ns | 3,780 um2 | 335 fF | R |

The comparator's figure is the slower of the two signs of a 1 mV input, from the rising ph1 to D at half
supply, with the DOUT buffer, the d wire and the switch decoder's inputs as its load.

The runs behind the tables:

- R: the whole CI run (`bash .ci/run` on a clean clone, empty HOME, alone on the 8-core machine) of the
  commit that added the decimation filter. The unit tests (310) passed, and signoff/int1.toml,
  signoff/int2.toml, signoff/comparator.toml and signoff/eucans.toml (every row at every corner, the
  self-test in its four fixed-seed mismatch samples, four planted faults caught) ended SIGNOFF PASS. The
  self-test runs are driven by bist_seq in Icarus through d_cosim, which raised PASS and DONE in every one,
  with the decimation filter beside it in each mode. Every transistor figure, the drawn blocks' own rows and
  the stability bench's schematic figures came out as in run P to the printed digit. The model rows moved,
  because each model record now starts 4,096 cycles after reset rather than 1,024, so that the filter's
  slowest mode settles on the decisions before the record: snr 80.46 dB at ss_hot against 80.69 dB in P,
  with the seeded noise meeting another stretch of decisions.
- P: the CI run of the commit that drew integrator 2 and the comparator, with the model's OTA2 gain deck
  mended. Run O, of the commit before that mend, gave the same figures in every row but the model's.
- The self-test's reset releases in R (as in P): VCMI within 0.74 to 1.41 mV of 0.3 V at the corners and
  0.83 to 1.39 mV in the samples; both output common modes within 11.13 mV of VCM at ss_cold (integrator 1)
  and within 3.92 mV everywhere else.

The change from run N, the CI run before integrator 2 and the comparator were drawn and RST was re-timed,
in every transistor row, against a tenth of the row's margin in run N:

| Row | Run N | Run P | Change | A tenth of the margin |
|---|---|---|---|---|
| swing1 (worst, ff_cold) | 0.469 Vref | 0.469 Vref | under 0.001 Vref | 0.013 Vref |
| swing2 (worst, ff_cold) | 0.214 Vref | 0.218 Vref | +0.004 Vref | 0.039 Vref |
| function | 1 count at every corner | 1 count at every corner | none | |
| agreement (worst, ff_cold) | 1.06% | 1.06% | under 0.01 points | 0.89 points |
| selftest_pos and selftest_pos_mismatch | 80 everywhere | 81 but at ss_cold and in samples 1, 3 and 4 (80) | +1 count | |
| selftest_neg and selftest_neg_mismatch | 47 everywhere | 47, or 48 at ss_hot and in samples 2 and 4 | up to +1 count | |
| transfer | 24, 48 and 72 ones | 25, 48 and 72 ones | 1 count at -0.5 FS | |
| supply | 100.71 uA | 101.94 uA | +1.23 uA | 14.9 uA |
| startup (worst) | 12.71 mV at ff_cold | 10.12 mV at ss_cold | -2.59 mV | 1.73 mV |
| planted OTA2 fault, startup | 378.8 to 494.2 mV | 469.6 to 537.3 mV | lowest +90.8 mV, highest +43.1 mV | caught at every corner |

The self-test counts moved for two reasons. The release now comes one rising ph1 later, so the count takes
v[0..127] with the preset first decision, whose ideal counts are 80 and 48 for both ways that the exact ties
of the ideal loop can break. The drawn integrator 1 then adds wiring between group A's bottom-plate routes and
the top plates, which makes the test charge about 4% larger than Vref/4 (pending, int1_group_a_wiring), and
so gives 81 and 47 at tt. In supply runs at tt with one block drawn at a time, the extracted integrator 2
added 0.95 uA and the extracted comparator 0.26 uA. Why the -0.5 FS transfer level moved by one count was
not traced, since the release, the test share and three extracted blocks changed together.

The model's parameters come from its own block benches at each corner (ss_hot, the worst corner of the model
rows: OTA1 gain 73.4 dB, OTA2 gain 62.4 dB). In run O the model's OTA2 gain bench still joined its DC paths
through inductors and read 63.29 dB at ss_cold, where the drawn block's own bench and runs P and R read 69.16 dB
(Design failures, Model's OTA2 gain at ss_cold read 6 dB low). The comparator noise is the scaling tool's 1 mV
estimate, not a measurement.

The planted faults, each a patch applied to a copy by the faults check of R, were all caught: bist_seq's
+Vref/4 window made one count short by logic_bench (132 failures); the decimation filter's CIC registers one
bit too narrow by decimator_failures (26 failures, all at OSR 512, where a full-scale positive stream
overflows them); group A's bottom plate strapped to group B in integrator 1's layout script by LVS in
signoff/int1.toml; set and clr crossed at the comparator's SR latch in its layout script by LVS in
signoff/comparator.toml; the OTA1 tail slipped to a tenth by snr (74.06 to 76.40 dB at the four corners,
worst at ss_hot, limit 78); and OTA2's CMFB references swapped in integrator 2's layout script and schematic
by startup (469.6 to 537.3 mV at the four corners, worst at ff_cold, limit 30).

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

The core is 345 transistors (sg13_lv) with integrators 1 and 2, the comparator and the bias block
extracted (1,205, 1,000, 130 and 237 wiring capacitors). Every run takes one solver setting from the configuration's [spice] options: Gear, reltol 1e-4,
abstol 10 pA, vntol 50 uV, a 1 Tohm shunt and the KLU solver with a lowered pivot threshold (pivrel 1e-5,
pivtol 1e-20); the noise decks go back to ngspice's own solver, which its noise analysis needs. The
whole-circuit decks add the bench fixture's own two settings: trtol 60 in place of 7, and a clock whose flat
vertices every 2 ns up to 23 ns after each edge are breakpoints, so that no long step crosses the phase
edges inside clkgen (Design failures, What the time-step stops are, and Whole-circuit cost cut by a third).
They take a 20 ns maximum step, the start-up deck 10 ns. Most of a cycle's time points sit within 25 ns of
a clock edge, and device evaluation takes 88% of the time.

CPU per cycle at tt, before the cost cut (the setting of run K) and after it, in paired runs on one machine, each alone on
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

Drawing integrator 2 and the comparator held that cost. Paired runs of the supply deck at tt, each alone
on the machine and in turn, ran one generated deck twice over: with integrator 2 and the comparator
extracted, and with their schematics in place of the extraction (integrator 1 and the bias block extracted
in both). Merging extracted capacitors that join the same two nets would have changed nothing, because
Magic writes one capacitor for each pair of nets.

| Supply deck at tt, 24 cycles | First pair | Second pair | Mean | Per cycle |
|---|---|---|---|---|
| integrator 2 and comparator as schematics | 74.82 s | 69.62 s | 72.22 s | 3.01 s |
| integrator 2 and comparator extracted | 75.01 s | 70.50 s | 72.76 s | 3.03 s |

That is 0.7% more CPU, within the spread between the two pairs (Design failures, Whole-circuit cost with
integrator 2 and the comparator drawn).

CI time: run R, `.ci/run` on a clean clone of the commit that added the decimation filter, on the 8-core
machine of run Q, empty HOME and alone on it, took 40.3 minutes and 4.04 hours of user CPU (make test:
2,420 s wall, 14,556 s user and 151 s system CPU); its specification runs took 35.8 minutes and the faults
check 2.8. The filter's own benches ran 513 s in all, each on one core (its flow 503 s, its logic bench 9 s,
the response bench 1 s), with 9 s more for its planted fault, and the flow, the last job to end, finished 52 s after the last self-test run, which
is all the wall time that the filter put on the critical path. The self-test deck with the three filters in
d_cosim took 802 and 818 s of user CPU at tt against 862 s without them, one run at a time while other work
shared the machine, with the same 97,776 time points and the same waveforms. The rest of the 10.3 minutes between runs Q and R on one machine sits in benches whose decks did
not change (the four swing runs took 743 to 815 s, the self-test runs 1,094 to 1,276 s); run Q's own
per-bench times were not kept, so that part is not traced further. Run S, `.ci/run` on a clean clone of the review
commit after R (helpers shared, behaviour unchanged) on the same machine, gave every sign-off figure of R and
took 36.4 minutes (2,186 s wall, 13,441 s user CPU), 3.9 minutes less than R for the same work. Run T,
`.ci/run` on a clean clone of the commit that mended the datasheet's Reset and Clocking sections after S
(documents only), empty HOME and alone on an 8-core machine, gave every sign-off figure of R and
took 41.5 minutes and 4.60 hours of user CPU (make test: 2,491 s wall, 16,564 s user and 88 s system CPU;
specification runs 36.2 minutes, faults check 3.4), 5.1 minutes more than S for the same work, so runs of one
work on 8-core machines here spread by at least that much. Run U, `.ci/run` on a clean clone of the commit after T
(a pending reason reworded, a datasheet line rewrapped) on the same machine, gave the same four values.csv
files as T and took 42.8 minutes (2,567 s wall, 17,289 s user CPU). Run Q, `.ci/run` on a clean clone of the last commit of the work before (the comparator's narrow fingers on the
shared wiring procedure, its GDS unchanged), on the machine of run R, empty HOME and alone on it, took 30.0 minutes
and 3.27 hours of user CPU (make test: 1,799 s wall, 11,787 s user and 92 s system CPU); every row's worst
figure in its four sign-off tables equals run P's. Run P, the whole CI run on 8 cores (clean clone, empty HOME, alone on the machine) of the commit
that drew integrator 2 and the comparator, took 42.6 minutes and 4.56 hours of user CPU (make test:
2,553 s wall, 16,409 s user and 115 s system CPU, as .ci/run printed them). Its specification runs took 36.4
minutes and the faults check 3.6. Run O, the same work but for one block bench's deck, took 39.3 minutes and
4.32 hours (2,358 s wall, 15,540 s user CPU); runs K and L of one same work differed by 2.2 minutes on one
machine. All four are inside the EUCANS architecture's budget of 60 minutes on 8 cores; Q is at its 30-minute
aim, O, P and R over it. Run N, the CI run just after the cost cut, took 109.2 minutes and 3.58 hours of
user CPU on 2 of the 8 cores (`taskset -c 0,1 bash .ci/run`), over the 100 minutes aimed at on 2 cores, and
no 2-core run has been made since integrator 2 and the comparator were drawn. Before the cut, run K took
61.9 minutes on 8 cores (6.7 hours of user CPU), and runs J and L of the same work 64.2 and 64.1 minutes. Run
I, the same work as run J, took 105.6 minutes and 11.8 hours of CPU on another machine, so these figures
depend on the machine as much as on the design. CI's limit is 120 minutes. The item is open in
signoff/pending.

## Using it

Everything needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3
with the packages in requirements.txt.

```
make test            # netlists, layout, extraction, unit tests, the four sign-off runs, then signoff/pending (CI)
make sim             # the loop model at typical on its own defaults: SNR, dynamic range, the SNR of the filter's
                     # words in each mode, build/sim/model_spectrum.png and build/sim/word_spectrum.png
make demo            # the whole modulator at tt on 60 cycles at +0.5 FS, build/demo/demo_tt.png
make layout          # integrators 1 and 2, the comparator and the bias block drawn by Magic into build/layout
make extracted       # their extraction, with each transistor's fingers joined into one device
make crossings       # the block benches at the crossings outside the sign-off corners (by hand, not in CI)
make layout-picture  # doc/int1_layout.png, doc/int2_layout.png and doc/comparator_layout.png from the GDS
make decimator-picture  # doc/decimator_response.png from the decimation filter's coefficients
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
| rtl | bist_seq, the decimation filter and its coefficient table, the real-number loop model (rtl/model) and the testbenches of the sequencer and the filter (rtl/tb) |
| flow | bist_seq and the decimation filter (flow/decimator) through the stock OpenROAD flow on ihp-sg13g2 |
| benches | sign-off decks and the bench fixture; benches/blocks holds each block's own bench, benches/model the model's block benches |
| crossings | configuration of the crossing runs |
| eucans | scaling tool, SNR script, count and wave measurements, the decimation filter's design and bit-exact reference, the command benches (swing, transfer, stability, noise, model, seqbench, decibench, flow) and the plots |
| tests | unit tests; tests/cases holds inputs we wrote, tests/faults the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review table, design failures, crossings |

![Integrator 1 as drawn](doc/int1_layout.png)

![Integrator 2 as drawn](doc/int2_layout.png)

![Comparator as drawn](doc/comparator_layout.png)
