# Design failures

Each entry names what failed, its cause, the fix and the run that showed it. Attempts at a limit that is
still missed are listed under that limit with the figure of each attempt.

## Loop-gain bench found no operating point

The first stability bench held all four OTA configurations in one deck. ngspice could not find an operating
point for the whole (gmin and source stepping both failed at tt), so every AC run stopped. Each configuration
now runs in its own deck, where source stepping converges in a few seconds.

## CMFB servo drove the OTA into a false operating point

With a DC servo of gain 100 on the CMFB control node, the operating point of OTA1 settled with the control
node at -63 V and the bias rail vbn1 at -3.8 V through forward-biased junctions, so the measured loop gain was
0.004. The servo now follows the switched-capacitor CMFB's own DC law (control node minus vbn equals output
common mode minus VCM, a gain of one), and OTA1's loop gain at tt is about 8000 with an 81 degree margin
(stability bench, tt, schematic).

## Static noise analysis piled up switch leakage on the summing nodes

The first noise run gave 28 uVrms at ss_hot, with an input-referred density falling as 1/f (not 1/sqrt f)
from 7.8 uV/sqrt(Hz) at 10 Hz. The largest contributors were leakage shot noise of off switches and junctions
integrating on the summing nodes, which have no DC path in a static phase. In the clocked circuit those nodes
are refreshed every cycle. The summing nodes now get a noiseless resistor equal to the Cs1 switch's own
equivalent resistance, 1/(fs Cs1), and the estimate is 18.0 uVrms (noise bench, ss_hot, schematic).

## Whole-circuit transients stopped with time-step errors

The first swing, transfer, self-test and start-up runs stopped with "timestep too small" at random cycles
(3.9 us to 255 us), a few nanoseconds after a clock edge. The message named ibias, or vcm once, which are
the first free nodes of the deck, and those nodes sat still within a microvolt, so Newton had failed
everywhere at once. With the trapezoidal rule, a run that saved every node also showed ringing at every
time step after an edge (VINP alternated by 14 mV, the decoder outputs by 13 mV). A given deck failed at
the same instant every time, and the instant stayed put when the kit's capacitors and resistors were
swapped for ideal ones in a copy used only for this search, but moved with any change of the time grid.
That points at a glitch in the MOS model equations that an unlucky time point lands on.

Hand runs of the start-up deck (ss_cold, ff_cold) and self-test decks (tt and its mismatch samples), all
schematic, tried these in turn:

| Change | Result |
|---|---|
| 2 pF pad capacitance on IBIAS | failure moved |
| 1 Tohm shunt on every node (rshunt) | failure moved |
| 10 and 5 times more Newton iterations a step | same failure instant |
| gmin of 1e-10 and 1e-9 | same failure instant |
| damped trapezoidal rule (xmu 0.3) | failed |
| KLU solver | failed |
| 1 fF on every node (cshunt), or 2 to 10 fF on clock generator or comparator nodes | failed |
| Gear integration | failed |
| Gear, abstol 10 pA and vntol 50 uV | 4 of 5 self-test runs at tt failed |
| the same with reltol 1e-4 | no failure in 45 minutes, but about twice the CPU time |
| the same with a 5 ns maximum step (in place of 10 ns) | no failure in the full start-up deck at ss_cold, nor in five runs of a copy without the integrators (which had failed 3 times in 5), and no slower |

None of these removed the failures on the long runs. With Gear, the eased tolerances and a 5 ns step,
9 of 13 self-test, swing and transfer runs at the four corners still stopped, between 51 us and 149 us
(two ran through and two were stopped unfinished). A search on a copy of the
start-up deck without the integrators (which fails 3 times in 5 over five slightly different maximum
steps) found the trigger. Without the switch decoder or without the bias block it ran through 5 times in
5, and with the clock generator's delay inverters at 1 um length (in place of 2.2 and 1.8 um) or at the
same lengths but 1 and 2 um wide (in place of 0.3 and 0.6 um) it also ran through 5 times in 5. The
narrow long-channel inverters of the delay chains, which swing rail to rail, are what the model trips on.

The delay inverters are now 1 um (NMOS) and 2 um (PMOS) wide at the same lengths. Their delay scales with
length squared and barely with width, so the phases keep their timing (clock generator bench: non-overlap
5.14 ns before and 5.28 ns after at tt, 6.09 and 6.26 ns at ss_cold, 3.84 and 3.96 ns at ff_cold; ph1 to
ph1d 1.76 and 1.54 ns at tt). The whole-circuit benches keep Gear integration, abstol 10 pA, vntol 50 uV, a
1 Tohm shunt and a 5 ns maximum step. The pad capacitance stays, because the pin has it.

## Self-test transient ran twice

In the first whole sign-off run, each self-test run wrote its waveforms after 26 minutes and then started
the same transient again. A .meas line in a deck that also has a control section with its own run makes
ngspice in batch mode run the analysis a second time (shown on a three-line RC deck: two transient runs
with the .meas line, one without). Its par() expression also failed, because the vector it builds is not
among the saved ones. The reset common-mode measures of the self-test now sit in the control section on
saved vectors, so the transient runs once.

## Runs that still stop with time-step errors

With the wider delay inverters, the first whole sign-off run had every swing run and the self-test at all
four corners run through (80 and 48 ones at tt, ss_hot and ss_cold, 80 and 49 at ff_cold), but mismatch
sample 1 at tt wrote waveforms only up to 81.6 us of 258 us. In the next run, with the self-test measures
moved into the control section (which also changes the time grid), sample 1 and every other mismatch
sample ran through (80, 80, 80, 79 and 48 ones), the transfer run gave 24, 48 and 72 ones, and the swing
runs gave the same figures as before, as they should for an unchanged deck. Instead, the self-test at
ss_hot stopped at 253.4 us and at ff_cold at 79.6 us, and the start-up run at ff_cold at 24.9 us of 26.4 us,
each with "timestep too small". A deck that is not changed stops at the same instant every time, so these
three runs are open in the pending list with their figures at the other corners. The trigger inside the
MOS model is not found yet. The next step is to take the stopped ff_cold start-up deck (25 us, about two
minutes) and narrow it down block by block as was done for the clock generator.

Later runs: with one solver setting in the configuration, the CMFB control nodes tied to their bias in reset
and the comparator clock gated in reset, every whole-circuit run of the drawn-integrator landing's sign-off
run went through at every corner and mismatch sample. The operating points converge: in the logs of the
swing and self-test runs of this landing's sign-off run, every "Starting dynamic gmin stepping" is followed
by "Dynamic gmin stepping completed", and none says that gmin stepping failed. The trigger itself is still
there, because any change of the time grid can meet it again (Sign-off run over its time budget, and
Co-simulated self-test stopped at ss_cold).

## Drawn integrator 1: rule and netlist failures of the first layout

The first GDS from layout/int1.tcl had six kinds of KLayout rule violation (signoff drc on
signoff/int1.toml) and failed LVS. Each was mended in the script, and the next run gave zero
violations and an LVS match.

