# EUCANS datasheet

EUCANS is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a
wearable biopotential chip. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices. It samples at
1.024 MHz with an oversampling ratio of 128, so the signal band is 4 kHz, and it takes a 0.5 V
differential reference from outside, so a full-scale input is 0.5 V peak differential. The modulator's
output is the one-bit stream on DOUT, and a decimation filter beside it turns that stream into 24-bit PCM
words in one of three band modes: 4 kHz (OSR 128, for EMG and general use), 2 kHz (OSR 256, for ECG) and
1 kHz (OSR 512, for EEG), all at the same clock.

The design target is an SNR of 78 dB in 4 kHz at -5 dBFS. The interstage coefficients and capacitors come
from a multicriteria scaling tool, which minimises mean integrator swing plus a weight times the total
capacitance under an SNR floor that counts each capacitor's kT/C noise through its own transfer function.
A built-in self-test lets a production tester check the whole loop with one pin (TM) and read the result on
PASS and DONE.

## Block diagram

The IP top is eucans_core with the self-test sequencer bist_seq and the decimation filter beside it.

```
 VINP/VINN --> INT1 --x1--> INT2 --x2--> COMP --D--> DOUT ----------+
 (test mode:    ^  ^ OTA1    ^  OTA2      ^ StrongARM + SR latch     |
  1/4 of Cs1    |  +---------+------------+---- D (1-bit DAC, both)  |
  takes +-Vref) |            |                                       v
 CLK --> CLKGEN (ph1, ph1d, ph2, ph2d) --> SWDEC --> switch controls |
 IBIAS --> BIAS (cascode mirrors, VCMI = VCM/2)                      |
 TM, RSTN --> BIST_SEQ --> TE, TP, RST (to SWDEC), PASS, DONE <------+
 MODE, RSTN --> DECIMATOR (CIC, FIR) <-- DOUT, on the falling CLK edge
                    +--> WORD[23:0], VALID, SETTLING
```

Both integrators are delaying. In units of Vref, with u the input and v = +1 or -1 the decision,

    x1[n+1] = x1[n] + k1 (u[n] - v[n])
    x2[n+1] = x2[n] + k2 x1[n] - k3 v[n]        v[n] = sign(x2[n])

With k3 = 2 k1 k2 the noise transfer function is (1 - 1/z)^2 and the signal transfer function a pure delay.
The chosen design has k1 = 1/7, k2 = 1/5 and k3 = 2/35. Integrator 1 uses one sampling capacitor Cs1 for
the input and the DAC, so its two coefficients are equal by construction.

| Block | Contents |
|---|---|
| int1 | OTA1 (folded cascode, PMOS input, switched-capacitor CMFB), Cs1 = 8 and Ci1 = 56 units of 250 fF a side, transmission-gate switches, drawn in Magic |
| int2 | OTA2 (same topology), Cx2 = 7, Cr2 = 2 and Ci2 = 35 units of 50 fF a side, drawn in Magic |
| comparator | StrongARM with an NMOS input and a NAND SR latch, no static current, drawn in Magic |
| clkgen | cross-coupled NAND non-overlapping phases, RC delays for the delayed phases |
| swdec | switch decoder, latches TE and TP while ph2 is high, re-times RST through a phase-2 and a phase-1 latch |
| bias | cascode current mirrors from IBIAS, one branch per OTA, and VCMI from a kit-resistor divider on VCM, drawn in Magic |
| bist_seq | self-test sequencer (SystemVerilog) |
| decimator | decimation filter from DOUT to PCM words (SystemVerilog) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V analog and logic supply |
| VSS | supply | ground |
| VINP, VINN | analog input | differential input, common mode at VCM, full scale 0.5 V peak differential |
| VREFP, VREFN | analog input | reference, VCM + 0.25 V and VCM - 0.25 V |
| VCM | analog input | 0.6 V common mode, also the OTA output common mode |
| IBIAS | analog input | 5 uA bias current into the pin |
| CLK | digital input | 1.024 MHz sampling clock, high in phase 1 |
| RSTN | digital input | active-low reset, holds both integrators in reset and clears the decimation filter while low |
| TM | digital input | test mode, starts the self-test when raised |
| DOUT | digital output | one-bit modulator output, 1 for a positive decision |
| PASS | digital output | self-test result, valid while DONE is high |
| DONE | digital output | the self-test has finished |
| MODE[1:0] | digital input | band mode of the decimation filter: 0 for OSR 128, 1 for OSR 256, 2 for OSR 512 |
| WORD[23:0] | digital output | PCM word of the decimation filter, two's complement |
| VALID | digital output | high for one clock period with each new word |
| SETTLING | digital output | high with the words that still reach back before the filter's last start |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -10 to 70 C |
| Clock | 1.024 MHz, OSR 128 |
| VCM | 0.6 V |
| VREFP - VREFN | 0.5 V |
| IBIAS | 5 uA from a current source with a finite output resistance |
| DOUT load | 0.5 pF in the testbenches |

