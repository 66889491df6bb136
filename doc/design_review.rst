Design review
=============

The plan was read against the specification by reviewers who had no part in it, working
concrete cases by hand calculation and small half-circuit models. No ngspice run was made
in the review. The table keeps each finding, the fix taken into the design or the reason
for none, the run that covers it and its state. A second set of cases, found by reading the
plan, follows, then the findings measured on the first cut and the review of the revised
plan. "Open" means the covering run exists and the row is on the pending list.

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
     - The load tanks carry rsil shunts (+3100 ppm/K), which rise when hot and offset the coils' metal. The first drawn core put rhigh in the reference resistor instead, whose process spread the trim could not span (see V2).
     - gain_trimmed at -40, 27 and 125 C on every corner
     - met, see V2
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
     - over the aim: the wake transient on the extraction runs at 1.25 ps steps (see Design failures) and takes about 33 minutes a corner on a loaded machine, and the last clean-clone CI took 57 minutes on 8 cores. Faults aim at the stab and trim testbenches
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
     - Each kick is followed for 5 ns, and a decay figure requires the ringing to fall from the 1 to 2 ns window to the 4 to 5 ns window. The floor under the 1 to 2 ns window is now 0.1% of the kick's first response (see V5).
     - kick bench, decay row, measurement tests
     - built

Not adopted
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Reason
   * - A configuration of kind models cannot judge DRC, LVS or extraction, and no configuration of kind analog could be added.
     - The first half holds and was planned for: signoff/vga_core.toml, of kind analog, judges the drawn core. The second does not, because signoff's lock check fails only blocks of kind block for limits of their own, and vga_core's limits are locked in signoff/vga_core.limits.toml. Covered by ``signoff run signoff/vga_core.toml`` (DRC, LVS and core_stability pass).
   * - A 5-bit trim DAC.
     - The specification fixes a 4-bit DAC, so the reference code and the span moved instead (see P5).

Measured findings on the first cut
----------------------------------

