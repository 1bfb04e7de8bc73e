# EUCANS

EUCANS is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a
wearable biopotential chip. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices, samples at 1.024 MHz
with an oversampling ratio of 128 (a 4 kHz band), and takes a 0.5 V differential reference from outside, so
a full-scale input is 0.5 V peak differential. A production tester runs its built-in self-test, which
resets both integrators and counts ones with a quarter of the sampling array on +Vref and then on -Vref.

The interstage coefficients and capacitors come from a multicriteria scaling tool, after E. Collard-Fréchette,
"Optimisation of the dynamic range of sigma-delta analog-to-digital converters" (M.Eng. thesis, in French,
École de technologie supérieure, 2012), section 3.6. It minimises mean integrator swing plus a weight times total capacitance, under an
SNR floor that counts each integrator's kT/C noise through its own noise transfer function and the
quantisation noise of its own loop simulation. The tool writes the unit counts that both integrators use.

```
 VINP/VINN --> INT1 --x1--> INT2 --x2--> COMP --D--> DOUT
 (test mode:    ^  ^ OTA1    ^  OTA2      ^ StrongARM + SR latch
  1/4 of Cs1    |  +---------+------------+---- D (1-bit DAC, both integrators)
  takes +-Vref) |            |
 CLK --> CLKGEN (ph1, ph1d, ph2, ph2d and complements) --> SWDEC --> switch controls
 IBIAS --> BIAS (cascode mirrors, VCMI = VCM/2)      TE, TP, RST --> SWDEC (latched on ph2)
```

## Results

Every figure below is from the transistor schematic (xschem leaf cells with junction areas and estimated
wire loads, SPICE above them) in ngspice, taken from the whole sign-off run of `make test` unless
it says otherwise. Nothing is drawn or extracted yet, and the real-number model is not built, so the model
rows have no figure. Limits are the specification's. Open rows, with their reasons, are in signoff/pending.

| Row | Limit | Figure | Bench and corners |
|---|---|---|---|
| function | at most 3 counts | 1 (174 ones of 175) at tt, ss_hot, ss_cold, ff_cold | swing |
| swing1 | at most 0.6 Vref | 0.466 tt, 0.465 ss_hot, 0.465 ss_cold, 0.506 ff_cold | swing (settled, just before ph1 and ph2 fall) |
| swing2 | at most 0.6 Vref | 0.215 tt, 0.207 ss_hot, 0.207 ss_cold, 0.268 ff_cold | swing |
| selftest_pos | 77 to 83 | 80 tt, 79 ss_cold; ss_hot and ff_cold not measured (run stopped) | selftest |
| selftest_neg | 45 to 51 | 48 tt, 48 ss_cold; ss_hot and ff_cold not measured (run stopped) | selftest |
| selftest_pos_mismatch | 77 to 83 | 80, 80, 80, 79 | selftest, tt, 4 fixed-seed samples |
| selftest_neg_mismatch | 45 to 51 | 48 in every sample | selftest, tt, 4 fixed-seed samples |
| transfer | at most 3 counts | 0 (24, 48 and 72 ones at -0.5, 0 and +0.5 FS) | transfer, tt |
| ota1_gain | at least 60 dB | 78.5 tt, 75.2 ss_hot, 77.7 ss_cold, 79.9 ff_cold | ota1 (schematic; the row asks for extracted) |
| supply | at most 250 uA | 91.2 uA | supply, tt |
| stability_ota1 | at least 60 deg | 81.2 tt, 83.0 ss_hot, 83.7 ss_cold, 80.1 ff_cold | stability (lower of both phases) |
| stability_ota2 | at least 60 deg | 77.6 tt, 78.2 ss_hot, 78.4 ss_cold, 76.9 ff_cold | stability |
| stability_cmfb1 | at least 45 deg | 85.5 tt, 88.2 ss_hot, 90.5 ss_cold, 84.5 ff_cold | stability |
| stability_cmfb2 | at least 45 deg | 85.2 tt, 85.2 ss_hot, 84.7 ss_cold, 85.6 ff_cold | stability |
| startup | at most 30 mV | 4.7 tt, 1.3 ss_hot, 0.66 ss_cold; ff_cold not measured (run stopped) | startup |
| noise | at most 20 uVrms | 19.3 (OTA 17.5 of which 14.6 in band and 9.5 folded, kT/C 8.2) | noise, ss_hot (estimate from .noise plus kT/C, schematic; the row asks for extracted) |
| snr, dr, agreement | see the specification | not built | model |
| logic and flow rows | see the specification | not built | seqbench, flow |

Runs that stopped did so with ngspice time-step errors, which doc/failures.md follows. Where a run of a
row stopped, the row is open in signoff/pending even if its other corners are met.

The self-test counts and the function count agree with the ideal loop from reset (80 and 48, 174), and
the demonstration below gives 45 ones in 60 cycles at +0.5 FS, as the ideal loop does (make demo, tt).

The loop the scaling tool chose (`python3 -m eucans.scaling`, ideal loop and computed noise):

| | Chosen | Conventional single scale factor |
|---|---|---|
| k1, k2, k3 | 1/7, 1/5, 2/35 | 0.145, 0.397, 0.115 |
| Cs1, Ci1 (units of 250 fF) | 8, 56 | 1.79 pF, 12.33 pF (not rounded) |
| Cx2, Cr2, Ci2 (units of 50 fF) | 7, 2, 35 | 4.90 pF, 1.42 pF, 12.33 pF (not rounded) |
| peak x1, x2 (Vref) | 0.493, 0.245 | 0.5, 0.5 |
| mean swing (Vref) | 0.369 | 0.5 |
| SNR at -5 dBFS, 70 C | 83.06 dB | 82.99 dB |
| total capacitance, both halves | 36.4 pF | 65.5 pF |

## Simulation cost

The whole core costs 4.9 s of CPU per simulated clock cycle at ss_hot on one ngspice thread (swing bench,
204 cycles in 997 s, schematic, measured in the sign-off run with the other seven cores busy) and 5.0 s at
tt. That is above the 3 s budgeted in the EUCANS architecture (Budgets). The first cut, with the
trapezoidal rule and a 10 ns step limit, was no faster (about 5.8 s a cycle at tt), so the Gear
integration and the 5 ns step limit that keep the runs going (doc/failures.md) cost little. The long
benches set `minutes = 90`. In the sign-off run the self-test takes about 26 minutes, the transfer about 25
and the swing about 17.

## Using it

Two commands do all the set-up. Both need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice,
xschem and Python 3 with the packages in requirements.txt.

```
make demo    # the whole modulator at tt on 60 cycles at +0.5 FS: ones count, integrator swings, build/demo/demo_tt.png
make test    # netlists, unit tests, the whole sign-off run, then signoff/pending
```

`make test` is what CI runs (.ci/run installs the Python packages first). It takes about 41 minutes
on 8 cores.

`signoff` is a required tool. `make test` runs `signoff run -j $(nproc) signoff/eucans.toml` whole, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which `make test` prints after the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: ota1, ota2, comparator, clkgen, bias, swdec, tgate |
| spice | int1, int2 and eucans_core above the leaves; capacitors.json, written by the scaling tool |
| benches | sign-off decks and the bench fixture; benches/design holds the decks used while sizing the cells (see signoff/pending) |
| eucans | scaling tool, spectrum and count measurements, stability, noise, swing and demo benches |
| tests | unit tests; tests/faults holds the planted faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table and design failures |

![Integrator outputs and DOUT at +0.5 FS](doc/demo_tt.png)
