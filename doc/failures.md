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
(3.9 us to 100 us, a few nanoseconds after a clock edge), naming ibias or vcm, which are simply the first
free nodes of the deck. Those nodes sat still within a microvolt. A run that saved every node showed
trapezoidal ringing at every time step after an edge: VINP alternated by 14 mV and the decoder outputs
by 13 mV, step after step, because the time step was far longer than the time constants of those nodes.
These were tried on the start-up deck at ff_cold and a self-test mismatch sample at tt (hand runs,
schematic), each of which failed with the defaults:

| Change | Start-up, ff_cold | Self-test sample 1, tt (15 us) |
|---|---|---|
| 2 pF pad capacitance on IBIAS | failed | failed |
| 1 Tohm shunt on every node (rshunt) | failed | failed |
| 10 times more Newton iterations a step | failed | failed |
| damped trapezoidal rule (xmu 0.3) | failed | ran through |
| ideal resistor in place of the kit's in the bias reference | failed | not run |
| KLU solver | failed | ran through |
| tolerances of 10 pA and 50 uV | failed | failed |
| Gear integration | failed | ran through |
| Gear integration with tolerances of 10 pA and 50 uV | ran through | ran through |

The bench fixture now uses Gear integration, a 1 Tohm shunt, an abstol of 10 pA and a vntol of 50 uV. The
pad capacitance stays, because the pin has it. Gear costs about 1.3 to 1.8 times the CPU time of the
trapezoidal rule on these decks.