The first cut was measured on the schematic after it landed. Each finding is a case that
failed in simulation. "Met" and "open" refer to the sign-off run named in the README, on the
extracted core; an open row is on the pending list with its best figure and its attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - State
   * - V1
     - The shared cascode-gate line (one VGS plus 2.2 kohm times icas) left the CS devices 60 mV into triode at tt, trim 15, and 26 mV at ss, 1.08 V, -40 C, where the held gain fell to 9.7 dB and rose no more with the trim code.
     - serious
     - Each stage's gate coils return to their own line, an inverter of pd (PMOS to vdd, NMOS to vss) with 1 pF beside it. Stage 2's signal cascode is as wide as its CS device, since at code 000 it carries all of the current.
     - project row headroom (at least 80 mV, trim 0 and 15, every gain code, -40, 27 and 125 C)
     - met, least 93.8 mV at ss, 125 C
   * - V2
     - An L = 1 um reference held its own gm, not the CS gm, so the held gain fell 2.1 dB at -40 C.
     - serious
     - The reference pair has the CS length and its diode runs at the CS density, so the CS gm follows 1/R. R is all rppd, and the coils' metal is offset by rsil shunts on the load tanks rather than by rhigh in R, because rhigh's 25% process spread, squared in the stage current, spread the held gain beyond the trim span (block testbench ``make bias``: CS gm within 0.994 to 1.013 of its 27 C value from -40 to 125 C on every part).
     - gain_trimmed at -40, 27 and 125 C, bias block testbench
     - met: held gain 12.44 to 15.01 dB at -40, 27 and 125 C on every process corner (the sign-off run named in the README)
   * - V3
     - 420 um of off dumps per side cost 4 dB of stage 2.
     - serious
     - 4, 10 and 28 units of 10 um (6.6 signal-cascode widths), gates switched between vcas2 and vss. ``make share`` on the schematic core at tt, trim 6 (2026-12-22, with the load coils set for the extraction, so both stages are detuned): 17.6 dB of range, and the dumps cost 6.2 dB against a stage 2 with them deleted, about twice the 3 dB budget.
     - gain_range, stage-2 share testbench
     - range met at every corner; the cost is over budget
   * - V4
     - A common-mode kick on stage 2's cascode gates moved stage 1's through the shared vcas and vdump.
     - serious
     - Separate cascode-gate lines, no vdump, and each stage's CS gate bias fed from the replica through its own 2 kohm and 1.35 pF.
     - kick testbench (both modes, every node pair), common-mode mu row
     - met
   * - V5
     - The decay figure passed an undamped ring at 0.9% of the kick and a ring growing from 0.5%, and failed a slow 5 mV tail.
     - serious
     - Each kick is its own transient from a settled operating point, the response below about 2 GHz is removed by a local cubic fit before the figures are taken, the floor is 0.1% of the first response and kick_decay is held to 0.5.
     - the three cases as tests of the measurement, kick_decay row
     - met
   * - V6
     - The stab testbench's ideal baluns shorted the input common mode, so common-mode stability was never judged.
     - serious
     - A four-port run with single-ended 50 ohm ports, converted to mixed mode: Sdd at 100 ohm and Scc at 25 ohm.
     - project row stability_common_mode
     - met
   * - V7
     - ff parts trimmed to code 1, whose 1.1 dB steps and hot drift gave 16.4 dB at ff with wcs passives, 1.32 V, 125 C.
     - serious
     - The trim table holds each process curve at -40, 27 and 125 C and at 1.08 and 1.32 V, and the procedure chooses the code whose predicted drift window is centred nearest 14 dB. The reference is 44 units at code 0, so no step in the table exceeds 0.60 dB.
     - procedure tests, gain_trimmed rows
     - met on the process corners; the mismatch samples miss at -40 C (gain_trimmed_mismatch, open)
   * - V8
     - Noise figure 10.8 dB at ss_hot.
     - serious
     - Input shunts replaced by neutralisation and headroom restored. The stage-1 load shunt was raised to 3 kohm for stage-1 gain, then set to 600 ohm of rsil, which holds the gain over temperature at some cost in noise.
     - noise_figure row
     - open
   * - V9
     - 23 mA at tt and 25 mA at ss_hot, trim 15.
     - serious
     - Stage currents of about 3.1 mA (stage 1) and 2.4 mA (stage 2) per device at tt, trim 6, over the plan's 2.4 mA for stage 1, because the rsil-loaded tanks that hold the gain over temperature need the gm.
     - supply_current row
     - met, 13.7 mA at ff_cold (the sign-off run named in the README)
   * - V10
     - The replica was one 1.15 um finger against 2 um CS fingers.
     - minor
     - Each stage's array holds one replica finger of its own CS finger, 2 um by 0.13 um, with dummies.
     - gain_trimmed_mismatch
     - built; the mismatch row is open
   * - V11
     - Wake-up of 144 ns, set by about 30 ns on vbias.
     - minor
     - Each stage's feed (2 kohm) times the capacitance on its line (1.35 pF decoupling, the coupling MIMs through the gate resistors) is under 7 ns.
     - wake_up row
     - met
   * - V12
     - Comments contradicted by runs, coil self-resonance of 119 to 265 GHz from too little shunt capacitance, a missing crossings module.
     - minor
     - Comments rewritten with the cells, the coil's capacitances taken from the thesis's element equations (Coil model), ``make crossings`` built.
     - coil tests, doc/crossings.rst
     - built

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - State
   * - P1
     - 17 dB of range needs at least 6.1 dump widths, whose cost at code 000 exceeds a 1.5 dB cap.
     - serious
     - Range set for about 16.5 dB with 6.6 widths, cost carried by stage 2, set on the share testbench.
     - share testbench, gain_range
     - range met; cost over budget, see V3
   * - P2
     - The supply budget was wrong by construction at trim 15.
     - serious
     - At most 2.4 mA per device at tt, trim 6, which stage 1 now exceeds at about 3.1 mA (see V9).
     - supply_current
     - met, 13.7 mA at ff_cold
   * - P3
     - With cascode gates at vdd a narrow cascode leaves the CS device in triode at ss_hot, trim 15.
     - serious
     - CS and cascode sized at ss, 125 C, trim 15 first; the stage-2 signal cascode is as wide as its CS device.
     - headroom row
     - met
   * - P4
     - A reference pair at the CS length moves the held gain 1.2 to 1.5 dB over the supply range.
     - serious
     - A cascode on the reference's K-side devices keeps their drain off vdd, and a supply compensation current into R makes iref fall about 5% from 1.08 to 1.32 V, which holds the CS gm, whose drains follow vdd while the replica's drain does not. The trim table holds the gain at 1.08 and 1.32 V, so the procedure centres the part over supply as well as temperature.
     - project row gain_trimmed_supply
     - met: 13.42 to 15.29 dB at 1.08 and 1.32 V (the sign-off run named in the README)
   * - P5
     - With iref near 12 LSB the steps near code 0 approach 0.9 dB.
     - serious
     - iref is 44 units at code 0. The gain moves about 3 dB per dB of stage current, so the spread had to come down first: with R all rppd the held gain at code 6 spans 11.4 dB (ss) to 16.6 dB (ff) at 27 C on the extraction, which 15 steps of at most 0.60 dB span.
     - procedure tests, gain_trimmed
     - met on the process corners; open for the mismatch samples
