vga24 datasheet
===============

vga24 is a 24 GHz variable-gain amplifier hard macro in IHP SG13G2 for a 22 to 26 GHz radar
receiver. It amplifies a differential signal from a 100 ohm source into the 50 fF per side of a
mixer input. Two differential NMOS cascode stages carry the gain, and each cascode gate returns
to its bias through a coil that resonates with the gate capacitance above the band, which
raises the stage's transconductance at 24 GHz. Stage 2 steers part of its current into the
supply under a 3-bit thermometer gain code. A constant-gm reference biases both stages, and a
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
by about 7, 7.5 and 9 dB per step at tt. The trim code adds 0 to 15 DAC units to the 44 units of
the reference current, and both stages follow it. A trim step moves the gain by at most 0.60 dB.

Trim procedure
~~~~~~~~~~~~~~
The tester measures the differential S21 between 100 ohm ports at 27 C, 1.2 V, gain code 000
and trim code 6. The procedure (``python3 -m vga24.trim S21_DB``) places the part between the
tt, ss and ff curves of data/trim_table.csv by that value, predicts its gain at every code at
-40, 27 and 125 C and at 1.08, 1.2 and 1.32 V, and returns the code whose predicted range over
that grid is centred nearest 14 dB. It refuses a value that is not finite or for which no code
reaches 12.5 to 15.5 dB at 27 C and 1.2 V. The code is then held over supply and temperature.
``make trim-table`` generates the table from the extracted core.

.. image:: trim_table.png

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~
With pd asserted the reference, the DAC, the start-up branch and every RF gate are off. The two
cascode-gate lines are inverters of pd, which pull to vss, the dump gates are held at vss, and
the replica node is pulled down. After pd falls the reference starts within about 25 ns, each
stage's gate-bias line charges through its 2 kohm feed, and the output envelope settles within
1 dB in 84.9 ns at tt and 105.3 ns at ss, 1.08 V, -40 C (run E). The envelope below is from the
wake testbench, which trims first and then releases pd with a 100 ps edge while a -40 dBm tone
at 24 GHz is applied.

.. image:: wake_envelope.png

Figures
-------
Every figure is the specification's row at every sign-off corner (tt: tt, 1.2 V, 27 C; ss_hot:
ss with wcs passives, 1.08 V, 125 C; ss_cold: the same at -40 C; ff_cold: ff with bcs passives,
1.32 V, -40 C), and where the row says so also at -40, 27 and 125 C on each of them. "Extracted"
means the macro with the extracted core, "schematic" the reference, DAC and mirror from their
schematics, and "model" the Python model. Run E is ``signoff run signoff/vga24.toml`` and run F
``signoff run signoff/vga_core.toml``, both on 2026-12-23 at commit e43f6df. Run E ended SIGNOFF
OPEN with only the pending rows failing, and both of its planted faults were caught. Run F
ended SIGNOFF PASS (DRC, LVS and core_stability).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst corner
     - Run, made from
   * - Maximum gain after trim, code held, -40, 27 and 125 C
     - 12 to 16 dB
     - 15.01
     - 12.44 (ss_hot, 125 C)
     - E, extracted
   * - The same with vdd at 1.08 and 1.32 V
     - 12 to 16 dB
     - 13.99, 15.29
     - 13.42 (ss, 27 C, 1.08 V)
     - E, extracted
   * - The same, 12 mismatch samples at -40 and 125 C
     - 12 to 16 dB
     - 10.28 to 17.56 at -40 C, 13.87 to 15.94 at 125 C
     - 10.28 (tt, -40 C, sample 12), open
     - E, extracted
   * - Untrimmed gain at trim code 6
     - printed
     - 15.01
     - 9.39 (ss, -40 C) to 16.22 (ff, 27 C)
     - E, extracted
   * - Gain control range, 000 to 111
     - at least 15 dB
     - 23.13
     - 21.75 (ss_hot)
     - E, extracted
   * - Gain falls at every thermometer step
     - stretch
     - yes
     - yes
     - E, extracted
   * - Least mu, 100 ohm differential ports, 1 to 60 GHz, every code
     - above 1
     - 1.065
     - 1.049 (ss_cold)
     - E and F, extracted
   * - Least mu, 25 ohm common-mode ports, -40, 27 and 125 C
     - above 1 (project row)
     - 1.087
     - 1.071 (ss, -40 C)
     - E, extracted
   * - Kick growth
     - at most 0.3 (project row)
     - 0.0063
     - 0.0136 (ss, -40 C)
     - E, extracted
   * - Kick decay
     - at most 0.5 (project row)
     - 0.032
     - 0.050 (ss, 27 C)
     - E, extracted
   * - CS headroom above VDSAT, trim 0 and 15, every code
     - at least 80 mV (project row)
     - 244.5
     - 93.8 (ss, 125 C)
     - E, extracted
   * - Noise figure, 24 GHz, code 000
     - at most 8 dB
     - 10.49
     - 13.58 (ss_hot), open
     - E, extracted
   * - Wake-up, within 1 dB after pd release
     - at most 200 ns
     - 84.9
     - 105.3 (ss_cold)
     - E, extracted
   * - Gain of the woken macro, trimmed
     - 12 to 16 dB
     - 14.91
     - 12.13 (ss_hot)
     - E, extracted
   * - Supply current, trim 15, highest over the gain codes
     - at most 20 mA
     - 12.69
     - 13.66 (ff_cold)
     - E, extracted
   * - Power-down current, 125 C
     - at most 5 uA
     - 0.340
     - 1.278 (ff_cold)
     - E, extracted
   * - Reference after a supply ramp and after pd release, over its good state
     - 0.9 to 1.1
     - 1.000
     - 0.99994 (tt)
     - E, schematic
   * - Model maximum gain against the transistors
     - within 1 dB
     - 0.007
     - 0.025 (ff_cold)
     - E, model and extracted
   * - Input 1 dB compression
     - at least -22 dBm (stretch)
     - -14.4
     - -14.9 (ss_cold)
     - E, model
   * - Input 1 dB compression
     - none
     - -8.2
     - tt only
     - make compression, extracted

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

