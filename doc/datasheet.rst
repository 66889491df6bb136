vga24 datasheet
===============

vga24 is a 24 GHz variable-gain amplifier hard macro in IHP SG13G2 for a 22 to 26 GHz radar
receiver. It amplifies a differential signal from a 100 ohm source into the 50 fF per side of a
mixer input, with a 3-bit thermometer gain code and a 4-bit trim code that production sets once
from one tester measurement. Every figure here is from the schematic netlist (cells/), simulated
by ngspice 45 under the project's sign-off run, with estimated wire loads. The core is not drawn
yet, so nothing here is from an extracted layout.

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
data/trim_table.csv by that value and returns the code whose predicted pin gain is nearest 14 dB.
It refuses a value that is not finite or for which no code reaches 12.5 to 15.5 dB. The code is
then held over supply and temperature.

.. image:: trim_table.png

The plot is drawn by ``python3 -m vga24.plots`` from data/trim_table.csv, which
``make trim-table`` generates from whole-circuit runs.

Figures
-------
The table is spec/table.md of the sign-off run named in the README, which holds the run and the
state of each row. The rows not met are listed in signoff/pending with their reasons.

Power-down and wake-up
----------------------
With pd asserted the reference, the DAC, the start-up and every RF gate are off. The stage
currents are set from the master replica in vga_mirror, so they follow iref plus the DAC current.
After pd falls the reference starts, vbias charges the coupling capacitors of the CS gates, and
the output envelope settles. The wake testbench trims first, then releases pd with a 100 ps edge
while a -40 dBm tone at 24 GHz is applied, and takes settle_ns as the last time at which the
envelope lies outside 1 dB of its final value.

Margins
-------
vcas is one cascode VGS plus about 0.3 V above vss at tt. At ss, 1.08 V and -40 C it sits near 0.9 V and
leaves about 0.1 V across the icas source, which is below that device's saturation voltage.
