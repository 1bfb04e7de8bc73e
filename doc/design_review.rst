Design review of the EUCANS plan
================================

The plan was worked through by reviewers who had no part in it, with hand calculations and ideal
difference-equation models of the loop. No SPICE was run for the review. Each fault below was shown with a
failing case, and the plan was changed before design work started. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ideal loop's quantisation noise at -5 dBFS (65536 points, Hann window, bins 1 to 256) is 10 to
       11 uV, an SQNR of 85 to 86 dB. The linear formula gives 3 uV, so the first design point (82.7 dB)
       fell short of the tool's own floor.
     - blocks the design point
     - The scaling tool simulates the loop for its quantisation noise. The SNR floor is 83 dB and Cs1 is
       2 pF (8 units of about 250 fF).
     - scaling test of the ideal SQNR (within 1 dB of 86 dB); snr row of the model
   * - 2
     - Input-referred noise read against the signal source in the phase-2 configuration is divided by the
       signal gain Cs1/Ci1, not the noise gain, so OTA noise reads about 8 times high (85 uV).
     - blocks noise, snr, dr
     - The noise bench names the noise input at OTA1's own input with a 0 V source in series, and refers
       low-frequency OTA noise to the modulator input with a gain of one.
     - noise script tests (closed-form integrals and bandwidth); noise row at ss_hot
   * - 3
     - With 20 um2 input devices the sg13_lv PMOS flicker noise alone gives 18.5 uV in band, and 20 um2
       NMOS sinks add 10 uV, against a 20 uV row.
     - blocks noise
     - OTA1 input devices of at least 110 um2 each, sinks and sources of at least 130 um2.
     - noise row at ss_hot; areas and reasons beside the devices in the ota1 schematic
   * - 4
     - A reset switch across Ci ties each OTA input to its output at 0.6 V. A PMOS input pair at ss_cold
       and 1.08 V works only up to about 0.43 V, so both OTAs are dead in reset and OTA1 needs 7 to 26
       cycles to recover.
     - loses margin on swing, selftest, function
     - Reset shorts outp to outn and inp to inn and holds the OTA inputs at VCMI, so each Ci keeps
       VCM - VCMI. RST is held while RSTN is low, which covers power-up.
     - startup row; the selftest bench prints OTA1's input common mode in reset
   * - 5
     - At the rational 0.75 FS input the loop ties after reset (x2 exactly zero) and falls into one of
       several limit cycles. x1 peaks at 0.464 or 0.357 Vref depending on the first decision, so model
       and transistors can disagree by 23 to 30 %.
     - blocks agreement; swing2 at risk
     - RST presets the comparator's SR latch to D = 1 and is released in phase 1. The scaling tool takes
       the worst swing over both first decisions with residues and offsets of 0.02 Vref. The model starts
       from the same first decision.
     - scaling test of both first decisions; swing2 and agreement rows
   * - 6
     - A self-test group fixed at 2 units gives counts of 77 and 51 (on the window edges) if the tool
       rounds Cs1 to 10 units.
     - blocks selftest for some tool outputs
     - Cs1 is a multiple of 4 units and group A is exactly Cs1/4.
     - scaling test of the unit counts; selftest rows
   * - 7
     - Stability was checked in phase 2 only. In phase 1 only Ci is in feedback (beta near 1) with a light
       load, so a 60 degree phase-2 margin falls to 20 to 40 degrees.
     - loses margin, ringing in phase 1
     - Stability is measured in both phase configurations and each figure is the lower margin.
     - stability rows
   * - 8
     - When the bottom plates move from the input to the DAC level, the output first steps the wrong way
       (0.56 to 0.91 Vref at 0.75 FS) before settling at 0.46 Vref, so a waveform maximum reads near
       1 Vref.
     - blocks swing1 and agreement if read from the waveform
     - The swing bench samples each output just before ph1 and ph2 fall, and prints the waveform peak
       beside it.
     - swing rows; the waveform peak is printed for the OTA's linear range
   * - 9
     - The core costs near 3 s of CPU per clock cycle, so a 400-cycle transfer takes 20 minutes and a CI
       run with 8 mismatch samples came to 41 minutes against a 30-minute aim.
     - loses margin on CI time
     - The rate is measured on the first-cut core, the transfer runs 96 cycles a level, mismatch has 4
       samples, long benches set their time-out, and planted faults aim at short benches.
     - the recorded CPU rate in the README; CI time in each closing note
   * - 10
     - TE and TP could change while ph1d is still high and move group A's bottom plate before sampling
       ends (under 0.1 count).
     - cosmetic
     - The switch decoder latches TE and TP while ph2 is high.
     - selftest rows

Review of the first landing
---------------------------