.. list-table:: Model against the extracted transistors at 24 GHz, gain code 000 (run E)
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
     - 6
     - 15.02, 15.01
     - 0.007
     - 7.20, 7.61, 8.84
     - 6.88, 7.49, 8.76
     - 10.49, 10.49
     - -14.4
   * - ss_hot
     - 13
     - 12.45, 12.44
     - 0.011
     - 6.51, 7.30, 8.60
     - 6.13, 7.12, 8.50
     - 13.56, 13.58
     - -14.6
   * - ss_cold
     - 13
     - 12.81, 12.81
     - 0.005
     - 6.95, 7.64, 9.36
     - 6.69, 7.52, 9.27
     - 10.65, 10.66
     - -14.9
   * - ff_cold
     - 2
     - 13.99, 13.96
     - 0.025
     - 6.96, 7.57, 9.15
     - 6.78, 7.50, 9.08
     - 8.79, 8.83
     - -12.6

The model's steps turn the phase by 9.4, 9.2 and 12.8 degrees at tt. In the model, stage 1
carries 70% of the added noise at tt (the first Friis term over the sum of both, from
``signoff sim signoff/vga24.toml model --corner tt`` on 2026-12-23 at commit 14fb798). The
boost of the gate coils is 1.10 in stage 1 and 1.18 in stage 2 at tt.

Input compression
~~~~~~~~~~~~~~~~~
At tt, 27 C, 1.2 V and gain code 000, at the trim code that the procedure returns for the die
(6), the extracted macro compresses by 1 dB at -8.2 dBm available from the 100 ohm source,
and the model gives -14.4 dBm. ``make compression`` (benches/compression.py) applies one
24 GHz tone per level and takes the gain as the ratio of the output and input pin voltages'
fundamentals over the last 24 periods of a 60 ns record. A tone switched on pulls the stage-2
gate bias, which recovers through its 10 kohm feed in about 12 ns, so shorter records read the
point low (0.4 dB at 3 ns). The small-signal gain of the record is 14.91 dB against
15.01 dB from AC, because the trapezoidal rule at 1.25 ps tunes the narrow tank slightly low.
The gain rises by 0.24 dB up to about -16 dBm before it falls.

.. list-table:: Gain of the extracted macro against the available input level, tt, code 000, trim 6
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
     - 14.91
     - 14.97
     - 15.07
     - 15.15
     - 15.14
     - 14.98
     - 14.57
     - 13.82
     - 12.74

The record is data/compression.csv (``make compression`` on 2026-12-23 at commit 14fb798). The model reads the point about 6 dB
low. It takes each stage's output as compressed by 1 dB when its peak swing reaches its
cascodes' margin above VDSAT (0.49 V per side at tt), and combines the stages' limits as if
each were a cubic term, while the transistors expand first and reach 1 dB with about 1.17 V of
differential output swing.

