Design review
=============

The plan was read against the specification by reviewers who had no part in it, working
concrete cases by hand calculation and small half-circuit models. No ngspice run was made
in the review. The table keeps each finding, the fix taken into the design or the reason
for none, the run that covers it and its state in the first cut. A second set of cases,
found by reading the plan, is at the end. "Open" means the covering run exists and the
row is on the pending list.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - State
   * - R1
     - Gate coil, cascode Cgs and CS drain capacitance form a Colpitts loop, hand models put poles near 40 to 55 GHz at tt and ff_cold, code 000, and mu cannot see it.
     - serious
     - A damping rppd across each gate coil, per side (300 ohm in stage 1, 110 ohm in stage 2), so both modes are damped.
     - kick bench, growth and decay rows at every corner, -40, 27 and 125 C
     - built, met at tt
   * - R2
     - A dump gate fed from vdump through a switch of hundreds of ohm follows the source at 24 GHz and the range falls to 11 to 13 dB.
     - serious
     - Each dump gate node is shared by the p and n dump devices, so the differential signal cancels there, and a PMOS pass of 10 to 40 um feeds it.
     - gain_range row, trim bench
     - built, see results
   * - R3
     - An additive DAC gives more range down than up from code 8, and one table misjudges ss and ff parts.
     - serious
     - Reference code 6, table of tt, ss and ff parts interpolated by the measured value, refusal only when no code reaches 12.5 to 15.5 dB.
     - gain_trimmed rows, tests of the trim procedure
     - built
   * - R4
     - Coil metal rises 37% at 125 C and the held code loses 1 to 1.7 dB.
     - serious
     - The reference resistor mixes rppd and rhigh so that gm rises when hot.
     - gain_trimmed at -40, 27 and 125 C on every corner
     - built, see results
   * - R5
     - RF stacks may leak 3 to 7 uA at ff, 1.32 V, 125 C.
     - serious
     - Every RF gate is pulled to vss in power-down. A footer switch is added only if the stacks leak over 3 uA.
     - power_down_current row at 125 C
     - built, see results
   * - R6
     - An ungated start-up injects tens of uA for the whole power-down.
     - serious
     - pd cuts the start-up injector and its sense branch.
     - power_down_current row, startup bench's pd-release case
     - built
   * - R7
     - The 230 ns wake transient may run past the CI budget on the extraction.
     - serious
     - 2 ps steps, saved nodes only, a 10 ns slice timed first, faults aimed at short benches.
     - CI minutes printed by .ci/run
     - timed on the schematic with ideal stand-in bias currents: a 10 ns slice after release took 9 s with the reference run, the whole 240 ns run 76 s; the full sign-off run took 9.5 minutes on 8 cores
   * - M1
     - Trim 15 draws 1.3 times the reference current.
     - minor
     - Supply current judged over every gain code at trim 15, every corner.
     - supply_current row
     - built
   * - M2
     - A diode replica at 0.55 V sets currents 15 to 30% off the CS devices at 0.3 V.
     - minor
     - The master replica has its own cascode on vcas.
     - idle and trim benches
     - built
   * - M3
     - The range depends on how much boost the signal cascode keeps.
     - minor
     - Dump widths 1.5, 3 and 6 signal-cascode widths, set at 24 GHz by simulation.
     - gain_range row
     - built
   * - M4
     - Noise figure at ss_hot near 7.3 to 7.6 dB.
     - minor
     - Noise row at every corner.
     - noise_figure row
     - open, see the pending list
   * - M5
     - The trim reference and the judged run must be the same die.
     - minor
     - The trim bench runs both in one ngspice session. The wake bench runs two sessions with one seed and compares the operating point of the die at the reference.
     - trim and wake benches
     - built
   * - M6
     - vcas near 0.9 V leaves 0.12 to 0.2 V for the icas source at ss_cold.
     - minor
     - vcas is one cascode VGS plus 0.17 V, and the icas source is a long-channel PMOS.
     - idle and startup benches at ss_cold
     - built, margin in the datasheet
   * - M7
     - Every bias node recharges from its own mirror current at wake-up.
     - minor
     - vcas carries no decoupling, vbias and vdump a few hundred fF.
     - wake bench
     - built

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - State
   * - S1
     - Stability was judged on fast silicon only at -40 C, where a loop that just passes can oscillate at 125 C as gm rises.
     - serious
     - Project rows judge growth, decay and mu at -40, 27 and 125 C on every process corner, which includes ff with bcs passives at 1.32 V and 125 C.
     - kick and stab benches
     - built
   * - S2
     - The trim table expected the pin gain with 50 fF, which a tester with 100 ohm probes cannot measure.
     - serious
     - The procedure's input is the tester's differential S21 between 100 ohm ports at code 6. The table holds S21 and pin gain against code, and the trimmed gain is still judged with 50 fF.
     - trim bench, trim procedure tests
     - built
   * - S3
     - A growth ratio taken 1 ns after a kick passes a small mode that grows slowly under a large damped response.
     - serious
     - Each kick is followed for 5 ns, and a decay figure requires the ringing to fall from the 1 to 2 ns window to the 4 to 5 ns window, above a floor of 1% of the kick's own first response.
     - kick bench, decay row, measurement tests
     - built