The landed whole circuit was read and run again at the corners, with the solver settings varied on copies
of the stopped decks. These faults were found, and the fixes are in the circuit and the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Whole-circuit transients stop with 'timestep too small' at fixed instants of some corners (self-test
       at ss_hot after 253.4 us and at ff_cold after 79.6 us, start-up at ff_cold after 24.9 us), so three
       rows and the planted OTA2 fault stay open. The ff_cold start-up deck goes through with reltol 1e-4.
     - blocks selftest and startup at two corners
     - One solver setting for every run in the sign-off configuration (Gear, reltol 1e-4, 10 pA, 50 uV, a
       1 Tohm shunt). CPU is won back in the netlist: a wide switch is one device with fingers. Later the
       stops were traced to a Newton iteration that diverges on a long step across a phase edge, and the
       bench clock carries breakpoints after each edge, with trtol 60 for the whole-circuit decks.
     - every whole-circuit run at every corner and mismatch sample, and the self-test on two shifted
       time grids; CPU per cycle in the README
   * - 12
     - Every whole-circuit operating point fails gmin stepping, because the CMFB control nodes have no DC
       path. Each run starts somewhere else (OTA1's output common mode at 0.24 V at tt and 1.07 V in
       mismatch sample 2).
     - results hang on an arbitrary start
     - In reset each CMFB control node is tied to its bias by a small NMOS, and both OTA outputs are tied
       to VCM, so the operating point is the reset state.
     - whole-circuit logs (no failed gmin stepping); startup row
   * - 13
     - The summing nodes sit on VCMI in reset, a 75 kohm divider with 4 pF, while the output common mode
       moves through both Ci1 (14 pF each). VCMI wanders between 0.13 and 0.39 V and OTA1's output common
       mode is still 0.1 V off VCM when a 4-cycle reset ends.
     - loses margin on selftest, swing and agreement
     - Reset holds both outputs of each OTA on VCM, so their common mode no longer moves in reset and no
       common-mode charge flows into VCMI. The self-test and swing benches print VCMI and both output common
       modes at each reset release.
     - selftest and swing benches (printed levels at reset release)
   * - 14
     - OTA1's PMOS cascode leaves saturation at 1.08 V. At ss_hot its incremental gain is 75.4 dB at zero,
       67.7 dB at 0.25 V and 61.3 dB at 0.31 V of differential output, while the gain bench looked at
       0.1 V only and reported 75.2 dB.
     - hides the real margin of ota1_gain
     - More room on the PMOS side of OTA1's output stage. The gain bench reports the lowest incremental
       gain over 0.3 V each way (0.6 Vref) and prints OTA1's linear output range.
     - ota1 row at every corner
   * - 15
     - The noise estimate (19.3 uV at ss_hot) counts kT/C of Cs1 only and leaves out Cx2, Cr2 and the
       comparator (2.0, 1.1 and 3.1 uV). With them it is 19.8 uV, and 20.05 uV with the smallest
       capacitors. The noise tests check arithmetic only, so a misplaced noise source fails no test.
     - the noise row passes by omission
     - The bench prints and adds every term. OTA1 is resized for an estimate of at most 17 uV at ss_hot on
       the extracted integrator 1. A test runs the bench's own deck with a source of known density at
       OTA1's input.
     - noise row; noise test with a known source; crossing with slow devices and the smallest passives
   * - 16
     - The scaling tool compared its design with a single-factor reference that gives integrator 2 the
       integrating capacitor of integrator 1 (12.3 pF). Most of the 44 % capacitance saving (36.4 against
       65.5 pF) therefore comes from a small integrator 2, which a designer using single factors would
       choose as well, and integrator 1 of the chosen design is in fact 13 % larger than the reference's.
     - overstates the technique's gain
     - The tool also prints a second single-factor reference with the same coefficients, whose two
       integrators share the noise budget for the least total capacitance at the 83 dB floor (32.8 pF,
       83.00 dB). Against it the chosen design has 11 % more capacitance and 26 % less mean swing. The
       datasheet shows both references.
     - scaling tests of the second reference (closed-form capacitors, SNR on the floor, least total
       capacitance); output of ``python3 -m eucans.scaling``; datasheet, Capacitor scaling

Review of the signed-off landing
--------------------------------