The testbenches drive VCM, VREFP and VREFN through 50 ohm, the input through 1 kohm per pin and CLK with
1 ns edges through 50 ohm. Offsets are not trimmed.

The sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, -10 C) and ff_cold
(1.32 V, -10 C), each with the kit's matching passive corner. The crossings that the ranges also allow
(slow devices cold at low supply with the largest passives, fast devices hot at low supply with the
smallest, and slow and fast devices hot with the other passive corner) were run once outside CI, and every
row was met there (Crossings, Results).

## Clocking

CLK high is phase 1 and CLK low is phase 2. The clock generator makes ph1 and ph2 with a non-overlap of 2
to 12 ns over corners, and the delayed phases ph1d and ph2d, which lag by 1 to 5 ns so that the top-plate
switches open before the bottom-plate switches. In the whole core, 9-cycle runs at each sign-off corner
gave 3.97 to 7.33 ns of non-overlap and 1.45 to 2.72 ns of delayed-phase lag (Design failures, Whole-circuit
CPU time: clock generator and switch decoder).

The comparator decides on the rising edge of ph1, while x2 holds, and its SR latch keeps D through phase 2,
where both DACs use it. DOUT is valid from 50 ns after CLK rises until the next rising edge, and should be
sampled on the falling edge of CLK, as bist_seq does. The drawn comparator decides a 1 mV input in 1.64 to
4.21 ns from the rising ph1 at the four corners (extracted, its own configuration in runs P and R), against
the 50 ns that its row allows.

## Reset

While RSTN is low, RST holds both integrators in reset, power-up included. Reset shorts each OTA's outputs
together and its inputs together, ties both outputs to VCM and each CMFB control node to its bias, and the
top-plate switches keep the OTA inputs at VCMI, so each integrating capacitor keeps VCM - VCMI and no OTA
leaves its input range. RST also presets the comparator's SR latch to D = 1, so that the first decision is
defined. Inside eucans_core RST passes a latch open in phase 2 and then one open in phase 1, so the
integrators leave reset at the first rising ph1 after RST falls, however late in phase 2 RST moves. In the
release bench (clkgen and swdec, RST falling 0.2, 1, 3, 6 and 20 ns after CLK falls) rsti fell 0.36 to
0.89 ns after that ph1 rose at the four corners, and never before it.

Reset must last at least 4 clock cycles, counted once VCM has been up long enough for VCMI to settle, not
from the moment the supplies are up. At its release VCMI must be within 10 mV of 0.3 V and both OTA output
common modes within 20 mV of VCM. VCMI, an internal node, is the 75 kohm divider on VCM, and in reset the
integrating arrays load it through the reset switches, so it settles microseconds after VCM does: a 4-cycle
reset right after a fast ramp of VCM leaves VCMI outside 10 mV of 0.3 V at the release. No run here gives
the wait after VCM rises that VCMI needs. The release levels were checked only with VCM already settled:
the self-test and swing testbenches start from an operating point with VCM at 0.6 V and print both levels
at every release, and the start-up testbench, which keeps VCM up while it ramps VDD, does not read VCMI at
the release.

