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

## Whole-circuit transients stopped on the IBIAS node

The first swing, transfer and self-test runs at tt stopped with "timestep too small" on node ibias, at
3.9 us in some runs and up to 89 us in others. The pin was fed by the bench current source alone, so the
node had only the gate capacitance of the three cascode devices that it biases, and each clock edge coupled
into it. The bench fixture now puts the pin's pad, ESD and probe capacitance (2 pF) on IBIAS, and the
same 6 us stretch of the self-test runs through (hand run of the selftest deck, tt, schematic). Gear
integration also ran through but took 2.5 times as long, so it is not used.
