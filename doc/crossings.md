# Crossings

The sign-off corners put slow devices with the largest passives and fast devices with the smallest, and
they take the low supply only with slow devices. Here we run each block's shortest bench once at the
crossings that the specification's ranges also allow. `make crossings` runs crossings/crossings.toml,
which is kept outside signoff/ so that CI does not repeat it. Its rows are the specification's own
(ota1_gain, stability, noise, startup) and the block budgets of the architecture (Levels and timing,
Blocks).

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_lowv | ss | 1.08 V | -10 C | wcs |
| ff_hot_lowv | ff | 1.08 V | 70 C | bcs |
| ss_bcs_hot | ss | 1.08 V | 70 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 70 C | wcs |

## Results

One run of `make crossings` (signoff run of crossings/crossings.toml, SIGNOFF PASS, every row met).
Integrator 1 and the bias block are the extracted layouts with their fingers joined (make extracted).
The other blocks are schematics. The noise figure is an estimate from .noise plus computed kT/C.
That run came before integrator 2 and the comparator were drawn and before RST was re-timed. The
configuration now takes both drawn blocks and the shared solver setting, but has not been run again.

| Row | Limit | ss_cold_lowv | ff_hot_lowv | ss_bcs_hot | ff_wcs_hot |
|---|---|---|---|---|---|
| non-overlap, least (ns) | at least 2 | 5.27 | 3.07 | 3.88 | 3.80 |
| non-overlap, most (ns) | at most 12 | 11.54 | 6.85 | 8.62 | 8.25 |
| delayed-phase lag (ns) | 1 to 5 | 3.24 | 1.98 | 2.46 | 2.32 |
| clock edges (ns) | at most 2 | 1.08 | 0.73 | 1.07 | 0.65 |
| clock generator current (uA) | at most 15 | 5.19 | 5.47 | 5.14 | 7.58 |
| comparator decision at 1 mV (ns) | at most 50 | 1.38 | 0.75 | 1.24 | 0.55 |
| switch decoder truth table errors | 0 | 0 | 0 | 0 | 0 |
| switch decoder edges (ns) | at most 2 | 1.26 | 0.91 | 1.35 | 0.67 |
| unit switch resistance (kohm) | at most 25 | 7.19 | 2.16 | 4.99 | 1.51 |
| bias current (uA) | at most 25 | 20.31 | 21.13 | 20.54 | 21.38 |
| ota1_gain (dB, extracted) | at least 60 | 80.11 | 68.42 | 73.15 | 72.74 |
| stability_ota1 (deg) | at least 60 | 79.89 | 74.47 | 78.34 | 75.26 |
| stability_ota2 (deg) | at least 60 | 78.37 | 74.43 | 77.20 | 75.32 |
| stability_cmfb1 (deg) | at least 45 | 89.08 | 86.64 | 88.99 | 83.82 |
| stability_cmfb2 (deg) | at least 45 | 84.29 | 85.51 | 87.11 | 81.93 |
| noise (uVrms, extracted integrator 1) | at most 20 | 12.27 | 15.29 | 14.82 | 14.44 |
| startup (mV) | at most 30 | 10.28 | 8.45 | 9.06 | 14.72 |

The noise estimate with slow devices and the smallest passives (ss_bcs_hot) is 14.8 uV, under the 17 uV
design target and the 20 uV row. The lowest OTA1 gain of all, 68.4 dB, comes with fast devices hot at the
low supply, where the output stage has the least room. No block failed or missed a row at these crossings, so none was mended and none is pending.
