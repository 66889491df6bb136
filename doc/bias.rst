Bias, trim and power-down
=========================

Reference
---------
vga_bias is a beta-multiplier constant-gm reference whose NMOS pair has the CS devices' length
(0.13 um), with a ratio K of 8. Its diode device runs at the CS density, so the gm of a CS device
biased from iref follows 1/R. R is about a quarter rhigh (-2300 ppm/K) and the rest rppd, so the
CS gm rises about 7% from 27 to 125 C and falls about 6% at -40 C, which holds the gain against
the coils' metal. A long-channel pair with rsil in R was tried on the block testbench, and no
blend gave both ends of that curve.

A cascode on the K-side devices, biased by a small branch of three PMOS units into a resistor
and a diode, keeps their drain from following vdd. A current from vdd into R, cut in
power-down, cancels the remaining rise of the 0.5 um PMOS output units with vdd, so iref moves
by at most 1.5% between 1.08 and 1.32 V. The core devices and resistors run four times the current
that they need, in four times the area, to cut the mismatch spread of iref.

iref is 30 PMOS units of 2 um by 0.5 um on vbp, into the replica fingers of vga_mirror. The trim
DAC adds 1, 2, 4 and 8 units of its own, about 3 uA each, so a step is 2.2% to 3.2% of iref.

The block testbench (``make bias``, benches/bias.py) runs vga_bias, vga_trim and vga_mirror with
a stage's replica (an 80 um CS device whose drain sits one cascode VGS below vdd) at tt, ss with
wcs and ff with bcs passives, -40, 27 and 125 C and 1.08, 1.2 and 1.32 V, and prints iref and the
CS gm at codes 0, 6 and 15. Run on 2026-12-22 at 27 C, 1.2 V and code 6, it gave iref of 112.6 uA
and a CS gm of 19.90 mS at tt. The gm at ss and ff parts was 0.830 and 1.201 times the tt value,
because R itself spreads between the wcs and bcs corners.

Trim DAC
--------
vga_trim has 1, 2, 4 and 8 units, each an instance of the reference's own PMOS unit on vbp.
Each unit is switched at its source by a PMOS driven from a NAND of its trim bit and the
inverted pd, so power-down turns every unit off whatever the code.

Start-up and power-down
-----------------------
The start-up node st is pulled up by a weak long PMOS and held low by a sense device once the
reference carries current. While st is high an injector pulls vbp down. pd cuts the pull-up and
grounds st, so neither the injector nor the sense branch draws current in power-down. pd also
pulls vbp to vdd, the NMOS gates of the reference to vss and cuts the supply compensation.

The startup testbench (benches/startup.sp) starts the reference into vga_trim at code 6 and into
vga_mirror, from a 10 us supply ramp and from pd release out of an operating point solved with pd
asserted, and prints each end current over the current of the good state found by .nodeset.