## Self-test

In test mode, group A of the sampling array of integrator 1 (2 of the 8 units a side, exactly Cs1/4)
samples VREFP or VREFN during phase 1 while group B samples VCM, and the DAC still uses the whole array.
The input is then +Vref/4 or -Vref/4. The count takes the 128 decisions from the first rising ph1 after the
release, the preset D = 1 among them, for which an ideal loop gives 80 and 48 ones. Every sixteenth of these
decisions is an exact tie at x2 = 0 in the ideal loop, and the counts are the same whichever way the ties
break. In the drawn integrator 1 the routes of group A add wiring between its bottom plates and the top
plates, so the test share is 0.2607 of Cs1 rather than 0.25 and the transistors count 81 and 47 at tt. The
real-number model takes the same share from the netlist, and its first 16 decisions of each count equal the
transistors'. TE selects test mode and TP the polarity (high for +Vref/4). The switch decoder latches both
while ph2 is high, so a change never reaches a bottom plate while ph1d is high.

Raising TM starts the sequence below. Every output of bist_seq changes after a falling edge of CLK, which
leaves most of phase 2 before the next ph1d, and DOUT is sampled on the same falling edge.

| Step | Cycles | TE | TP | RST | Counted |
|---|---|---|---|---|---|
| reset | 4 | 1 | 1 | 1 | no |
| count at +Vref/4 | 128 | 1 | 1 | 0 | ones of DOUT, pass window 77 to 83 |
| reset | 4 | 1 | 0 | 1 | no |
| count at -Vref/4 | 128 | 1 | 0 | 0 | ones of DOUT, pass window 45 to 51 |
| finished | until TM falls | 0 | 0 | 0 | DONE high, PASS high if both counts were in their windows |

The reset and count steps take 264 cycles (about 258 us) in all. While TM is low the sequencer keeps TE,
TP, PASS and DONE low and leaves RST to RSTN.

## Decimation filter

The decimation filter (rtl/decimator.sv) takes DOUT on the falling edge of CLK, as bist_seq does, and
writes a two's complement PCM word with a one-clock VALID strobe at the word rate of the chosen mode. The
modes keep the 1.024 MHz clock and narrow the band, so the same noise spread over less bandwidth gives more
SNR for ECG and EEG.

| MODE | OSR | Band | Word rate | Group delay | Decision to VALID | First settled word after a start |
|---|---|---|---|---|---|---|
| 0 | 128 | 4 kHz | 16 kS/s | 366 cycles (357.4 us) | 371 cycles (362.3 us) | at cycle 773 (0.755 ms) |
| 1 | 256 | 2 kHz | 8 kS/s | 734 cycles (716.8 us) | 739 cycles (721.7 us) | at cycle 1,541 (1.505 ms) |
| 2 | 512 | 1 kHz | 4 kS/s | 1,470 cycles (1,435.5 us) | 1,475 cycles (1,440.4 us) | at cycle 3,077 (3.005 ms) |
| 3 | undefined | | no words | | | |

The group delay is that of the filter's response, constant because the response is symmetric. A word stands
for the input one group delay and the 5-cycle pipeline before its VALID strobe, which is the third column.

### Structure

A fourth-order CIC decimates by R = OSR/8 (16, 32 or 64), and a 43-tap FIR with the CIC's droop inverted
decimates by 4. The CIC's nulls sit on the bands that would fold straight into the passband at its own
output rate, and four stages hold them 94 dB down at the band's edges. The FIR takes the bands around the
word rate and its second multiple. Because the CIC's droop at a sixteenth of its output rate hardly depends
on R, one set of FIR coefficients serves all three modes. A word comes every 64 clocks or more and a CIC
sample every 16 or more, so the FIR is computed as 11 running sums, one for each word in progress, and each
CIC sample is multiplied into all of them by one 17 by 20-bit multiplier in the 11 clocks that follow it
(12 when a word leaves). The CIC's registers are 26 bits wide, enough for a full-scale stream at R = 64.

