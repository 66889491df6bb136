vga24 datasheet
===============

vga24 is a 24 GHz variable-gain amplifier hard macro in IHP SG13G2 for a 22 to 26 GHz radar
receiver. It amplifies a differential signal from a 100 ohm source into the 50 fF per side of a
mixer input, with a 3-bit thermometer gain code and a 4-bit trim code that production sets once
from one tester measurement. The core (both stages and the mirror) is drawn and every figure
here simulates its extraction (capacitance only). The coils, resistors, MIM capacitors, the
reference and the DAC around it are simulated from their schematics. The figures are from
ngspice 45 under the project's sign-off run named in the README.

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

Logic inputs swing from vss to vdd. Each gain bit switches its own dump cascode, so all eight gain
codes are defined, and only the four thermometer codes are specified.

Operation
---------
Gain is the differential output voltage over the differential input voltage at the pins, with the
100 ohm source and 50 fF per side in place, at 24 GHz. The tester measures the differential S21
between 100 ohm ports at 27 C, 1.2 V, gain code 000 and trim code 6. The trim procedure
(``python3 -m vga24.trim S21_DB``) places the part between the tt, ss and ff curves of
data/trim_table.csv by that value, predicts its gain at every code at -40, 27 and 125 C and at
1.08, 1.2 and 1.32 V, and returns the code whose predicted range over that grid is centred
nearest 14 dB. It refuses a value that is not finite or for which no code reaches 12.5 to
15.5 dB at 27 C and 1.2 V. The code is then held over supply and temperature. ``make trim-table``
generates the table from the extracted core. A trim step moves the gain by at most 0.60 dB.

.. image:: trim_table.png

The plot is drawn by ``python3 -m vga24.plots`` from data/trim_table.csv.

Figures
-------
The README's results table gives each figure at tt and at its worst corner, with the run that
made it, from runs of 2026-12-23 on the extracted core. Rows that are not met are listed in
signoff/pending with their best figures and the attempts made.

Power-down and wake-up
----------------------
With pd asserted the reference, the DAC, the start-up branch and every RF gate are off: the two
cascode-gate lines are inverters of pd, which pull to vss, the dump gates are held at vss, and
the replica node is pulled down. The stage currents are set from the replica fingers in each
CS array, so they follow iref plus the DAC current. After pd falls the reference starts within
about 25 ns, each stage's gate-bias line charges through its 2 kohm feed, and the output
envelope settles. The wake testbench trims first, then releases pd with a 100 ps edge while a
-40 dBm tone at 24 GHz is applied. At tt the envelope settled in 84.9 ns, and at ss, 1.08 V,
-40 C in 105.3 ns (run C of the README).

Layout
------
.. image:: vga_core.png

The core is 154.4 um by 42.8 um (``make layout``, ``make picture``). Each stage is a 2 by 2
common-centroid array of CS and cascode strips on shared diffusion, with the replica finger and
two dummies in the centre gap and shorted dummies at the ends. The p and n halves mirror about
the horizontal centre line. The dump units of stage 2 run in a row on each side, the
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
     - 38.27, 41.80 and 38.27, 1.00
   * - in2p, in2n
     - TopMetal1
     - 119.53, 41.80 and 119.53, 1.00
   * - cas2p, cas2n
     - TopMetal1
     - 137.33, 41.80 and 137.33, 1.00
   * - outp, outn
     - TopMetal1
     - right edge, 31.00 and 11.80
   * - vcas1, vcas2
     - Metal3
     - top edge, 57.19 and 103.46
   * - pd, gain1, gain2, gain3, iref
     - Metal3
     - bottom edge, 58.19 to 62.19 in 1 um steps
   * - vdd
     - TopMetal2
     - 2 um rails along the top and bottom edges
   * - vss
     - TopMetal2
     - 2.2 um rail on the centre line

The port positions were read from the layout script before the last resize of the stage-1
neutralising capacitors, which moved the right-hand ports by under 1 um.

Known limits
------------
- The boosted stages are regenerative. At code 6 and tt the gain at 22 and 26 GHz is 11.3 and
  12.8 dB under the 15.0 dB at 24 GHz on the extraction, and the band within 3 dB of it is
  about 1.2 GHz wide (an AC sweep outside sign-off, 2026-12-23, commit c16c55b). The load coils
  (outside the core) must be re-centred after any change of the drawn core.
- The gain moves about 3 dB per dB of stage current, so the untrimmed gain at code 6 spans
  9.4 dB (ss, -40 C) to 16.2 dB (ff, 27 C). Every process corner trims into the window, but
  three of twelve mismatch samples miss it at -40 C (10.3 to 17.6 dB), where the samples drift
  far more over temperature than the process parts do.
- At a held code the gain moves by about -1.0 and +0.3 dB at tt from 1.2 V to 1.08 and 1.32 V,
  and the least held gain (12.44 dB) is at ss, 1.08 V, 125 C.
- The noise figure on the extraction is 10.5 dB at tt and 13.6 dB at ss_hot, over the 8 dB limit.
- The wake testbench's trapezoidal rule reads the narrow response about 0.3 dB under the AC
  gain at ss, 125 C, so the function figure there (12.13 dB) is slightly pessimistic.
- At ss transistors with bcs passives, 1.08 V and 125 C, a crossing that no sign-off corner
  holds, the CS devices lose their headroom (doc/crossings.rst).
