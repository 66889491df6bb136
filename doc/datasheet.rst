vga24 datasheet
===============

vga24 is a 24 GHz variable-gain amplifier hard macro in IHP SG13G2 for a 22 to 26 GHz radar
receiver. It amplifies a differential signal from a 100 ohm source into the 50 fF per side of a
mixer input. Two differential NMOS cascode stages carry the gain, and each cascode gate returns
to its bias through a coil that resonates with the gate capacitance above the band, which
raises the stage's transconductance at 24 GHz. A shunt coil from each stage-1 gate to its bias
line resonates the input capacitance, so the gates see the whole pin voltage across the band.
Stage 2 steers part of its current into the supply under a 3-bit thermometer gain code. A constant-gm reference biases both stages, and a
4-bit binary DAC adds a trim current that production sets once from one tester measurement.

The core (both stages and the bias mirror) is drawn, and every transistor figure here
simulates its extraction (capacitance only) inside the macro. The coils, resistors, MIM
capacitors, the reference and the DAC around it are simulated from their schematics. A
Python model, built from block testbenches alone, predicts gain, gain steps, noise figure and
compression, and its figures are given beside the transistors'.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - RF input from a 100 ohm differential source, AC coupled on chip
   * - outp, outn
     - output
     - RF output into the mixer, 50 fF per side, DC at vdd through the load coils
   * - gain1, gain2, gain3
     - input
     - gain code, thermometer, 000 is maximum gain and 111 minimum
   * - trim0 to trim3
     - input
     - trim code, binary, trim3 is the MSB
   * - pd
     - input
     - power-down, asserted high
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - ground and substrate

Logic inputs swing from vss to vdd. Each gain bit switches its own dump cascode, so all eight
gain codes are defined. Only the four thermometer codes (000, 100, 110, 111) are specified.

Operation
---------

Gain and trim codes
~~~~~~~~~~~~~~~~~~~
Gain is the differential output voltage over the differential input voltage at the pins, with
the 100 ohm source and 50 fF per side in place, at 24 GHz. Code 000 gives the maximum gain and
each further bit of the thermometer code switches in one more dump cascode, so the gain falls
by about 4.0, 6.3 and 6.8 dB per step at tt (model testbench, run L). The trim code adds 0 to
15 DAC units to the 40 units of the reference current, and both stages follow it. A trim step
moves the gain by at most 0.61 dB (data/trim_table.csv, from code 0 to 1 of the ss part at
-40 C and 1.32 V).

Trim procedure
~~~~~~~~~~~~~~
The tester measures the differential S21 between 100 ohm ports at 27 C, 1.2 V, gain code 000
and trim code 6. The procedure (``python3 -m vga24.trim S21_DB``) places the part between the
tt, ss and ff curves of data/trim_table.csv by that value and predicts its gain at every code at
-40, 27 and 125 C and at 1.08, 1.2 and 1.32 V. A code counts only if its predicted gain lies in
12.5 to 15.5 dB at 27 C and 1.2 V and in 12 to 16 dB at every point of that grid. Of those, the
procedure returns the code whose predicted range is centred nearest 14 dB, the lower one on a
tie. The code is then held over supply and temperature. The procedure refuses the die, exits
with status 1 and names the rule in its message in these cases:

- the measured value is not finite,
- it lies more than 1 dB below the lowest or above the highest S21 at code 6 in the table (the
  ss and ff parts), because beyond the outermost parts the drift is only their slope carried on,
- no code reaches 12.5 to 15.5 dB at 27 C and 1.2 V,
- no such code holds its whole predicted drift within 12 to 16 dB.

``make trim-table`` generates the table from the extracted core.

.. image:: trim_table.png

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~
With pd asserted the reference, the DAC, the start-up branch and every RF gate are off. The two
cascode-gate lines are inverters of pd, which pull to vss, the dump gates are held at vss, and
the replica node is pulled down. After pd falls the reference starts, each stage's gate-bias
line charges through its 1 kohm feed, and the output envelope settles within 1 dB in 56.9 ns at
tt and 69.7 ns at ss, 1.08 V, -40 C (run L). The reference's own start time is not recorded. The
startup testbench found iref at 0.99999 to 1.00000 of its good state 900 ns after the release
and at the end of a 10 us supply ramp at every corner (run L). Before the release the output lies
97.6 dB or more under its final value at every corner.