| Stage | Width | Scale |
|---|---|---|
| CIC integrators and combs | 26 bits | full scale at R^4 |
| FIR input | 20 bits | full scale at 2^18, the CIC output shifted by 4 log2 R - 18 bits (floor) |
| FIR coefficients | 17 bits | summing to 2^18 |
| running sums | 38 bits | full scale at 2^36 |
| WORD | 24 bits | full scale at 2^22, the sum rounded half up |

The coefficients are designed by `python3 -m eucans.decimator coefficients` (scipy's least-squares FIR
design, quantised to sum to exactly 2^18), which writes rtl/decimator_coefficients.svh.

### Words and timing

WORD is two's complement with a stream of all ones (an input of +Vref) at +2^22 (4,194,304), so an LSB is
0.119 uV at the input. The filter's overshoot is less than half of full scale, since its coefficients' magnitudes sum
to 1.49 times their sum, so every word stays within 24 bits for any stream. WORD, VALID and SETTLING change
just after a falling edge of CLK and hold until the next word, so they are read on the rising edge of CLK
while VALID is high.

After RSTN rises, and after the MODE pins change, the filter restarts from a clear state. RSTN and MODE each
pass two flops, one more edge loads the new mode, and one more releases the clear, so the first decision
taken is the one at the fifth falling edge after the change. The first 11 words after a start reach back
before it and come with SETTLING high. The twelfth word, the first settled one, comes 48 R + 5 cycles after
the change (the last column above). The undefined code 3 holds the filter cleared, with no VALID strobe,
WORD at 0 and SETTLING high, until a defined code returns, which starts it again as a reset does.

### Response

The response bench (`python3 -m eucans.decimator response`, run R) computes the whole filter's gain at the
1.024 MHz input rate from the RTL's coefficient table and the CIC.

| Mode | Passband deviation up to the band edge | Least attenuation over the fold bands | Group delay |
|---|---|---|---|
| OSR 128 | 0.0024 dB | 93.89 dB (at 60 kHz) | 357.4 us |
| OSR 256 | 0.0031 dB | 94.04 dB (at 30 kHz) | 716.8 us |
| OSR 512 | 0.0032 dB | 94.08 dB (at 15 kHz) | 1,435.5 us |

The limits are ±0.05 dB and 90 dB. The fold bands are every band within the band's width of a multiple of
the word rate, up to 512 kHz. The least attenuation sits at the lower edge of the first band that the CIC
folds straight onto the passband, where the CIC alone gives about 94 dB.

![Decimation filter response](decimator_response.png)

The response of each mode from the RTL's coefficients with the CIC, at the 1.024 MHz input rate, against its
band edge (dashed), the bands that fold onto the passband at the word rate (shaded) and 90 dB down (dotted),
with the passband again at the scale of the ±0.05 dB limit (`make decimator-picture`, from the same
coefficients as the response bench).

### SNR of the words

The SNR of the words at -5 dBFS, from the model bench's records in run R (four seeds averaged, the model's
parameters from block benches on the extracted blocks at each corner). Each record, with the 4,096 decisions
before it, goes through the filter's bit-exact reference, and the project's SNR script reads the words in
the mode's band. The loss is against the decisions over the same span of time and the same band.

| Mode | tt | ss_hot | ss_cold | ff_cold | Worst loss | Worst cost of rounding |
|---|---|---|---|---|---|---|
| OSR 128, 4 kHz | 80.74 dB | 80.46 dB | 81.33 dB | 81.12 dB | 0.002 dB (ff_cold) | 0.0003 dB |
| OSR 256, 2 kHz | 85.88 dB | 85.50 dB | 86.51 dB | 86.18 dB | 0.009 dB (ff_cold) | 0.0017 dB |
| OSR 512, 1 kHz | 89.19 dB | 88.62 dB | 89.96 dB | 89.58 dB | 0.029 dB (ff_cold) | -0.0005 dB (none) |

