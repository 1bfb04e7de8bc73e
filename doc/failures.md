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