Some nodes have no defined level in power-down: the drains of the CS devices of both stages,
which sit between an off CS device and an off cascode, and the sources of the DAC units that
are off, which sit between an off switch and an off unit. Only leakage sets them. A DC
operating point with pd asserted therefore needs gmin stepping, and at ss, 1.08 V, -40 C
ngspice reaches it only through its transient fallback after gmin and source stepping fail,
which signoff reports for the startup testbench ("an operating point converged only by
ngspice's transient fallback, so a node may float or be unsettled", run L). A simulation of
the macro in power-down should start from a transient or expect that fallback. The nodes carry
no current, and the wake testbench, which releases pd from such an operating point (at ss_cold
also reached through the fallback), settles as above at every corner. A device to hold the CS drains would load every RF drain, so none is
added.

The envelope below is from the wake testbench, which trims first and then releases pd with a
100 ps edge while a -40 dBm tone at 24 GHz is applied.

.. image:: wake_envelope.png

Figures
-------
Every figure is the specification's row at every sign-off corner (tt: tt, 1.2 V, 27 C; ss_hot:
ss with wcs passives, 1.08 V, 125 C; ss_cold: the same at -40 C; ff_cold: ff with bcs passives,
1.32 V, -40 C), and where the row says so also at -40, 27 and 125 C on each of them. "Extracted"
means the macro with the extracted core, "schematic" the reference, DAC and mirror from their
schematics, and "model" the Python model. Run L is ``signoff run signoff/vga24.toml`` on commit
087cd63 (2026-12-24, 8 cores). It failed only on the rows of signoff/pending (band and the
three noise rows) and on gain_trimmed_mismatch, then still listed as pending although met, and
its three planted faults were caught. Run K is ``signoff run signoff/vga_core.toml`` inside the
clean-clone CI run of commit b6896df (DRC, LVS, core_stability and the layout fault); the core
has changed only in comments since. The trimmed gain at a sign-off corner is the trim table's
own entry, since the table is built on the same process corners, and the mismatch samples and
the crossings are the evidence for the procedure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst corner
     - Run, made from
   * - Maximum gain after trim, code held, -40, 27 and 125 C
     - 12 to 16 dB
     - 14.48
     - 13.03 (ff, -40 C)
     - L, extracted
   * - The same with vdd at 1.08 and 1.32 V
     - 12 to 16 dB
     - 13.96, 13.96
     - 13.71 (ff, 27 C, 1.32 V) to 15.00 (ff, 27 C, 1.08 V)
     - L, extracted
   * - The same, 12 mismatch samples at -40 and 125 C
     - 12 to 16 dB
     - 13.76 to 15.25 at -40 C, 14.20 to 14.81 at 125 C
     - 15.25 (tt, -40 C, sample 12)
     - L, extracted
   * - Reference current of each mismatch sample over the nominal die's, 27 C (project row)
     - 0.94 to 1.06
     - 0.955 to 1.054
     - 1.054 (sample 9)
     - L, schematic reference
   * - Untrimmed gain at trim code 6
     - printed
     - 13.96
     - 9.28 (ss, 125 C) to 15.09 (ff, 125 C)
     - L, extracted
   * - Gain control range, 000 to 111
     - at least 15 dB
     - 17.21
     - 16.55 (ss_hot)
     - L, extracted
   * - Gain at 22 and 26 GHz against 24 GHz, code 000
     - at least -3 dB (project row)
     - -8.96
     - -10.20 (ss, -40 C), open
     - L, extracted
   * - Gain falls at every thermometer step
     - stretch
     - yes
     - yes
     - L, extracted
   * - Least mu, 100 ohm differential ports, 1 to 60 GHz, every code
     - above 1
     - 1.065
     - 1.049 (ss_cold)
     - L and K, extracted
   * - Least mu, 25 ohm common-mode ports, -40, 27 and 125 C
     - above 1 (project rows)
     - 1.085
     - 1.069 (ss, -40 C)
     - L, extracted
   * - Kick growth
     - at most 0.3 (project row)
     - 0.0013 (-40 C)
     - 0.0013 (tt, -40 C)
     - L, extracted
   * - Kick decay
     - at most 0.5 (project row)
     - 0.035 (125 C)
     - 0.048 (ss, -40 C)
     - L, extracted
   * - CS headroom above VDSAT, trim 0 and 15, every code
     - at least 80 mV (project row)
     - 251.3
     - 101.9 (ss, 125 C)
     - L, extracted
   * - Noise figure, 24 GHz, code 000, each corner's own temperature
     - at most 8 dB
     - 7.87
     - 10.73 (ss_hot), open
     - L, extracted
   * - The same at -40, 27 and 125 C (project row)
     - at most 8 dB
     - 6.67, 7.87, 9.56
     - 10.73 (ss, 125 C), open
     - L, extracted
   * - The same at 27 C with vdd at 1.08 and 1.32 V (project row)
     - at most 8 dB
     - 8.10, 7.99
     - 8.59 (ss, 1.08 V), open
     - L, extracted
   * - Wake-up, within 1 dB after pd release
     - at most 200 ns
     - 56.9
     - 69.7 (ss_cold)
     - L, extracted
   * - Output before the release over its final value
     - under -20 dB (testbench check)
     - -102.2
     - -97.6 (ss_hot)
     - L, extracted
   * - Gain of the woken macro, trimmed
     - 12 to 16 dB
     - 14.47
     - 13.02 (ff_cold)
     - L, extracted
   * - Supply current, trim 15, highest over the gain codes
     - at most 20 mA
     - 12.99
     - 13.03 (ff_cold)
     - L, extracted
   * - The same at 125 C (idle testbench, power_down_current points)
     - at most 20 mA
     - 16.15
     - 18.12 (ff, bcs, 1.32 V)
     - L, extracted
   * - Power-down current, 125 C, the higher of the two pin states
     - at most 5 uA
     - 0.785
     - 2.941 (ff_cold, pins high)
     - L, extracted
   * - Reference after a supply ramp and after pd release, over its good state
     - 0.9 to 1.1
     - 0.99999
     - 0.99999 (tt) to 1.00000
     - L, extracted core with the reference and DAC from their schematics
   * - Model maximum gain against the transistors
     - within 1 dB
     - 0.011
     - 0.015 (ff_cold)
     - L, model and extracted
   * - Input 1 dB compression
     - at least -22 dBm (stretch)
     - -14.9
     - -16.1 (ss_cold)
     - L, model