Power-down current by block
---------------------------
With pd asserted, the supply current at 125 C splits over the blocks as below, the higher of
the two states of the code pins (all low and all high). The RF stacks draw part of their
leakage through the load coils and shunts, which are sensed apart from the core's own vdd pin.
The figures are from ``make leakage`` (benches/leakage.py, a transient as the idle testbench
takes it) on 2026-12-23 at commit 14fb798, and the limit is 5 uA for the whole macro.

.. list-table::
   :header-rows: 1

   * - Corner at 125 C
     - Macro (uA)
     - Core at its vdd pin (uA)
     - RF stacks through the load coils (uA)
     - Reference (uA)
     - DAC (uA)
   * - ff, bcs, 1.32 V
     - 1.301
     - 0.564
     - 0.311
     - 0.372
     - 0.055
   * - tt, typ, 1.2 V
     - 0.346
     - 0.138
     - 0.075
     - 0.117
     - 0.016
   * - ss, wcs, 1.08 V
     - 0.092
     - 0.034
     - 0.010
     - 0.043
     - 0.005

The four parts add up to the macro's current within 0.001 uA.

Layout
------
.. image:: vga_core.png

The core is 154.35 um by 42.80 um (``make layout``, ``make picture``). Each stage is a 2 by 2
common-centroid array of CS and cascode strips on shared diffusion, with the replica finger and
two dummies in the centre gap and shorted dummies at the ends. The p and n halves mirror about
the horizontal centre line. The dump units of stage 2 run in a row on each side, and the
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
     - 120.38, 41.80 and 120.38, 1.00
   * - cas2p, cas2n
     - TopMetal1
     - 138.18, 41.80 and 138.18, 1.00
   * - outp, outn
     - TopMetal1
     - 153.35, 31.00 and 153.35, 11.80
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
e43f6df. The Metal3 ports reach 0.15 um beyond the top and bottom edges.

Known limits
------------
- The boosted stages are regenerative and the band is narrow. At tt, code 000 and trim 6 the
  gain is 3.8 dB at 22 GHz and 2.2 dB at 26 GHz against 15.0 dB at 24 GHz, and the band within
  3 dB of the 24 GHz gain runs from 23.2 to 24.7 GHz (``make plots``, 2026-12-23, commit
  e43f6df). The specification's rows hold the gain at 24 GHz only. The load coils, outside the
  core, must be re-centred after any change of the drawn core.
- The gain moves about 3 dB per dB of stage current, so the untrimmed gain at code 6 spans
  9.39 dB (ss, -40 C) to 16.22 dB (ff, 27 C). Every process corner trims into the window, but
  three of twelve mismatch samples miss it at -40 C (10.28 to 17.56 dB), where the samples drift
  far more over temperature than the process parts do.
- At a held code the gain moves by about -1.0 and +0.3 dB at tt from 1.2 V to 1.08 and 1.32 V.
  The least held gain (12.44 dB) is at ss, 1.08 V, 125 C.
- The noise figure is 10.49 dB at tt and 13.58 dB at ss_hot, over the 8 dB limit. Stage 1, with its
  600 ohm rsil load shunts, gate coils and 1 kohm gate resistors, carries about 70% of the added
  noise at tt, and the 110 ohm damping of the stage-2 gate coils and the 200 ohm stage-2 load
  shunts most of the rest.
- The wake testbench's trapezoidal rule reads the narrow response about 0.3 dB under the AC
  gain at ss, 125 C, so the function figure there is slightly pessimistic.
- At the crossings of the specification's ranges that no sign-off corner holds (``make
  crossings``), ss transistors with bcs passives at 1.08 V hold 10.85 dB at -40 C, under the
  12 dB limit, because the rsil load shunts are low on bcs parts and fall further when cold
  while the procedure predicts the drift of an ss or tt part, and at 125 C leave the CS devices
  34 mV of headroom, because R is low on bcs parts and the stage current rises when hot. The
  noise figure misses at every crossing (10.1 to 12.5 dB).
- The model reads the input 1 dB compression point about 6 dB low (see Input compression), and
  its gain steps leave out the change of stage 2's input admittance with the code (up to
  0.4 dB per step).
- The least differential mu is at 1 GHz, the lowest frequency of the stability testbench, so
  mu below 1 GHz is not covered.
