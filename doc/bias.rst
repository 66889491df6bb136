Bias, trim and power-down
=========================

Reference
---------
vga_bias is a beta-multiplier constant-gm reference whose NMOS pair has the CS devices' length
(0.13 um), with a ratio K of 8. Its diode device runs near the CS density (about 28 against 38 uA/um), so the gm of a CS device
biased from iref follows 1/R. R is all rppd, the kit's resistor with the least process spread
(234 to 286 ohm per square between the bcs and wcs corners, against 1020 to 1700 for rhigh). The
stage current goes as 1/R^2 and the boosted gain as about the cube of the stage current, so R
sets most of the untrimmed spread. The CS gm then holds within 1.3% from -40 to 125 C, and the
temperature slope that the coils' metal needs is taken by the rsil shunts on the stage-2 load
tanks in the top cell (the stage-1 shunts are rppd since the input coils went in). A quarter of R in rhigh, which the first drawn core used, held the gain over
temperature through the reference but spread the gain at code 6 from 7.4 dB (ss, wcs) to 21.2 dB
(ff, bcs), beyond what 15 trim steps of at most 0.6 dB span. A long-channel pair with rsil in R
was tried on the block testbench, and no blend gave both ends of the gm curve.

A cascode on the K-side devices, biased by a small branch of twelve PMOS units into a resistor
and a diode, keeps their drain from following vdd. A current from vdd into R, cut in
power-down, more than cancels the rise of the 0.5 um PMOS output units with vdd, so iref falls
about 5% from 1.08 to 1.32 V at tt. The CS drains sit one cascode VGS below vdd, so their gm
rises with vdd at a held current, and the falling iref holds it. The core devices and
resistors run four times the current that they need, in four times the area, to cut the
mismatch spread of iref.

iref is 44 PMOS units of 2 um by 0.5 um on vbp, into the replica fingers of vga_mirror. The trim
DAC adds 1, 2, 4 and 8 units of its own, about 3 uA each, so a step is 1.7% to 2.3% of iref and at
most 0.6 dB of gain in the trim table.

The block testbench (``make bias``, benches/bias.py) runs vga_bias, vga_trim and vga_mirror with
a stage's replica (an 80 um CS device whose drain sits one cascode VGS below vdd) at tt, ss with
wcs and ff with bcs passives, -40, 27 and 125 C and 1.08, 1.2 and 1.32 V, and prints iref and the
CS gm at codes 0, 6 and 15. Run on 2026-12-23 at 27 C, 1.2 V and code 6, it gave iref of 153.0 uA
and a CS gm of 23.82 mS at tt. The gm at ss and ff parts was 0.867 and 1.123 times the tt value,
because R itself spreads between the wcs and bcs corners. Over temperature the gm stayed within
0.994 to 1.013 of its 27 C value on every part, and at 1.08 and 1.32 V within 0.975 to 1.008.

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