Rows still open, with their best figures and the attempts made, are in signoff/pending, which CI
prints.

.. image:: gain_frequency.png

.. image:: held_gain.png

.. image:: stability.png

.. image:: noise_figure.png

The plots are drawn by ``make plots`` (vga24/plots.py) from the runs named in their captions.

Model
-----
The model (vga24/model.py) holds each stage as a transconductance into its tank, per side of the
differential pair:

- gm_k, the short-circuit transconductance with the cascode gates tied to their line (no boost),
- B_k = Gm_k / gm_k, the boost of the gate coils,
- s_2(code) = Gm_2(code) / Gm_2(000), the share of stage 2's CS current that the signal cascode
  keeps against the dumps,
- z_k(code), the transfer impedance from the stage's outputs to the next node, which holds the
  load coil, its shunt, the stage's own output admittance and its load.

The gain is h_in gm_1 B_1 z_1 gm_2 B_2 s_2(code) z_2(code), with h_in the gate over pin voltage
at the input. The noise figure is the Friis cascade of each stage's own noise (the .noise
contributions of its devices and passives) referred to a 100 ohm source at 290 K. Each stage
compresses by 1 dB where its DC gate transfer (as a describing function) has lost 1 dB or where
its output swing reaches its cascodes' margin above VDSAT, and the two stages cascade to an
input 1 dB compression point in dBm available from the source.

Every parameter comes from three block testbenches at the same point (vga24/blocks.py): the
reference with its DAC, loaded by the core's replicas, gives iref at every trim code, and each
stage, inside the macro's own passives with its reference replaced by that current, gives its
short-circuit current with its gates forced, its tank with its gates at AC ground, its own
noise and its large-signal transfer. The model testbench (``model``) builds the model from these
alone and compares it with the whole circuit at the trim code that the procedure returns for
the die. Because the currents are read with the gates forced and the tanks with the gates at AC
ground, the maximum gain is the exact cascade of the two stages, and the model's error measures
its bookkeeping. The steps leave out the change of stage 2's input admittance with the code.

.. list-table:: Model against the extracted transistors at 24 GHz, gain code 000 (run L)
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain, model and transistors (dB)
     - Model error (dB)
     - Steps 000-100-110-111, model (dB)
     - Steps, transistors (dB)
     - Noise figure, model and transistors (dB)
     - Input 1 dB compression, model (dBm)
   * - tt
     - 7
     - 14.49, 14.48
     - 0.011
     - 4.04, 6.35, 6.88
     - 4.04, 6.32, 6.85
     - 7.86, 7.87
     - -14.9
   * - ss_hot
     - 15
     - 13.09, 13.08
     - 0.013
     - 3.89, 6.17, 6.71
     - 3.80, 6.09, 6.66
     - 10.72, 10.73
     - -15.4
   * - ss_cold
     - 15
     - 13.72, 13.70
     - 0.011
     - 3.77, 6.15, 6.91
     - 3.79, 6.13, 6.88
     - 7.34, 7.35
     - -16.1
   * - ff_cold
     - 4
     - 13.04, 13.03
     - 0.015
     - 3.70, 6.10, 6.93
     - 3.74, 6.09, 6.89
     - 6.32, 6.33
     - -13.4