| Failure | Cause | Fix |
|---|---|---|
| pSD.i (116) and pSD.j (77) | With a poly contact on one side only, the generator puts the guard ring 0.40 um from the diffusion on the other side, which leaves no room for the pSD enclosure of a PMOS gate or the pSD space to an NMOS gate | Every device takes poly contacts on both sides |
| M3.c1 (379) and V3.c1 (8) | Metal3 drops stopped flush with their Via2 and Via3 cuts | The drops run 0.06 um past each via |
| V1.c (194) and V1.c1 (34) | The poly contact's own Metal1 is 0.2 um tall, too short to enclose a Via1 on the input pair's gates | A Metal1 pad grown towards the device |
| M2.d (126) | The unused top-row gate pads of 0.3 um gates are under the Metal2 minimum area | Those pads are extended away from the device |
| M2.b (8) | For the 0.5 um wide MNT the generator's own source and drain via pads sit 0.14 um from its gate pads | Narrow single fingers take their own vias and leave sideways on Metal2 |
| LVS refused spice/int1.spice | The estimated wire loads (cw*) are ideal capacitors | Removed, since the extraction now carries the wiring |

The ota1 row of signoff/int1.toml still fails with the bench as it stands: its deck takes its bias
from the bias block, which has no layout, and a row of a drawn block must be simulated with every
block extracted. On the extracted integrator with the bias schematic the OTA1 gain is 82.0 dB at tt,
73.4 dB at ss_hot, 80.1 dB at ss_cold and 83.8 dB at ff_cold (signoff run --only spec).

## Drawn bias block: Metal2 area at the resistor heads

The first GDS from layout/bias.tcl matched its schematic in LVS (28 devices and 13 ports) but had 14 M2.d
violations in the KLayout deck (signoff run --only drc,lvs,pex on signoff/int1.toml), two at each rppd. The
resistor generator's own Metal2 pad over each head is 0.36 by 0.37 um, which is 0.133 um² against the 0.144 um²
minimum. Each head now gets a 0.4 um square of Metal2 under its via stack, and the next run gave zero
violations and the same LVS match.

With the bias block drawn and extracted as well, the whole run of signoff/int1.toml passes. The OTA1 gain is
82.0 dB at tt, 73.4 dB at ss_hot, 80.1 dB at ss_cold and 83.8 dB at ff_cold, the same as with the bias schematic.

## OTA1 headroom at 1.08 V and the whole noise count

The first cut of OTA1 lost its gain on the PMOS side of the output stage. With the ota1 bench now taking the
lowest incremental gain over ±0.3 V of output difference, it gave 62.5 dB at ss_hot (75.4 dB at zero, 77.5 dB
at tt, 70.8 dB at ss_cold, 79.3 dB at ff_cold), and the gain stayed at 60 dB or more only up to 0.32 V. At
+0.3 V the PMOS cascode had 0.08 V across it against a saturation voltage of 0.13 V, while the PMOS sources
sat 0.08 V above theirs, because the bias resistor RP1 gave them more drop than they need.

Counted whole, the noise estimate of the first cut was 19.7 µV at ss_hot (OTA1 17.5 µV, of which 14.6 in
band and 9.5 folded, kT/C of Cs1 8.2 µV, Cx2 1.9 µV, Cr2 1.0 µV and the comparator 3.1 µV). The sources and
sinks gave two thirds of the OTA's share, because their gm was 1.05 and 1.47 times that of the input
devices.

| Attempt | gain_db ss_hot (dB) | output range ss_hot (V) | vn_uvrms ss_hot (µV) |
|---|---|---|---|
| first cut | 62.5 | 0.32 | 19.7 |
| input pair 288 µm² in weak inversion, tail 24 µA, sources 12 µA at W/L 24 (216 µm²), sinks W/L 3.6 (230 µm²), PMOS cascodes W/L 100 | 66.7 | 0.36 | 14.4 |
| the same with RP1 shortened from 78 to 55 µm, so the sources sit 40 mV above saturation | 73.4 | 0.42 | 14.3 |

With the last sizes (ota1, noise and stability benches, schematic) the gain over ±0.3 V is 82.0, 73.4, 80.1
and 83.8 dB at tt, ss_hot, ss_cold and ff_cold, and the output range 0.63, 0.42, 0.48 and 0.68 V. The noise
at ss_hot is 14.3 µV (OTA1 11.1 µV, 7.8 in band and 8.0 folded), 15.2 µV with ss devices and the smallest
capacitors and resistors (bcs), and 14.0 µV on the extracted integrator 1 from layout/int1.tcl with the
noise bench run by hand on build/extracted/int1.spice. The differential phase margin of OTA1 is at least
76.9 degrees and the common-mode margin at least 86.3 degrees at every corner, and GBW times beta is 7.1 MHz
at ss_hot. OTA1 draws 52.1 to 53.3 µA. The swing bench at tt and ss_hot gave x1 peaks of 0.465 and 0.464
Vref, waveform peaks of 0.780 Vref, and 174 ones.

A DC sweep of the ota1 deck that starts at a large output difference found a false operating point with the
summing nodes at 1.3 to 2.4 V, and the gain read from it was meaningless. The deck now sweeps each side
outward from zero.

## Whole-circuit CPU time: clock generator and switch decoder

With the one solver setting for every run (Gear, reltol 1e-4), the supply deck took 164 s of CPU for 24 cycles
at tt, about 6.8 s a cycle. Its accounting (.option acct) put 86% of the time in device evaluation, at 3.4
Newton iterations a time point and 800 accepted and 260 rejected time points a cycle, three quarters of them in
the 20 ns after each clock edge. Two runs of a copy of the deck used only for this search located the cost.
With the clock generator replaced by ideal phase sources, the time points fell by 30%. With the decoder
replaced by ideal sources, they fell by only 7%, but its 124 transistors were 30% of the core. The time
points follow the number of successive edges inside the clock generator (four inverters in each of its four
delay chains, then the pass gate and split inverter of each output), and the cost of each point follows the
number of transistors.

The clock generator now makes each delay with a kit rppd resistor and a 74 fF MIM capacitor, followed by one
restoring inverter and a small split inverter that feeds the phase driver while the complement driver takes
the restoring inverter directly. Each delayed phase takes its RC delay from the complement of its phase, and
its complement is the NAND feedback. The decoder's gating NANDs drive the PMOS switch gates themselves, and
one driver each makes the NMOS gates. The core went from about 416 to 345 transistors, and the time points
fell by 10% to 13%. Benches hold TE and TP through 1 kohm where they do not change, in place of kit buffers.

| Attempt | Result |
|---|---|
| delay from one long-channel inverter loaded by a MIM capacitor | delayed-phase lag 0.88 ns at ff_cold and ph1 to ph2d 13.5 ns at ss_hot (clock generator bench), because the capacitor corner adds to the MOS spread; not used |
| RC delays, complement driver feeding the phase driver | OTA1 output common mode in operation -8 to -14 mV at tt against -3 mV before, from the 0.25 ns complement skew of every switch; ph1d lag 1.01 ns at ff_cold in the core |
| split inverter for the phase, second resistor 44 um long | complement skew under 0.14 ns, OTA1 common mode -6 to -7 mV at tt, lag 1.45 to 2.72 ns in the core |
| tmax of 10 ns and 20 ns in place of 5 ns | 5% and 7% less CPU; not used, since the 5 ns step is part of the setting that carried the long runs |
| clock with tanh edges from a behavioural source, no breakpoints | 18% more CPU; not used |
| clock edges of 3 ns in place of 1 ns | no change |

Paired runs of the 10-cycle supply deck at tt on the same machine load gave 76.9 s before and 55.2 s after
(-28%, schematic). At ss_hot the 24-cycle deck took 178.7 s before and 109.3 s after. The whole-circuit
timing in the core, from a 9-cycle run at each corner, is 3.97 to 7.33 ns of non-overlap, 1.45 to 2.72 ns of
delayed-phase lag, edges under 0.6 ns into the switch gates and DOUT settled 14 ns after CLK rises.

## Start-up run stopped during the supply ramp at ss_cold

