# EUCANS

EUCANS is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a
wearable biopotential chip. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices, samples at 1.024 MHz
with an oversampling ratio of 128 (a 4 kHz band), and takes a 0.5 V differential reference from outside, so
a full-scale input is 0.5 V peak differential. A production tester runs its built-in self-test, which
resets both integrators and counts ones with a quarter of the sampling array on +Vref and then on -Vref.

The interstage coefficients and capacitors come from a multicriteria scaling tool (after the reference
thesis, section 3.6). It minimises mean integrator swing plus a weight times total capacitance, under an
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
wire loads, SPICE above them) in ngspice, run with `signoff sim signoff/eucans.toml BENCH --corner CORNER`,
unless it says otherwise. Nothing is drawn or extracted yet, and the real-number model is not built, so
the model rows have no figure. Limits are the specification's. Open rows are in signoff/pending.

RESULTS_TABLE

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

SIMRATE

## Using it

Two commands do all the set-up. Both need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice,
xschem and Python 3 with the packages in requirements.txt.

```
make demo    # the whole modulator at tt on 60 cycles at +0.5 FS: ones count, integrator swings, build/demo/demo_tt.png
make test    # netlists, unit tests, the whole sign-off run, then signoff/pending
```

`make test` is what CI runs (.ci/run installs the Python packages first). It takes about CI_MINUTES minutes
on 8 cores.

`signoff` is a required tool. `make test` runs `signoff run -j $(nproc) signoff/eucans.toml` whole, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which `make test` prints after the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: ota1, ota2, comparator, clkgen, bias, swdec, tgate |
| spice | int1, int2 and eucans_core above the leaves; capacitors.json, written by the scaling tool |
| benches | sign-off decks and the bench fixture; benches/design holds the decks used while sizing the cells |
| eucans | scaling tool, spectrum and count measurements, stability, noise, swing and demo benches |
| tests | unit tests; tests/faults holds the planted faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table and design failures |

![Integrator outputs and DOUT at +0.5 FS](doc/demo_tt.png)