The model's steps turn the phase by -1.5, 2.5 and 6.3 degrees at tt. In the model, stage 1
carries 61% of the added noise at tt and 52% at ss_hot (the first Friis term over the sum of
both, run L). The boost of the gate coils is 1.10 in stage 1 and 1.18 in stage 2 at tt, the
gate loops resonate at 38.7 and 31.9 GHz, the tanks peak at 24.0 and 24.4 GHz, and the gain
moves 2.9 dB per dB of stage current (run L). The model testbench also prints the split of the
whole macro's added noise by element group, which ``make noise`` records element by element in
data/noise_split.csv.

Input compression
~~~~~~~~~~~~~~~~~
At tt, 27 C, 1.2 V and gain code 000, at the trim code that the procedure returns for the die
(7), the extracted macro compresses by 1 dB at -14.80 dBm available from the 100 ohm source,
and the model gives -14.94 dBm at the same point (run L). ``make compression``
(benches/compression.py) applies one 24 GHz tone per level and takes the gain as the ratio of
the output and input pin voltages' fundamentals over the last 24 periods of a 60 ns record. A
tone switched on pulls the stage-2 gate bias, which recovers through the 4 kohm gate resistors
(xrg2p and xrg2n in cells/vga24.sp); on the first drawn core, with 10 kohm, that took about
12 ns, and a 3 ns record read the point 0.4 dB low. The small-signal gain of the record is
14.52 dB against 14.48 dB from AC. The gain falls steadily from the smallest level, without the
expansion that the first drawn core showed (0.24 dB up to about -16 dBm).

.. list-table:: Gain of the extracted macro against the available input level, tt, code 000, trim 7
   :header-rows: 1

   * - Level (dBm)
     - -35
     - -25
     - -20
     - -16
     - -14
     - -12
     - -10
     - -8
     - -6
   * - Gain (dB)
     - 14.52
     - 14.35
     - 14.05
     - 13.66
     - 13.43
     - 13.10
     - 12.62
     - 11.92
     - 10.91

The record is data/compression.csv (``make compression`` on 2026-12-24 at commit 346f823, about
50 minutes on three cores). The model reads the point within 0.2 dB here. It takes each stage's
output as compressed by 1 dB when its peak swing reaches its cascodes' margin above VDSAT
(0.49 V per side at tt) or its gate transfer has lost 1 dB, and combines the stages' limits as
if each were a cubic term.

Power-down current by block
---------------------------
With pd asserted, the supply current at 125 C splits over the blocks as below, the higher of
the two states of the code pins (all low and all high). The RF stacks draw part of their
leakage through the load coils and shunts, which are sensed apart from the core's own vdd pin.
The figures are from ``make leakage`` (benches/leakage.py, a transient as the idle testbench
takes it) on 2026-12-24 at commit 087cd63, and the limit is 5 uA for the whole macro. The
reference leaks most: its 0.5 um PMOS mirror and cascode units, sized for matching, hold the
whole supply with their gates pulled to vdd.

.. list-table::
   :header-rows: 1

   * - Corner at 125 C
     - Macro (uA)
     - Core at its vdd pin (uA)
     - RF stacks through the load coils (uA)
     - Reference (uA)
     - DAC (uA)
   * - ff, bcs, 1.32 V
     - 2.941
     - 0.510
     - 0.340
     - 2.036
     - 0.056
   * - tt, typ, 1.2 V
     - 0.785
     - 0.125
     - 0.082
     - 0.562
     - 0.016
   * - ss, wcs, 1.08 V
     - 0.192
     - 0.033
     - 0.011
     - 0.143
     - 0.005

The four parts add up to the macro's current within 0.001 uA.

Layout
------
.. image:: vga_core.png