The signed-off design was read again as a whole: leaf netlists, benches, the model and its parameters, the
sequencer, the layout script, the configurations and the pending list. The self-test waveform of a clean CI
run was read at the reset release, and clkgen with swdec was run alone at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - swdec re-timed RST through one latch, open while ph1 is high. bist_seq moves RST just after CLK falls,
       when ph1 is still high for about 3 ns. In the sign-off self-test at tt RST fell 2.64 ns after CLK
       and rsti 0.28 ns later, so the release slipped through the open latch in the last 0.1 ns of phase 1
       instead of waiting for the next rising ph1. Which side of this race a release lands on depends on the
       corner and on the sequencer's delay, and so do the first counted decision and the ideal count (80
       from v[0..127], 79 from v[1..128]). On the old decoder at tt, the release bench saw rsti fall about
       495 ns early for RST edges 0.2, 1 and 3 ns after CLK fell.
     - one count of self-test margin, a corner-dependent release and a metastability risk
     - A latch open in phase 2 now sits ahead of the ph1 latch, so rsti changes only after a rising ph1
       whatever the sequencer's delay. The model latches RST the same way, and takes group A's test share
       from the netlist that ran, wiring included.
     - release bench at every corner, RST edges at 0.2, 1, 3, 6 and 20 ns after CLK falls (release_early
       and release_delay rows); first_decisions row, the first 16 decisions of each self-test count
       against the model's at tt; selftest rows
   * - 18
     - The stability bench built its own integrator around the schematic ota1 with estimated wire loads, so
       stability_ota1 (76.90 deg) and stability_cmfb1 (86.13 deg) carried none of the 1,205 wiring
       capacitors of the drawn integrator 1, while the README and the datasheet called every bench extracted.
     - could hide a failure; two signed-off figures named the wrong source
     - The loops are broken inside the integrator netlist that the bench's cells give (the extracted
       integrator 1), at its outputs and at its CMFB control node. The same breaks in the schematics give
       the figures again with _schematic, printed beside.
     - stability rows at every corner on the extracted integrators; tests of the loop breaks on flat and
       hierarchical netlists

Review of the plan beyond the specification
-------------------------------------------

The plan for the work after sign-off (cost cut, integrator 2 and the comparator drawn, decimation filter,
schematics redrawn) was read against the specification, the architecture and the landed project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The planted fault that swaps OTA2's CMFB references was a patch on the ota2 schematic, caught by
       startup. Once integrator 2 is drawn every whole-circuit run simulates its extraction, so the
       patched schematic would reach no run and the fault could not be caught.
     - a planted fault that can't be caught
     - The same slip is made in integrator 2's layout script as well as in the schematic, and built with the
       extraction, as the OTA1 tail fault is.
     - the fault's entry in the sign-off configuration, caught by the startup row at every corner
   * - 20
     - Finding 18 again for OTA2: once integrator 2 is drawn, stability_ota2 (76.89 deg) and
       stability_cmfb2 (84.29 deg) would carry none of its wiring while every other bench simulates it
       extracted.
     - could hide a failure; figures named the wrong source
     - The bench breaks OTA2's loops inside the extracted integrator 2, with the schematic figures beside.
     - stability_ota2 and stability_cmfb2 rows at every corner on the extracted integrator 2
   * - 21
     - The decimation filter would be checked only on bitstreams of the real-number model, so no run would
       show that it samples the transistor comparator's DOUT at the edge it assumes (DOUT is valid from
       50 ns after CLK rises, and the filter takes it on CLK's fall).
     - a timing fault between the analog core and the filter would pass every check
     - The filter runs in the self-test deck beside bist_seq through d_cosim on the transistors' DOUT, one
       instance for each mode, and its words there are compared with the reference's on the same bits. No
       cycle is added.
     - decimator_words and decimator_words_mismatch rows (selftest bench) at every corner and mismatch
       sample; in CI run R every word of the three filters (7 a run) equalled the reference's in all eight
       runs
   * - 22
     - Datasheet read as 4-cycle reset from power-up (VCMI outside 10 mV after a fast VCM ramp); DOUT
       settling quoted from an earlier core
     - misleads users; no row missed
     - Reset counts from VCMI settled; DOUT figure withdrawn
     - none

Found while signing off
-----------------------

We found this fault ourselves, while planting the OTA1 tail fault.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The real-number model moved each integrator by (1 - SETTLE) of its step, SETTLE being the output's
       miss at the normal end of phase 2. With OTA1's tail slipped to a tenth, that miss is 1.38 at ss_hot,
       so the modelled integrator 1 integrated with its sign reversed, the loop stuck at one level and the
       model bench stopped at two corners. Charge balance at the summing node loses only
       SETTLE CS / (CI + CS + CP) for good (about a ninth for integrator 1); the OTA delivers the rest in
       phase 1.
     - overstates settling loss about ninefold; the model rows go into error on a slow OTA
     - model_integrator applies the lost fraction. The healthy design's figures move by under 0.05 dB.
     - model test with misses of 0.5 and 1.38; the planted OTA1 tail fault, caught by the snr row at every
       corner
