Bias, trim and power-down
=========================

Reference
---------
vga_bias is a beta-multiplier constant-gm reference. Two PMOS units (2 um by 0.5 um each) feed
each branch. The NMOS pair has a ratio of 4 and its source resistor is about 12.6 kohm, made of
rhigh (1 um by 2 um) in series with rppd (1 um by 37 um). rhigh falls 2300 ppm/K and rppd rises
170 ppm/K, so the resistor falls when hot and the transconductance of a device biased from it
rises, which offsets the coils' metal.

The outputs are PMOS units on vbp. iref is ten units into the master replica of vga_mirror, and
icas is forty units into the cascode-bias diode of vga_mirror, whose node vcas is also the return
of every gate coil.

The currents below are operating points of vga_bias into vga_mirror (trim DAC off), from a
scratch sweep of this netlist at the corners shown.

| Process, supply, temperature | iref (uA) | icas (uA) |
|---|---|---|
| tt, 1.2 V, -40 C | 27.3 | 97.5 |
| tt, 1.2 V, 27 C | 37.1 | 127 |
| tt, 1.2 V, 125 C | 56.0 | 149 |

A first cut with rhigh taking about 45% of the resistor (1 um by 4.4 um with 30 um of rppd) made
the current rise 2.3 times from -40 to 125 C and left the held gain near 11 dB at -40 C, so the
rhigh share was cut to about a quarter.

The icas device keeps only about 0.1 V across it at ss, 1.08 V, -40 C, where vcas is near 0.9 V,
so it leaves saturation there and icas falls. This margin is the tightest in the bias chain.

Trim DAC
--------
vga_trim has 1, 2, 4 and 8 units, each an instance of the reference's own PMOS unit on vbp, so the
step is a tenth of iref at every corner. Each unit is switched at its source by a PMOS driven from
a NAND of its trim bit and the inverted pd, so power-down turns every unit off whatever the code.
The stage currents follow iref plus the DAC current through the master replica.

Start-up and power-down
-----------------------
The start-up node st is pulled up by a weak long PMOS and held low by a sense device once the
reference carries current. While st is high an injector pulls vbp down. pd cuts the pull-up and
grounds st, so neither the injector nor the sense branch draws current in power-down. pd also
pulls vbp to vdd and the NMOS gates of the reference to vss.

The startup testbench (benches/startup.sp) starts the reference into vga_trim at code 6 and into
vga_mirror, from a 10 us supply ramp and from pd release out of an operating point solved with pd
asserted, and prints each end current over the current of the good state found by .nodeset.