The limits are 0.3 dB of loss and 0.1 dB for rounding at every corner. Each halving of the band gains 3 to
5 dB here, not the 15 dB of quantisation noise alone, because the in-band noise at -5 dBFS is mostly the
circuit's own white noise. `make sim` prints the same figures for the model's typical defaults and draws the
words' spectra in build/sim/word_spectrum.png.

### Area and power

Through the kit's stock OpenROAD flow (flow/decimator, one thread, run R) the filter has 7,464 cells, clock
tree and repair buffers included, with 102,688 um2 of cells in a 500 by 500 um die (0.25 mm2). It routes with
no violation, and its worst slack with a 5% derate is 0.280 ns at the slow corner and 0.119 ns at the fast
corner (hold, with setup over 385 ns and recovery and removal met for the internal clear). Its power at
1.024 MHz is 117 uW on the typical library with the routed parasitics, for DOUT toggling on half the clocks
with MODE and RSTN static. That is OpenSTA's estimate from the activities it propagates, not a gate-level
simulation.

### Verification

- The filter bench runs the RTL in Icarus against the reference in each mode, on 16,384 decisions of the
  model at -5 dBFS followed by 4,096 ones and 4,096 zeros, so that a register too narrow for full scale
  shows. In run R it compared 383, 191 and 95 words at OSR 128, 256 and 512, with no failure and no
  unknown output. Its reset test (30,683 checks) drives reset, mode changes while running, the undefined
  code and the return from it, and found no unknown output and no failed start.
- The self-test deck runs three copies of the filter, one per mode, beside bist_seq on the transistors'
  DOUT through d_cosim, and its post compares their words with the reference's on the decisions sampled at
  the falling CLK edges. In run R all 7 words of each run (4, 2 and 1 in the three modes, all still
  settling) were equal at every corner and in every mismatch sample.
- A planted copy with the CIC registers one bit too narrow gave 26 failures, all at OSR 512.

## Capacitor scaling

The scaling tool (`python3 -m eucans.scaling`) works on the ideal difference equations of the loop with
computed noise. Its SNR floor is 83 dB at -5 dBFS and 70 C, counting the quantisation noise of its own
loop simulation (10.3 uV), each capacitor's kT/C through its own transfer function and a comparator noise
of 1 mV, which is an estimate until it is measured. The peak swing of each integrator must stay under
0.5 Vref at a 0.75 full-scale DC input over 200 cycles, over both first decisions and small residues and
offsets. That bound leaves 0.1 Vref under the 0.6 Vref row for gain, settling and offset errors on
transistors.