The core is 156.39 um by 42.80 um (``make layout``, ``make picture``). Each stage is a 2 by 2
common-centroid array of CS and cascode strips on shared diffusion, with the replica finger and
two dummies in the centre gap and shorted dummies at the ends. The p and n halves mirror about
the horizontal centre line. The dump units of stage 2 (5 um, two fingers each) run in a row on each side, and the
cascode-gate line switches and the dump-gate logic sit between the stages.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - x, y (um, from the lower left corner)
   * - in1p, in1n
     - TopMetal1
     - 1.00, 28.00 and 1.00, 14.80
   * - cas1p, cas1n
     - TopMetal1
     - 19.72, 41.80 and 19.72, 1.00
   * - out1p, out1n
     - TopMetal1
     - 39.12, 41.80 and 39.12, 1.00
   * - in2p, in2n
     - TopMetal1
     - 121.40, 41.80 and 121.40, 1.00
   * - cas2p, cas2n
     - TopMetal1
     - 139.20, 41.80 and 139.20, 1.00
   * - outp, outn
     - TopMetal1
     - 155.39, 31.00 and 155.39, 11.80
   * - vcas1, vcas2
     - Metal3
     - 58.04, 42.30 and 104.31, 42.30
   * - pd, gain1, gain2, gain3, iref
     - Metal3
     - 59.04 to 63.04 in 1 um steps, 0.50
   * - vdd
     - TopMetal2
     - 2 um rails along the top and bottom edges
   * - vss
     - TopMetal2
     - 2.2 um rail on the centre line

The positions are the port labels of build/vga_core.gds as ``make layout`` draws it at commit
7c11872. The Metal3 ports reach 0.15 um beyond the top and bottom edges.

Known limits
------------
- The boosted stages are regenerative and the band is narrow. At tt, code 000 and trim 8 the
  band within 3 dB of the 24 GHz gain runs from 23.15 to 25.17 GHz, and 22 and 26 GHz are
  8.9 and 7.7 dB down (``make plots``, 2026-12-24, the previous reference), so the band row
  (at least -3 dB) is open at -10.20 dB worst (run L). Four attempts at stagger-tuned, lower-Q tanks are recorded in
  doc/failures.rst. The load coils, outside the core, must be re-centred after
  any change of the drawn core.
- The gain moves about 2.6 to 3.0 dB per dB of stage current (model testbench, run L), so the
  untrimmed gain at code 6 spans 9.28 dB (ss, 125 C) to 15.09 dB (ff, 125 C) over the corners
  and temperatures. Every process corner trims into the window, and the twelve mismatch samples
  at tt hold 13.76 to 15.25 dB at -40 C and 125 C, with their reference currents within 0.955
  to 1.054 of the nominal die's (run L). A die whose tester S21 lies more than 1 dB beyond the
  table's ss or ff part, or for which no code holds 12 to 16 dB over the table's temperatures
  and supplies, is refused by the procedure.
- The trimmed gain at a sign-off corner is the trim table's own entry, because the table is
  generated on the same process corners that CI judges. The mismatch samples and the crossings
  are the dies the table was not built on, and their misses are listed in signoff/pending.
- At a held code the gain moves by -0.51 and -0.52 dB at tt from 1.2 V to 1.08 and 1.32 V. The
  least held gain (13.03 dB) is at ff, 1.32 V, -40 C (run L).
- The noise figure is 7.87 dB at tt and 10.73 dB at ss_hot, over the 8 dB limit there, and it
  rises with temperature on every part: at 125 C it is 9.56 dB on the tt part and 8.90 dB on
  the ff part, and at 27 C and 1.08 V 8.10 dB on the tt part (run L). The input pair alone
  gives 3.11 and 4.41 dB. Stage 2 carries 39% of the added noise at tt and 48% at ss_hot, and
  the stage-1 cascodes 22% and 20% (model testbench, run L). Moving
  gain into stage 1 with its load shunts lowered the figure at ss_hot to 9.6 dB but the range
  under 15 dB (Design failures).
- The wake testbench follows the output for 120 ns after the release, so it proves settling up
  to 100 ns, and a part that settles later fails it although the specification allows 200 ns.
  Its tone is set 0.3% below 24 GHz, by the trapezoidal rule's frequency warping at its fixed
  1.25 ps step, so that the envelope reads the circuit at 24 GHz (within 0.03 dB of AC).
- At the crossings of the specification's ranges that no sign-off corner holds (``make
  crossings``, commit 346f823), ss transistors with bcs passives at 1.08 V trim to code 7 and
  hold 11.77 dB at -40 C and 11.27 dB at 125 C, under the 12 dB limit, because the procedure
  predicts the drift of a part with its own passives while the stage-2 rsil load shunts are low
  on bcs parts; at 125 C they also leave the CS devices 47.9 mV of headroom, because R is low on
  bcs parts and the stage current rises when hot. The noise figure misses at three of the four
  crossings (9.36 to 10.43 dB).
- The model's gain steps leave out the change of stage 2's input admittance with the code.
- The least differential mu is at 1 GHz, the lowest frequency of the stability testbench, so
  mu below 1 GHz is not covered.