With the new clock generator, the start-up run at ss_cold stopped with "timestep too small" at 7.36 us,
while the supply ramp stood at 0.79 V and the reset was still held. The waveforms up to that point show the
StrongARM comparator regenerating slowly on the 0.9 mV between the two reset outputs of OTA2 at that supply
(108 ns for one decision a cycle earlier). In eight runs with the maximum step moved from 4.96 to 5.03 ns,
the deck stopped once. The comparator clock is now gated off by the comparator reset, so the StrongARM stays
precharged while its latch is preset, as it does not need to decide in reset. The same eight runs went
through, and so did the start-up deck at all four corners. As with every time-step failure here, a run that
now goes through proves little about the trigger inside the MOS model.

## Extracted integrator 1 slowed every whole-circuit run

With integrator 1 and the bias block simulated from Magic's extraction, the supply deck at tt cost about
half as much CPU again as with their schematics, for the same number of time points (17,142 against 17,324).
Magic writes every finger of a transistor as a device of its own, so integrator 1 held 225 transistors where
its schematic has 84, and the extraction adds 1,205 wiring capacitors. Paired 8-cycle runs of a copy of the
deck took 107.7 s as extracted, 91.1 s without the wiring capacitors (a trial only, never used) and 78.5 s
with the fingers joined into one device each. `make extracted` now joins the fingers of each transistor
(eucans/fingers.py, which keeps every capacitor as extracted), and the sign-off configurations simulate that
netlist. In paired 24-cycle runs at tt the joined extraction took 1.22 times the CPU of the schematics.

## Sign-off run over its time budget

The whole CI run of the drawn-integrator landing took 78 minutes on 8 cores (4,680 s, clean clone), against
the 60 minutes that the EUCANS architecture allows (Budgets). About 3,400 simulated clock cycles of the whole
core make up nearly all of it: 8 self-test runs of 264 cycles (4 corners and 4 mismatch samples), 4 swing runs
of 204, the transfer run of 300, and the start-up runs with the planted fault. A 24-cycle supply run at tt,
alone on the machine, took 265 s (11.0 s a cycle, extracted integrator 1 and bias block), and with 8 runs
at once each run is slower again. The ngspice accounting of a 6-cycle copy showed 80% of the time in device
evaluation, 3,973 accepted and 1,195 rejected time points and 17,068 Newton iterations.

Attempts at the budget, each measured:

| Attempt | Figure | Run |
|---|---|---|
| Clock generator on RC delays and a smaller switch decoder (74 to 50 and 124 to 84 transistors) | -28% CPU | paired 10-cycle supply runs at tt, schematic |
| Fingers of the extracted transistors joined into one device each | -27% CPU against the raw extraction | paired 8-cycle supply runs at tt |
| Looser truncation-error tolerance (trtol 20, 40, 60 and 100 in place of 7) | -18%, -30%, -35% and -48% Newton iterations over 24 cycles; integrator outputs within 6, 22, 10 and 162 uV of the trtol 7 run and the same decisions; but the start-up run at tt stopped with "timestep too small" at trtol 20, 40 and 60, and at ss_hot at 60, as did the self-test at ss_hot and ff_cold at 60 | copies of the supply deck at tt (extracted), and `signoff sim` of the start-up and self-test benches with the option changed in a copy of the configuration |
| Unit capacitors of each array side joined into one device in a copy | -2% CPU | 6-cycle supply copy at tt |

So the shared setting keeps trtol at its default, the one with which every whole-circuit run of the last
sign-off run went through. The stopped start-up deck at trtol 60 fails at the same instant (13.67 us, 2.6 ns
after a falling clock edge, while the clock generator's RC delay nodes are mid-swing) whatever the maximum
step; neither ideal resistors in the clock generator and bias block nor ideal capacitors in the clock
generator's delays (copies used only for this search) took the failure away, so the trigger is still
inside the transistor models. Moving the 300-cycle transfer bench to the top of the configuration did not
change the order in which signoff starts the runs (swing and the self-test at the corners came first in the
next sign-off run), so it does not help. The CI time stays open in signoff/pending.

## Model bench: block benches too slow, and a fault that did not build

The first cut of the model bench took 5.6 minutes of CPU at one corner, mostly in its block benches: the
comparator deck stepped at 0.5 ns and the settling deck simulated a 3 us stretch at a 5 ns step limit. The
comparator deck now has a 5 ns step limit, and the settling deck a 1.5 us stretch at 10 ns with two measured
cycles, so the bench takes about 2 minutes at each corner (`signoff sim` of the model bench at tt, ss_hot,
ss_cold and ff_cold, 2m02s to 2m05s of CPU each). The settling error it reads, about 1e-6 at every corner,
is the numerical floor of the simulation (1.05e-6 at the shared tolerances and 1.04e-6 at reltol 1e-5), so
it stands for an error below 1e-5.

The first planted model fault narrowed OTA1's tail in layout/int1.tcl alone. `signoff extract` refused the
layout with an LVS mismatch (W = 144 um in the schematic and 14.4 um in the layout), so the fault's build
failed and caught nothing. The slip is now in the OTA1 schematic and the drawn layout together, as a
designer who edits both would make it, and the model bench at tt then gives 65.2 dB SNR and 71.5 dB dynamic
range against the 78 and 81 dB rows.

## Sequencer, flow and co-simulation

| Failure | Cause | Fix |
|---|---|---|
| The flow stopped at clock-tree synthesis (RSZ-0060, maximum buffer count) | The 1 ns clock uncertainty applied to hold as well, so every flop missed hold by about 0.9 ns and repair ran out of buffers | The uncertainty applies to setup only |
| openroad crashed (signal 11 in CheckFanouts) while counting fanout violations | The count ran before the limit checks had run once; reading 6_final.def also failed | flow/report.tcl runs report_check_types first and reads 6_final.odb |
| RST would have been low at the operating point of the self-test deck | d_cosim holds its outputs low until the first input event reaches Icarus | The wrapper exports RST inverted and a kit inverter (sg13g2_inv_1) restores it, so RST is high from the operating point on (seen in run.log) |
| The first short co-simulated self-test ran slowly | XSPICE event devices make ngspice drop trtol to 1 | The deck sets xtrtol=7, the default of every other whole-circuit run |
| PASS and DONE printed as 0.6 in a short run | In the control section '>' is an output redirection, and a let with a node's name overwrote that node's vector | Comparison with gt, into vectors of their own names |
| Possible reset race in the sequencer testbenches | RSTN set in its declaration gives no falling edge | Both testbenches drop RSTN from unknown at 1 ns |

The self-test now takes 267 cycles (two synchroniser cycles and a 7-cycle first reset before the 4-cycle
reset of the count). A full run at tt cost 61.6 minutes of CPU (`signoff sim` of the selftest bench at tt,
no mismatch samples, with up to 8 other runs on the machine) and gave 80 and 47 ones with PASS and DONE high.
The ideal loop at +-Vref/4 from reset ties (x2 exactly zero) every 16 decisions, and the 128th counted
decision is one of them, so a count can land one either side of 80 or 48 (47 here, 49 at ff_cold in the
first landing), well inside the windows.

The model counts its preset first decision D = 1 inside the count window, one decision ahead of the
transistors, whose first counted decision is the one after it. Its first 16 decisions at +Vref/4 are
1001110101101011, the transistors' 0011101011011010. Both totals over 128 decisions still come to 80 and 48
because of the tie above, and the swing agreement (0.97% at tt) is unaffected, but the model's decision
stream is shifted by one against the transistors'. It was mended when RST was re-timed (Reset released
through the open phase-1 latch).