The chosen design is compared with two references that use one scale factor per integrator, as in the
reference thesis (E. Collard-Fréchette, "Optimisation of the dynamic range of sigma-delta analog-to-digital
converters", M.Eng. thesis, in French, École de technologie supérieure, 2012, section 3.6.3). Both put each
integrator's worst peak on the 0.5 Vref limit. The conventional reference gives integrator 2 the
integrating capacitor of integrator 1 and sizes integrator 1 for the whole noise budget. The noise-sized
reference keeps the same coefficients and shares the budget between the two integrators so that the total
capacitance is least at the floor, which is what a designer using single factors would also do. Neither
reference is rounded to whole units.

| | Chosen | Conventional | Noise-sized |
|---|---|---|---|
| k1, k2, k3 | 1/7, 1/5, 2/35 | 0.1450, 0.3971, 0.1152 | 0.1450, 0.3971, 0.1152 |
| Cs1, Ci1 (pF) | 2.001, 14.007 | 1.788, 12.329 | 1.926, 13.280 |
| Cx2, Cr2, Ci2 (pF) | 0.350, 0.100, 1.750 | 4.896, 1.420, 12.329 | 0.308, 0.089, 0.775 |
| peak x1, x2 (Vref) | 0.493, 0.245 | 0.500, 0.500 | 0.500, 0.500 |
| mean swing (Vref) | 0.369 | 0.500 | 0.500 |
| SNR at -5 dBFS, 70 C (dB) | 83.06 | 82.99 | 83.00 |
| total capacitance, both halves (pF) | 36.4 | 65.5 | 32.8 |

Against the conventional reference the chosen design has 44% less capacitance and 26% less mean swing.
Most of that capacitance comes from the oversized integrator 2 of the reference, and integrator 1 of the
chosen design is 13% larger. Against the noise-sized reference the chosen design has 11% more capacitance
(3.7 pF) and the same 26% less mean swing, so the gain of the technique here is in swing, bought with a
little capacitance. The figures are from one run of `python3 -m eucans.scaling` (ideal loop, computed
noise, 25 s of CPU), which prints the three designs side by side.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred
noise is an estimate, not a measurement. The noise bench runs .noise on integrator 1 held in its phase-2
configuration and reads OTA1's own input-referred density. It takes the part in the band of 15.6 Hz to
4 kHz and the white density folded by the noise bandwidth over OSR, and adds kT/C computed from the
capacitors in the netlist and the corner temperature, and the comparator's share as the scaling tool refers
it to the input. The terms add as a root sum of squares.

| Term at ss_hot (uVrms) | First cut | Resized OTA1 |
|---|---|---|
| OTA1 in band | 14.6 | 7.8 |
| OTA1 folded white noise | 9.5 | 8.0 |
| OTA1 total | 17.5 | 11.1 |
| kT/C of Cs1 | 8.2 | 8.2 |
| kT/C of Cx2 | 1.9 | 1.9 |
| kT/C of Cr2 | 1.0 | 1.0 |
| comparator | 3.1 | 3.1 |
| estimate | 19.7 | 14.3 |

The first-cut column is the first cut of OTA1 at ss_hot on the schematic, counted with every term. The
sign-off run of the first landing printed 19.3 uV there, because its bench then counted kT/C of Cs1 alone. The
resized column is from the noise bench at ss_hot on the schematic after OTA1 was resized. Its kT/C and
comparator terms do not depend on the OTA, and its total is the one recorded. The same bench gave 15.2 uV
with slow devices and the smallest passives, and 14.0 uV at ss_hot on the extracted integrator 1 when run
by hand (Design failures, OTA1 headroom at 1.08 V and the whole noise count).

On the extracted integrator 1, `make crossings` gave 12.27 uV (ss_cold_lowv), 15.29 uV (ff_hot_lowv),
14.82 uV (ss_bcs_hot) and 14.44 uV (ff_wcs_hot) against the 20 uV row and the 17 uV design target. At
-5 dBFS (199 mVrms) an estimate of 14.3 uV with 10.3 uV of quantisation noise gives an SNR near 81 dB.

## Specification rows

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

## Curves

![Integrator outputs at 0.75 FS, tt](swing_tt.png)

The integrator outputs at a DC input of 0.75 of full scale after reset, from the swing bench at tt (1.2 V,
27 C) in run P, with integrators 1 and 2, the comparator and the bias block extracted and the clock
generator, switch decoder and DOUT buffer on their schematics. The
dots are the settled samples just before ph1 and ph2 fall, which the swing rows take. The line is the whole
waveform, whose spikes at the start of phase 2 come from the bottom plates stepping from the input to the DAC
level before the output settles. The run printed settled peaks of 0.469 Vref on x1 and 0.217 Vref on x2, a
waveform peak of 0.694 Vref on x1, 174 ones in 200 cycles, and VCMI and the worst output common mode within
0.9 and 1.8 mV at reset release. The plot is made by `python3 -m eucans.plots swing` from the run's wave file.

![Integrator 1 as drawn](int1_layout.png)

Integrator 1 as drawn by layout/int1.tcl (make layout-picture). The capacitor array holds the units of both
sides in rows ordered p n n p, with Cs1 in the middle columns and the two group A units of each side placed
point-symmetric about the array centre, inside a ring of dummies tied to VSS. OTA1 and the switches sit in
the device row below, under the routing channel, with the input pair in the middle.

![Integrator 2 as drawn](int2_layout.png)

Integrator 2 as drawn by layout/int2.tcl (make layout-picture). Its 88 units of 50 fF (Cx2, Cr2 and Ci2 of
both sides) fill an array of 8 rows by 11 columns, one side a row, inside a ring of dummies tied to VSS. The
array is point-symmetric with the sides exchanged, so the centroid of each kind over both sides lies at the
array centre. OTA2, with its input pair interdigitated, and the switches sit in the device row below the
routing channel, and the four CMFB capacitors stand beside the array.

![Comparator as drawn](comparator_layout.png)

The comparator as drawn by layout/comparator.tcl, one device row under its routing channel. The StrongARM
latch and its SR latch are mirror-symmetric about the tail device in the middle, and each pair of mirrored
nets shares a channel track, so both outputs carry the same wiring (a and b 35.8 and 35.7 fF, q and qb 41.1
and 41.6 fF in the extraction).

![Output spectrum at -5 dBFS, tt, model](model_spectrum_tt.png)

The output spectrum of the model at -5 dBFS at tt, one seed of the four that the model bench averages
(80.90 dB for this seed), from its record in run R (`python3 -m eucans.plots spectrum`). The dashed line is the 4 kHz band edge.

![SNR against input level, ss_hot, model](model_sweep_ss_hot.png)

SNR against input level at ss_hot, the worst corner of the snr and dr rows, from the figures that the model
bench printed in run R (`python3 -m eucans.plots sweep`). The dynamic range of 86.70 dB is read where a line
of slope one through the small-signal points reaches 0 dB SNR.

## Not verified

- A Newton iteration that diverges on a long step across a phase edge ends a run with a time-step stop
  (Design failures, What the time-step stops are). The breakpoints that the bench clock carries after each
  edge make such a step rare, and every run listed here went through, but the hazard is not removed, and
  any change of the time grid can meet it.
- The noise is an estimate from .noise and computed kT/C. The comparator's 1 mV is an estimate, not a
  measurement, and no noise is simulated in any transient. The model's noise is seeded Gaussian noise
  sized from the same estimate.
- Integrators 1 and 2, the comparator and the bias block are drawn. Their extraction holds capacitance
  only. The clock generator, the switch decoder and the DOUT buffer are simulated as their schematics,
  with estimated wire loads on the long control nets.
- The model's self-test runs on its typical defaults, so its first decisions are compared with the
  transistors' at tt only.
- Mismatch is run on 4 fixed-seed samples of the self-test at typical only. Offsets are not trimmed, and
  the model's offsets come from block benches without mismatch (zero within their resolution).
- The crossings outside the sign-off corners were run once, by hand, outside CI, before integrator 2 and
  the comparator were drawn and RST was re-timed, and with a solver setting that did not lower KLU's pivot
  threshold. Their configuration now takes the drawn blocks and the shared setting, but has not been run
  again.
- The scaling comparison is on the ideal loop with computed noise, not on transistors.
- The whole CI run with integrator 2 and the comparator drawn and the decimation filter added was measured
  on 8 cores only (40.3 minutes in run R, and 36.4 and 41.5 minutes in runs S and T of the same work;
  42.6 minutes in run P and 30.0 minutes in run Q before the filter). No 2-core run has been made since
  they were drawn (signoff/pending).
- The decimation filter is checked against its reference on the model's stream, with its reset test, and
  on the transistors' DOUT in the self-test deck, where the 267 cycles give 7 words, all still settling.
  No gate-level simulation of the routed filter is run, and its power is OpenSTA's estimate.
- In the drawn integrator 1 the routes of group A couple unequally to the top plates of the two sides
  (22.9 and 41.2 fF), so the test charge is about 4% over Vref/4 and the two halves of Cs1 differ by that
  wiring (signoff/pending).
- No silicon exists, and nothing here is measured on a chip.