## Co-simulated self-test stopped at ss_cold

In the whole sign-off run of the landing that put bist_seq in the self-test deck (CI on a clean clone), the
self-test at ss_cold stopped with "timestep too small" at 140.6 us ("cause unrecorded"), halfway through
the +Vref/4 count. The bridges and the Icarus events change the time grid of every self-test run, and as
with every earlier stop here, a new grid meets the transistor models' trigger somewhere else. In the same
run the deck went through at tt, ss_hot and ff_cold (80 and 47 ones, PASS and DONE high at each); the
mismatch samples had not finished when the run was ended at 87 minutes. The sign-off self-test bench
therefore keeps its own RST, TE and TP sources, the deck with which all 8 self-test runs of the previous
sign-off run went through, and the co-simulated deck stays beside it as benches/selftest_cosim.sp, run by
`make selftest-cosim` and open in signoff/pending.

## CI ended at its 120-minute limit

The CI run of the previous landing's final commit was ended by CI's 120-minute limit while
signoff/eucans.toml was still running (signoff/int1.toml had passed). signoff starts the runs in the order
of the specification's rows: the four swing runs (204 cycles) and the four self-test corners (264 cycles)
first, the four mismatch samples when the swing runs end, and the 300-cycle transfer run only after the
self-test corners, about an hour in. In run A of that landing, on the same machine, a swing run took about 50
minutes and a co-simulated self-test run 73 to 82 minutes with eight runs at once, so the transfer run alone
would have ended after about 140 minutes. The whole-circuit runs add up to about 3,540 cycles.

Attempts, each measured on paired 8-cycle copies of the supply deck at tt (integrator 1 and the bias block
extracted, four to eight runs at once on the machine, so only figures of one batch are compared):

| Change | Figure | Used |
|---|---|---|
| KLU in place of ngspice's own sparse solver | 70.7 s against 79.9 s (-11.5%), matrix factoring 4.9 s against 10.5 s; integrator outputs within 0.6 uV, same decisions | yes, in [spice] options; the noise decks select the sparse solver, because ngspice has no noise analysis with KLU |
| 20 ns maximum step in place of 5 ns | 73.7 s (-7.7%), outputs within 2.2 uV; 50 ns gave 76.2 s against 82.5 s in another batch (-7.6%), no better | yes, 20 ns in every whole-circuit deck |
| both | 67.2 s (-16%), outputs within 1.2 uV | yes |
| the transfer bench as three runs of 100 cycles side by side (eucans/transfer.py), each level from reset | the bench takes the time of one level | yes |
| reltol 1e-3 (trtol 0.7 to 7) | -35% at trtol 7 (69.3 s against 106.0 s, eight at once), but at trtol 2 a copy stopped with "timestep too small" after 7 cycles | no |
| reltol 3e-4 with KLU and 20 ns | 52.5 s against 79.9 s (-34%), outputs within 2.3 uV | no: it eases the truncation-error control threefold, as trtol 20 did, which stopped the start-up run at tt |
| bypass=1 | no change: the kit's OSDI models are evaluated on every iteration | no |
| looser Newton tolerances (abstol 100 pA, vntol 200 uV), itl4 of 40, trapezoidal rule | within 5% either way | no |

Single runs of this landing's decks with the new setting (`signoff sim`, one bench at one corner, with up to
six runs at once): supply at tt 100.71 uA in 255 s of CPU for 24 cycles (10.6 s a cycle; 286 s alone before
the change), start-up at tt 5.07 mV (5.05 mV before).

## What the time-step stops are

The stops are a Newton iteration that diverges, not a value read from memory. We traced the short copy that
stops: the start-up deck at tt with trtol 20 in place of 7, which stops at 22.46 us, 2.7 ns after the 23rd
falling clock edge, after about 104 s of CPU. A small OSDI library that wraps the kit's psp103.osdi (in a
folder outside the project, never committed) called the real model unchanged and logged, for every Newton
iteration near the stop, every node voltage that ngspice handed the devices and every PSP 103 input or output
that was not finite. With it loaded the run stopped at the same instant on the same grid.

| Point | Time | Step | Newton iterations |
|---|---|---|---|
| rejected by the truncation error | 22.464111 us | 1.091 ns | 5, converged |
| last accepted | 22.4637475 us | 0.727 ns | 5 |
| the failing attempt | 22.4648886 us | 1.141 ns | 101, NaN from iteration 66 |
| each retry | from 22.46389 us down | 0.143 ns, then an eighth each time | 101, NaN from iteration 1 |

The 1.14 ns step crosses the falling edge of ph1 inside clkgen. The RC node p1_ra ramps through the threshold
of its inverter within the step, so ph1 and ph1b flip in iterations 2 to 5, and the comparator's StrongARM
reset and its SR latch, which ph1 clocks, must switch in the same solve. Newton cycles there for about 55
iterations (the comparator's clkg node swings to -5.9 V, set to -74 V, a and b to 16 V) without settling. At
iteration 60 the latch output db jumps to 429 V, the error reaches the core rail through the deck's 1 ohm
supply resistor (43 V) and then every node, growing two to three decades an iteration up to about 1e8 V. At
iteration 65 the inputs are still finite, and PSP 103 returns NaN first in xdut.xint2.xsxcp1.xmn1 and then in
xsxip1.xmn1, a square root of a negative number at those biases; iteration 66 is NaN at every node. So the two
switches of integrator 2 are where the NaN first shows, not where it starts: up to iteration 59 botxp, x1p
and vcm stay within 20 mV of their accepted values, and ph2d never switches.

Two properties of the simulator let one bad step end the run. The kit's PSP 103 never asks for the voltage
limiting that ngspice's own MOS models apply (every logged evaluation returned no limiting flag), so nothing
bounds a Newton update. And ngspice retries a failed step from the last iterate, the NaN one, because an OSDI
device takes its terminal voltages from the previous solution rather than from a prediction, so every retry
fails until the step is too small. The transient iteration limit does not help: ngspice raises any limit
below 100 to 100 (itl4 of 3, 5 and 10 and itl1 of 30 gave the same grid and the same stop), while the
iterate was still finite at iteration 10.

The cause is in the step, not in a node of the design. What can be done in the benches is to keep a long step
from crossing the phase edges: the flat breakpoints that the bench clock now carries after each edge (Whole-
circuit cost cut by a third). They do not remove the hazard. A copy with breakpoints every 2 ns and trtol 40
still stopped in the faulted start-up run at ss_hot, 11.8 ns after a rising clock edge, where the comparator
regenerates slowly from inputs far from VCM. Any change of the time grid can still meet such a stop, so the
setting is kept only because every whole-circuit run of the sign-off went through with it.

## Whole-circuit cost cut by a third

With ngspice's accounting on the 24-cycle supply deck at tt, 88% of the transient is device evaluation, and
a cycle takes about 850 time points (14,567 accepted, 5,806 rejected, 72,347 Newton iterations in all). Nearly nine
tenths of the accepted points (548 of 627 a cycle) sit within 25 ns of a clock edge, 30 to 45 points in each nanosecond where
ph1, ph1d, ph2 or ph2d switch, and between the edges the step is at its 20 ns maximum. So the cost is in
resolving the digital edges to reltol 1e-4 and trtol 7, and only the truncation control can win it back. Each
loosening either failed to win a third or met a stop (What the time-step stops are), until the bench clock
carried breakpoints of its own after each edge.

Attempts, each on copies of the decks at tt unless a corner is named. The CPU figures are from batches of six
to sixteen runs at once on the eight cores, so only figures of one batch are compared.

| Change | Figure | Used |
|---|---|---|
| reltol 1e-3 | -42% CPU on the supply copy; the start-up runs at tt and ff_cold stopped (18.56 and 24.42 us) | no |
| reltol 1e-3 with trtol 3, reltol 3e-4, trtol 20, trapezoidal rule | -33%, -22%, -21% and -21% on the supply copy | no, under a third or stopping before (trtol 20) |
| trapezoidal rule with trtol 20 | -43% on the supply copy; the start-up runs at tt, ss_hot and ff_cold stopped (14.17, 21.49 and 13.67 us) | no |
| trtol 40, 60 and 100 with Gear | -25%, stopped at 13.67 us, and -54% on the supply copy | no |
| flat clock vertices (breakpoints) every 1 ns for 23 ns after each edge, trtol 7 | +8% Newton iterations on the supply copy | with a looser trtol only |
| the same vertices with trtol 20, 40 and 60 | the stopping start-up copy of trtol 20 went through (4.97 mV), and so did the supply copy at trtol 60 that had stopped; -17%, -31% and -38% Newton iterations on the supply copy | no, a vertex every nanosecond costs too many points |
| vertices every 2 ns for 23 ns, trtol 60 | -40% CPU and -40% Newton iterations on the supply copy (93.7 s against 156.7 s, 100.708 against 100.712 uA); the start-up runs at the four corners, healthy and with the OTA2 fault, went through: 5.03, 7.10, 10.58 and 12.70 mV healthy (5.05, 7.15, 10.28 and 11.24 in run K), 453.6, 403.1, 378.8 and 494.1 mV faulted | yes |
| vertices every 2 ns for 15 ns, trtol 40; every 4 ns, trtol 40 | -37% and -30% on the supply copy | no: every 2 ns at trtol 40 stopped the faulted start-up run at ss_hot (13.20 us) |
| vertices every 3 ns, trtol 100 | -49% on the supply copy; the faulted start-up run at ff_cold stopped (14.65 us) and the healthy one moved to 19.05 mV | no |
| vertices every 2 ns with reltol 1e-3, or with the trapezoidal rule at trtol 40 | -48% and -51% on the supply copy | not screened at the corners |

| start-up deck with a 10 or 20 ns maximum step in place of 5 ns, with the vertices and trtol 60 | Newton iterations -9% and -14% at tt; at 20 ns the faulted start-up run at ss_cold stopped (20.10 us), at 10 ns all eight start-up runs went through: 5.12, 7.12, 10.59 and 12.71 mV healthy, 453.7, 403.1, 378.8 and 494.2 mV faulted | 10 ns |

The kept setting is the bench fixture's: the clock as a repeated piecewise-linear source with the same 1 ns
edges and flat vertices every 2 ns up to 23 ns after each edge, and trtol 60 for every whole-circuit deck
(the self-test deck sets xtrtol to the same value, because its event devices would otherwise drop trtol to 1),
with a 10 ns maximum step in the start-up deck in place of 5 ns. The block benches keep trtol 7. Runs with this setting are recorded below.

CPU per cycle at tt before and after, in paired runs of the sign-off decks on this machine, each alone on it,
one after the other (user CPU of ngspice; the self-test, swing and transfer decks cut to their first 40
cycles, the transfer deck at +0.5 FS):

| Bench at tt | Cycles run | CPU before | CPU after | Per cycle before | Per cycle after | Change |
|---|---|---|---|---|---|---|
| supply | 24 (whole deck) | 137.3 s | 80.9 s | 5.72 s | 3.37 s | -41% |
| startup | 27 (whole deck) | 152.5 s | 86.4 s | 5.65 s | 3.20 s | -43% |
| selftest | first 40 of 267 | 277.2 s | 179.6 s | 6.93 s | 4.49 s | -35% |
| swing | first 40 of 204 | 247.9 s | 142.6 s | 6.20 s | 3.56 s | -42% |
| transfer | first 40 of 100, at +0.5 FS | 246.3 s | 131.0 s | 6.16 s | 3.27 s | -47% |

The self-test pair is the smallest cut. A second pair of the same two 40-cycle decks, each run on a core of
its own while run N used two others, gave 239.6 s before and 135 s after (-44%), so figures of single
runs on this machine spread by 15 to 25% between conditions.

Run M checked the setting on every deck before CI: `signoff run -j 8 signoff/eucans.toml` on a work tree of
the commit (with no shared folder beside it, so the lock was not compared), with two copies of the self-test
deck at tt whose clock starts 0.1 and 0.3 ns later running beside it. The machine's Python had no scipy when
it started (.ci/run installs it), so the swing, model and noise benches failed on the import and were run
again with `signoff sim signoff/eucans.toml swing model noise` once requirements.txt was installed. Every
whole-circuit run went through at every corner and sample, and no log holds "Timestep too small" or "gmin
stepping failed". The self-test gave 80 and 47 ones with PASS and DONE high at the four corners and in the
four samples, and so did both shifted copies. Transfer 0, supply 100.708 uA, start-up (at its 5 ns step then) 5.03,
7.10, 10.58 and 12.70 mV, swing1 0.469 Vref (ff_cold), swing2 0.214 Vref (ff_cold), function 1 count and agreement 1.06% at
worst, and the model, noise, ota1 and stability rows as in run K. The faults check caught the OTA2 fault
(378.8 to 494.1 mV) and the sequencer fault; it did not count the OTA1 tail fault, because snr had failed
without it on the missing scipy, and the model benches behind that row do not include the fixture.

Run N, `taskset -c 0,1 bash .ci/run` on a clean clone of the commit with the 10 ns start-up step (empty HOME,
CI=true, alone on the machine, so signoff ran two jobs at a time on 2 cores): green, with SIGNOFF PASS for
signoff/int1.toml and signoff/eucans.toml, 200 unit tests passed, the three planted faults of
signoff/eucans.toml caught (sequencer window 132 failures, OTA1 tail snr 73.96 to 76.54 dB, OTA2 CMFB
startup 378.8 to 494.2 mV) and the layout fault caught by LVS. Every figure came out as in run M and the
start-up screen, and no log holds "Timestep too small" or "gmin stepping failed". make test took 6,550 s wall
and 12,880 s of user CPU, 109.2 minutes against the architecture's aim of under 100 minutes on 2 cores, so
the CI time stays open; the eight self-test runs (2,136 of the 3,384 cycles) took about 15.5 minutes each.

## Mismatch sample 2 lost its operating point under KLU

In the whole CI run of the commit that brought KLU in (cc220e4, clean clone), mismatch sample 2 of the
self-test stopped before its first time point: KLU reported a singular matrix at integrator 2's top plate
(xdut.xint2.topp), dynamic gmin stepping, true gmin stepping and source stepping all failed, and the
transient's own operating point ended in NaN. The sparse solver had found this sample's operating point in
every earlier sign-off run, and KLU found those of the four corners and the other three samples, several
of them after a first "singular matrix" warning (ss_hot at integrator 2's botrp, sample 4 at vcm). The top
plates of integrator 2 hang on switches and the 1 Tohm shunt only, so their pivots are about 1e-12 S beside
the 18 S of each MIM capacitor's series resistor. With the pivot threshold lowered (pivrel 1e-5, pivtol
1e-20), KLU found the operating point of all eight self-test runs (short runs of the same decks, 40 ns each),
and sample 2's agrees with the sparse solver's within 21 nV (x1p 0.5984575 V, VCMI 0.3000455 V). The
self-test deck sets that threshold; every other whole-circuit deck found its operating point with the
sign-off setting alone in the same CI run. With it, the self-test bench ran through at all four corners and
all four samples (`signoff sim signoff/eucans.toml selftest -j 8`): 81, 80, 80, 81 and 47 at each corner,
samples 1 to 4 at 80, 81, 80, 80 and 48 each.

## Two planted faults not counted in the KLU commit's CI run

In the same CI run both circuit faults moved their rows as meant where their runs finished, and neither was
counted as caught, because signoff counts a row with a run in error as not failed:

| Fault | Where it failed as meant | Where the run gave no value |
|---|---|---|
| OTA1 tail slipped (tests/faults/ota1_tail_width_slipped.patch), row snr | 64.9 dB at tt, 76.4 dB at ff_cold (limit 78) | ss_hot and ss_cold: the faulted OTA1's one-step settling error is above 1 (1.38 at ss_hot), the modelled loop sticks at one level, and the SNR script stops with "the record holds no tone" |
| OTA2 CMFB references swapped (tests/faults/ota2_cmfb_references_swapped.patch), row startup | 453 mV at tt, 403 mV at ss_hot (limit 30) | ss_cold and ff_cold: "timestep too small" at 25.0 and 21.1 us, under the KLU setting |

The stability bench does not see the OTA2 fault (all four margins unchanged at every corner, `signoff sim`
of stability on a patched copy), because its CMFB loop is closed by the bench's own servo. Both faults stay
as they are and are listed in signoff/pending; a milder slip that lets the model run would be a different
test case, not a fix of this one.

## Model: a settling error beyond the whole step stuck the modelled loop

With the planted OTA1 tail fault, the settling run at ss_hot and ss_cold found integrator 1 further from its
target at the normal end of phase 2 than before the step (settling error 1.38 and 1.34: the output first
moves the wrong way while the starved OTA slews). The model moved the output by (1 - 1.38) of each step, so
integrator 1 integrated with its sign reversed, the modelled loop stuck at one level, and the model bench
stopped with "the record holds no tone" at both corners (KLU commit's CI run).

Cause: the model took the output's miss at the end of phase 2 as the part of the step lost for good. Charge
balance at the summing node says otherwise. While phase 2 lasts, the node follows the output's miss by
CI / (CI + CS + CP); when the phase-2 switches open, the charge that this leaves on CS goes with it, and in
phase 1 the OTA pulls the isolated node back and delivers the rest before integrator 2 samples x1 at the end
of phase 1. The part lost for good is SETTLE CS / (CI + CS + CP), about a ninth of the miss for integrator 1
(CS1 2.20 pF, CI1 15.40 pF, CP1 1.47 pF at ss_hot on the patched copy).

Fix: model_integrator applies that fraction; its test covers misses of 0.5 and 1.38, with and without CP.
The healthy design settles to the simulation's floor (about 1e-6), so its figures barely move (model bench
at the four corners, `signoff sim signoff/eucans.toml model` on a copy with the change: snr 80.2606 dB worst
at ss_hot against 80.2563 in the KLU commit's CI run, dr 86.5641 against 86.5648, snr_m2p5_stretch 81.7939
against 81.8369). On
a copy with the fault the model bench now gives snr 75.39, 73.93, 75.72 and 76.57 dB at tt, ss_hot, ss_cold
and ff_cold (settling errors 0.95, 1.38, 1.34 and 0.34), under the 78 dB row at every corner with no run in
error.

## Planted OTA2 fault stopped in a slow comparator

The faulted start-up runs at ss_cold and ff_cold stopped with "timestep too small" once the decks took a 20 ns
maximum step and KLU (they had gone through at 5 ns with the sparse solver). With the self-test deck's pivot
threshold (pivrel 1e-5, pivtol 1e-20) added to a copy of the start-up deck, ff_cold went through (494 mV) and
ss_cold stopped at 23.06 us in place of 25.02 us. The same ss_cold copy, run again saving every node,
stopped at the same instant and showed why: with its CMFB references swapped, OTA2 holds x2p and x2n near
0.22 V, so the comparator's NMOS input pair is nearly off at ss_cold and its StrongARM stage takes over
100 ns to pull x and y down after CLK rises. The solver stepped 10 to 24 ns at a time through that slow fall,
and the stop came on the step where regeneration set in (x from 0.71 to 0.30 V, b from 0.97 to 0.58 V),
with the NaN solution described under What the time-step stops are.

Fix: the start-up deck takes a 5 ns maximum step (the other whole-circuit decks keep 20 ns), since
start-up is where the comparator can meet inputs far from VCM. `signoff sim` of the start-up bench at the
four corners, without the pivot threshold: the healthy design gives 5.06, 7.11, 10.27 and 11.24 mV at tt,
ss_hot, ss_cold and ff_cold (5.07, 7.09, 10.27 and 11.24 at 20 ns in the KLU commit's CI run), and a copy
with the OTA2 fault gives 452.7, 403.1, 378.4 and 494.1 mV, over the 30 mV row at every corner with no run
in error. The four healthy runs took 531 to 567 s with fourteen runs sharing the eight cores (a start-up run
at 20 ns took 273 to 345 s in the KLU commit's CI run, with eight or more at once), so the cost of the
smaller step was not measured apart from the load.

## Self-test driven by bist_seq at every corner and sample

The co-simulated self-test deck (bist_seq in Icarus through d_cosim driving TE, TP and RST) had stopped at
ss_cold in an earlier sign-off run, so the sign-off bench had kept its own sources. With KLU, the 20 ns
maximum step and the self-test deck's pivot threshold, the co-simulated deck went through at all four
corners and all four mismatch samples (`signoff sim` of its bench, eight runs at once, 63 to 68 minutes
each): 80 and 47 ones, PASS and DONE high, in every run; VCMI within 2.8 mV of 0.3 V (sample 4) and both output
common modes within 11.0 mV of VCM (ss_cold) at every reset release. It took 169,617 time points at tt for 267 cycles against 167,794 for
the 264 cycles of the deck with its own sources, so it costs the same. The sign-off self-test bench is now
that deck, and make test builds bist_seq for it.

## CI run of the bist_seq self-test change (run I)

`.ci/run` on a clean clone of the bist_seq self-test change (empty HOME, alone on the machine), whose code
differs from what landed only in eucans/swing.py, where compare and agreement were later given one shared
check of the transistor peak (unit tests run again after it: 200 pass): 105.6 minutes, 708.7 minutes of
user CPU. signoff/int1.toml and signoff/eucans.toml both ended SIGNOFF PASS; the faults check caught all
three planted faults of signoff/eucans.toml in 416 s, and the layout fault in signoff/int1.toml. Figures at
the worst corner: snr 80.26 dB (ss_hot), dr and dr_stretch 86.56 dB (ss_hot), snr_m2p5_stretch 81.79 dB
(ss_hot), noise 14.05 uV, swing1 0.469 Vref (ff_cold), swing2 0.211 Vref (tt), function 1 count, agreement
1.06% (ff_cold), self-test 80 and 47 ones at every corner and every mismatch sample (bist_seq through
d_cosim), transfer 0, ota1_gain 73.35 dB (ss_hot, extracted), supply 100.7 uA, stability 76.90, 76.89,
86.13 and 84.29 deg, startup 11.24 mV (ff_cold), logic_bench 0, logic_reset 0, flow violations 0, slack
0.270 and 0.114 ns. The swing bench's model side, now run beside its transistor run, is the fifth attempt at
the CI time: the run took 105.6 minutes, over the 60-minute budget, so the item stays open.

## CI run J, and the pivot threshold moved into the shared setting

`.ci/run` on a clean clone of the commit that landed the bist_seq self-test (run J, empty HOME, alone on the
machine, this session's machine): SIGNOFF PASS for signoff/int1.toml and signoff/eucans.toml, faults 3 of 3
caught in 347 s, every figure of the specification rows equal to run I's in all the digits printed. It took
64.2 minutes and 410.6 minutes of user CPU, against 105.6 and 708.7 for the same work in run I on the
previous session's machine, so the difference is the machine, not the design; it is not counted as an
attempt at the CI time. In run J the self-test runs took 29 to 33 minutes each, the swing runs 21 to 23, and
the last 13 minutes of the specification runs had only the four mismatch samples running, on four of the
eight cores.

The self-test deck was the only whole-circuit deck with an option of its own, KLU's lowered pivot threshold.
It now stands in the configuration's [spice] options, so every run takes it. A copy with the planted OTA2
fault, the case that had stopped when that threshold was tried with a 20 ns step, went through with the
shared setting and the start-up deck's 5 ns step (`signoff sim` of the start-up bench at ss_cold: 378.36 mV,
378.4 without the threshold). The whole effect on the other rows is in the CI run that follows the change.

That run (run K, `.ci/run` on a clean clone of the commit with the shared threshold, empty HOME, alone on the
machine) ended SIGNOFF PASS for both configurations with the three faults of signoff/eucans.toml caught in
336 s, in 61.9 minutes and 400.2 minutes of user CPU. Every self-test figure (counts and reset releases at
the four corners and the four samples), the swing, stability, noise, transfer, supply and block rows came out
as in run J but for the last printed digit; startup moved by under 0.05 mV (11.24 mV at ff_cold). The model
rows moved by up to 0.14 dB, because the block benches' settling and offset figures move in their last
digits and the seeded noise then meets another decision stream: snr 80.225 dB at ss_hot (80.261 in run J),
snr_m2p5_stretch 81.66 dB (81.79), dr 86.56 dB (86.56). The curves in the datasheet were made again from
run K. The CI time is over the budget still (61.9 minutes; no attempt was made at it in this change).

Run L, `.ci/run` on a clean clone of the commit that took run K's figures into the README and datasheet (text
and curves only), gave every figure of run K in every printed digit, the same three faults caught and SIGNOFF
PASS for both configurations, in 64.1 minutes and 424.1 minutes of user CPU: the same work as run K took
2.2 minutes longer, which is the spread of this machine's CI time.

## Reset released through the open phase-1 latch

The switch decoder re-timed RST with one latch, open while ph1 is high. bist_seq moves RST just after CLK
falls, and ph1 is still high then for about 3 ns, so a release passed straight through in the last instant
of phase 1. The release bench (benches/release.sp, the schematic clkgen and swdec at tt) showed it on the
old decoder: for RST edges 0.2, 1 and 3 ns after CLK fell, rsti fell about 495 ns before the rising ph1 that
should release the integrators (release_early 3). A latch open in phase 2 now stands ahead of the phase-1
latch, sized as the TE and TP latches. The same bench then gave release_early 0 at every corner, with rsti
falling 0.36 to 0.89 ns after ph1 rises (ff_cold and ss_cold).

The first copy of the release deck drove RST into a node that nothing used, so rsti never moved. This was
seen in the first waveform and mended before any figure was taken.

## Model decisions 13 and 14 of the self-test against the transistors

With the release re-timed, the first 12 decisions of each self-test count at tt agreed with the model, but
decisions 13 and 14 did not (4 of 32 differed). The model took group A's share of Cs1 as 2 of 8 units. In
the drawn integrator 1 the bottom-plate route of group A couples to the top plate by 22.9 fF on the p side
and 41.2 fF on the n side, which samples and delivers charge with the group, so the test charge is about 4%
larger (share 0.2607). The model now takes the share from the netlist that ran, wiring included, and the
first 16 decisions of both counts equal the model's (selftest at tt, int1 and bias extracted, the rest on
the schematic; counts 81 and 47). The wiring asymmetry itself stays in integrator 1's layout and is listed
as pending.

## Stability bench crashed on a blank netlist line

The rewritten stability bench, which breaks each loop inside the integrator netlist, stopped on a blank
line while it looked for the OTA instance. It skips blank lines now, a test covers it, and all four corners
were run again on the final code with the same figures.

## Drawn integrator 2: rule failures and two bench faults

The first GDS of layout/int2.tcl had 16 M2.b notches in the CMFB switches, where the Metal2 via stacks of the
1 um NMOS fingers touched the grown gate pads at a corner. The shared `mos` procedure now puts the via of a
1 to 1.42 um finger low in the finger. Integrator 1 and the bias block have no such fingers, and their GDS
came out unchanged (KLayout layout comparison). The next run gave zero DRC errors and an LVS match.

The first OTA2 gain deck read 63.34 dB at ss_cold against 69.16 dB on the schematic. Its DC paths ran through
1e12 H inductors, the operating point fell back to ngspice's transient solution, and the unsettled first
point of the sweep set the minimum. Zero-volt sources now close the DC paths, there is no fallback, and the
extracted figure equals the schematic's at every corner.

The model bench took OTA2's gain as 8.1 dB on the extracted integrator 2, because its block benches found
integrator 2's CMFB control node by its hierarchical name (xint2.xota.cmc), which a flat extraction writes
as xint2.xota_cmc. The node floated, and the swing bench's model side read x2 at 0.104 Vref against 0.217
on the transistors (agreement compares x1 only, so it still passed). The block benches now look the node up
under both names. GAIN2 is then 75.4 dB at tt and the model's x2 0.200 Vref.

## Drawn comparator: rule failures and an unequal clock kick

The first GDS of layout/comparator.tcl had Metal2 spacing errors on every 1 um finger and a Metal2 area
error on the top gate pads of the 0.5 um input pair. Gate vias on the bottom pads alone failed Metal1 rules
at L = 0.13 um. The source and drain vias of a 1 um finger now sit 0.215 um below its centre, and the top
gate pads of the longer devices take a Metal2 patch.

With one channel track a net, q and qb differed in wiring by 12.8% and x and y by 7%. Nets that stay on
their own side of the axis now share a track, and the cross-coupled pairs change tracks at the axis, one net
stepping down on Metal3 while the other passes over on Metal5. a and b then differ by 0.4% and q and qb by
1.2%.

The extracted comparator then failed to decide +1 mV at tt (q stayed low, 1955 ns), where the schematic took
0.84 ns. clkg coupled unequally into a and b (0.367 against 0.300 fF) and into x and y (0.140 against 0.077
fF), so its rising edge kicked a and b apart by about 3 mV, enough with 35 fF on each to decide a 1 mV
input. A tail gate drop on both sides of the axis gave 0.475 against 0.367 fF, and moving those drops further
out 0.438 against 0.381 fF. Moving the clkg track below the crossed pairs, with its bus drawn out
symmetrically, gave 0.4469 against 0.4470 fF, and every decision sign came out right. The extracted decision
for 1 mV then takes 2.2 to 4.2 ns against 0.6 to 1.6 ns on the schematic (4.21 ns at ss_cold, the row's
50 ns limit), because a and b each carry about 36 fF of wiring.

## Whole-circuit cost with integrator 2 and the comparator drawn

Both blocks were measured before anything was cut. Magic leaves no two capacitors between the same pair of
nets in integrator 2 (1,000 wiring capacitors), the comparator (130) or integrator 1 (1,205), so merging
them would change nothing. Joining fingers took integrator 2 from 85 transistors to 68, its schematic's
count; the comparator's 37 are single fingers.

Paired runs of the supply deck at tt (24 cycles), each alone on the machine, the same generated deck with
integrator 2 and the comparator as extracted and as their schematics (integrator 1 and the bias block
extracted in both), in turn: 75.01 against 74.82 s and 70.50 against 69.62 s of user CPU, a mean of 72.76
against 72.22 s, or +0.7%. With the accounting option the extracted run took 42,195 iterations on 10,700 time
points (2,129 rejected) against 43,646 on 10,534 (2,115), and 64.8 s of device loading and 6.0 s of
factoring against 62.0 and 5.0 s. The added nodes cost a little in each iteration, and slightly fewer
iterations won most of it back. No cut was needed, so no attempt is recorded.

## Model's OTA2 gain at ss_cold read 6 dB low on the extracted integrator 2

The model's block bench for OTA2's gain joined the summing nodes and the CMFB control node through 1e12 H
inductors, as the OTA1 deck does. With integrator 2 extracted, its operating point at ss_cold failed gmin
and source stepping, fell to ngspice's transient fallback, and the gain read 63.29 dB where integrator 2's
own gain bench reads 69.16 dB (CI run O, model and ota2 benches at ss_cold). The same fault had been met and
mended in the gain bench of integrator 2's configuration. The model deck now takes zero-volt sources too,
its operating point converges in gmin stepping, and `signoff sim` of the model at ss_cold gave 69.16 dB
(snr 80.87 dB there against 81.26 dB with the low gain, the seeded noise meeting another decision stream).

## CI run O, with integrator 2 and the comparator drawn

`.ci/run` on a clean clone of the commit that drew integrator 2 and the comparator and re-timed RST (run O,
empty HOME, alone on the 8-core machine): 228 unit tests passed, and signoff/int1.toml, signoff/int2.toml,
signoff/comparator.toml and signoff/eucans.toml ended SIGNOFF PASS, with the five planted faults caught (three
in the whole circuit, one layout fault each in integrator 1 and the comparator). No whole-circuit log holds
'Timestep too small' or 'gmin stepping failed'. It took 39.3 minutes and 4.32 hours of user CPU. Two block
benches' operating points failed gmin stepping: the model's OTA2 gain deck at tt and ss_cold (and the same
deck in the swing bench's model side), which fell to the transient fallback and read low at ss_cold (the
section above), and the stability bench's phase-1 deck at ff_cold, where source stepping then converged. The
gain deck was mended after run O.

Run P, `.ci/run` on a clean clone of the commit with the mended gain deck and the layout procedures shared by
both integrators (the four GDS unchanged), ended SIGNOFF PASS in all four configurations with the same
five faults caught, in 42.6 minutes and 4.56 hours of user CPU. The drawn blocks' own rows, every transistor
row and the self-test came out as in run O in every printed digit. The model's OTA2 gain read 69.16 dB at
ss_cold and its operating point converged at every corner. The model rows moved where the gain or the seeded
noise moved: snr 81.10 and 80.87 dB at tt and ss_cold (81.22 and 81.26 in O), 80.69 dB at ss_hot as before.
The stability bench's phase-1 deck at ff_cold still fails gmin stepping and converges by source stepping.

Run Q, `.ci/run` on a clean clone of the commit after P (the comparator's narrow fingers on the shared sideways
wiring of the layout procedures, its GDS unchanged), on another 8-core machine, empty HOME and alone on it:
exit 0, 228 unit tests passed, SIGNOFF PASS in all four configurations with the same five faults caught, and
every row's worst figure in the four sign-off tables equal to run P's as the README prints
it (the faults' own figures were not compared). make test took 1,799 s wall (30.0 minutes), 11,787 s user
and 92 s system CPU: the same work as P in 30% less time, so the machine, not the design, made the difference.
The stability bench's phase-1 deck at ff_cold again fails gmin stepping and converges by source stepping.

## Decimation filter: a runt VALID pulse at a mode change

The filter's clear is a flop (clear_n) that resets the data path asynchronously, so that the clear costs no
gate in front of every register. In the first cut, a word that fell due at the edge where clear_n fell was
written, and VALID rose, and the clear then reset both at once. The reset test's author found it in Icarus
as a zero-width VALID pulse in about 1 of 140 mode changes of a sweep; in silicon it would be a runt pulse
of a clock-to-output delay plus the reset's delay, which a block that used VALID as an edge could take as a
word. Fix: the word, VALID and SETTLING are written only while the clear's own input (keep) is high, so
nothing is written at the edge that sets the clear. The reference's words are unchanged, since the filter
restarts there anyway; the filter bench and the reset test gave 0 failures and 0 unknown outputs after the
fix (`signoff sim signoff/eucans.toml decimator`).

## Decimation filter flow over its four-minute aim

In the first routed run of the filter, on one thread, the detailed router's first pass alone took 5:53. The levers kept in
flow/decimator: area mapping in synthesis (first routing pass from 5:53 to 2:50), one site of padding between
cells (pin access from 80 s to 8 s), a 500 um die in place of 450 um (first pass from 2:39 to 1:49) and lower
global-routing capacity on Metal2 and Metal3 (routing from 4:47 to 3:51). A 600 um die, two sites of
padding, tighter Metal2 limits, placement without timing and other routing tracks gave nothing more. The
whole bench then took 5:49 wall and 354 s of CPU alone on the machine, with detailed routing 225 s of it.
Clocking the registers on the rising edge of one inverted clock, in place of the falling edge (which the
kit's flops do not have, so synthesis puts an inverter at every flop), was tried on a copy: 7,429 cells
against 7,457 and 5:28 against 5:49, no real gain, so the filter keeps the falling edge as bist_seq does.
The filter's bench time is recorded with the CI time in the README.

## CI run R, with the decimation filter

`.ci/run` on a clean clone of the commit that added the decimation filter (run R, empty HOME, alone on the
8-core machine of run Q): exit 0, 310 unit tests passed, SIGNOFF PASS in all four configurations, with six
faults caught (four in the whole circuit, among them the filter's CIC one bit narrow with 26 failures at OSR
512). Every transistor figure and the drawn blocks' own rows equal run P's to the printed digit. The model
rows moved with the records' later start (4,096 cycles after reset): snr 80.46 dB at ss_hot against 80.69 dB,
snr_m2p5_stretch 81.72 dB against 82.10 dB, dr 86.70 dB against 86.57 dB. make test took 2,420 s wall
(40.3 minutes) and 14,556 s of user CPU, 10.3 minutes and 2,769 s more than run Q on the same machine.
The filter's own benches account for 513 s of that CPU and 52 s of the wall time (README, Simulation cost);
the rest is in benches that did not change and was not traced, since run Q's per-bench times were not kept.
Run S, of the review commit after R (code shared between readers, no behaviour changed), on the same machine:
exit 0, SIGNOFF PASS in all four configurations with the same six faults caught, every sign-off figure equal
to R's, in 36.4 minutes (2,186 s wall, 13,441 s user CPU), 3.9 minutes less than R.
Run T, of the commit after S that mended the datasheet's Reset and Clocking sections (documents only), alone
on an 8-core machine: exit 0, SIGNOFF PASS in all four configurations with the same six faults
caught, every sign-off figure equal to R's, in 41.5 minutes (2,491 s wall, 16,564 s user CPU), 5.1 minutes
more than S for the same work. Not an attempt at ci_time: nothing that runs changed.
