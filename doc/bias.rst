Bias, trim and power-down
=========================

Reference
---------
vga_bias is a beta-multiplier constant-gm reference. Its NMOS pair has the CS devices' length
(0.13 um) and a ratio K of 32, and its diode device xn1 runs near the CS density (about 29
against 38 uA/um), so the gm of a CS device biased from iref follows 1/R. R is all rppd, the
kit's resistor with the least process spread (234 to 286 ohm per square between the bcs and wcs
corners, against 1020 to 1700 for rhigh). The stage current goes as 1/R^2 and the boosted gain
as about the cube of the stage current, so R sets most of the untrimmed spread. The temperature
slope that the coils' metal needs is taken by the rsil shunts on the stage-2 load tanks in the
top cell (the stage-1 shunts are rppd). A quarter of R in rhigh, which the first drawn core used,
held the gain over temperature through the reference but spread the gain at code 6 from 7.4 dB
(ss, wcs) to 21.2 dB (ff, bcs), beyond what 15 trim steps of at most 0.6 dB span. A long-channel
pair with rsil in R was tried on the block testbench, and no blend gave both ends of the gm
curve.

The threshold offset of the pair over the drop across R sets the mismatch of iref. K = 32 makes
that drop large, and the core branches carry 3.6 times iref at code 0. The PMOS mirror devices (xp1,
xp2 and xp3) and the pair (xn1, xn2) are drawn as parallel unit instances, because the kit draws its
length mismatch once per instance and does not shrink it with width. Only the number of
instances averages it out.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Unit (W by L, um)
   * - xp1, xp2
     - 36 each
     - 8 by 0.5, 4 fingers
   * - xp3 (cascode bias)
     - 12
     - 8 by 0.5, 4 fingers
   * - xn1
     - 16
     - 1 by 0.13
   * - xn2
     - 16
     - 32 by 0.13, 32 fingers
   * - xpo (output)
     - 40
     - 2 by 0.5
   * - xr (rppd)
     - 1
     - 16 by 21

In twelve mismatch samples of the block testbench (scratch runs on 2026-12-24 with the present
vga_bias), iref stays within -3.9% to +4.0% of the nominal die at 27 C (sigma 2.2%) and within
-4.4% to +4.6% at -40 C. The previous reference, with K = 8, one instance per device and core
branches at 0.9 times iref, spread iref from -29.6% to +20.1% (sigma 12.9%) in the same
testbench. The cost is supply current. Besides iref, the previous reference and the mirror drew
302 uA at tt in the scratch runs, and the present ones draw the current in the last column of the
table below.

A cascode (xcas) on the K-side devices, biased by xp3 into a resistor (xrb) and a diode (xnd),
keeps the drain of xn2 from following vdd. The 0.5 um PMOS units, short for a fast wake, still
raise iref with vdd. A current from vdd into R takes that back, so iref falls as vdd rises. It
flows through the switch xswc (cut in power-down), the diode xdc and the rhigh resistor xrc. The
diode sets the current's slope with vdd from a lower level, because the injected share of R's
current amplifies the pair's offset. The CS drains sit one cascode VGS below vdd, so their gm
rises with vdd at a held current, and the falling iref holds it.

xrc carries about 19% of R's current at tt, and the negative temperature coefficient of its
rhigh holds the CS gm at 125 C. rhigh's sheet resistance alone moves iref by -7% at 1020 and by
+5% at 1700 ohm per square (the scratch runs above). The kit's bcs and wcs corners move rhigh together with rppd,
which pushes iref the other way.

The block testbench (``make bias``, benches/bias.py) runs vga_bias, vga_trim and vga_mirror with
a stage's replica (an 80 um CS device whose drain sits one cascode VGS below vdd) at tt, ss with
wcs and ff with bcs passives, -40, 27 and 125 C and 1.08, 1.2 and 1.32 V, and prints iref and the
CS gm at codes 0, 6 and 15. The table below is from ``make bias`` on 2026-12-24 with the working
tree of this change, not yet committed. The gm at ss and ff parts differs from tt because R
itself spreads between the wcs and bcs corners. At tt and code 0, iref is 115.5 uA at -40 C and
156.4 uA at 125 C, and it falls from 133.6 uA at 1.08 V to 117.4 uA at 1.32 V.

.. list-table:: Block testbench, 27 C and 1.2 V unless stated
   :header-rows: 1

   * - Part
     - iref at codes 0, 6 and 15 (uA)
     - CS gm at code 6 (mS)
     - gm over tt
     - gm at -40 and 125 C over 27 C
     - gm at 1.08 and 1.32 V over 1.2 V
     - Least CS headroom at code 15 (mV)
     - Reference and mirror at code 6 (uA)
   * - tt
     - 127.0, 145.0, 171.8
     - 23.09
     - 1.000
     - 0.986, 1.001
     - 0.987, 0.989
     - 146 (1.08 V)
     - 1163.7
   * - ss, wcs
     - 105.7, 120.6, 142.9
     - 20.23
     - 0.876
     - 0.981, 1.005
     - 0.983, 0.993
     - 141 (1.08 V)
     - 966.9
   * - ff, bcs
     - 143.1, 163.4, 193.8
     - 25.83
     - 1.119
     - 0.990, 0.999
     - 1.000, 0.973
     - 164 (1.08 V)
     - 1330.8

Trim DAC
--------
vga_trim has 1, 2, 4 and 8 units, each an instance of the reference's own PMOS unit on vbp.
Each unit is switched at its source by a PMOS driven from a NAND of its trim bit and the
inverted pd, so power-down turns every unit off whatever the code. At tt, 27 C and 1.2 V a unit
adds 2.98 uA, (171.8 - 127.0) uA / 15 in the block testbench run above, so a step is 2.35% of
iref at code 0 and 1.74% at code 15.

Start-up and power-down
-----------------------
The start-up node st is pulled up by a weak long PMOS (xsup, 0.15 um by 2 um) and held low by
a sense device on n1 (xsense, 4 um by 0.13 um in two fingers) once the reference carries current.
The wide sense device holds st within a few millivolts of vss in operation, so the injector is
off and adds no mismatch of its own to iref. While st is high the injector (xinj, 4 um by
0.13 um) pulls vbp down. It is four times its earlier width, because the core's larger gates
must be pulled down at wake-up, and the pull-up kept its 2 um length for the same reason: with a
10 um pull-up and a 1 um injector, the supply current of the macro at ss, -40 C and 1.08 V came
within 4.2% of its final value 90 ns after pd fell, against 67 ns with the present sizes and 70 ns
with the previous reference (scratch transients without the tone, 2026-12-24). The wake testbench, with the
tone, gives 69.7 ns at ss_cold and 56.9 ns at tt with the present sizes (``signoff run
signoff/vga24.toml`` on commit 087cd63, run L of the datasheet), against 71.6 and 57.7 ns with
the previous reference. pd cuts the pull-up
and grounds st, so neither the injector nor the sense branch draws current in power-down. pd also
pulls vbp to vdd, the NMOS gates of the reference to vss and cuts the supply compensation.

The startup testbench (benches/startup.sp) starts the reference into vga_trim at code 6 and into
the core with the macro's passives around it, from a 10 us supply ramp and from pd release out of
an operating point solved with pd asserted, and prints each end current over the current of the
good state found by .nodeset. Run L gave 0.99999 to 1.00000 in both cases at every corner,
against a good state of 127.1 uA at tt. The code pins follow the ramped supply. At ss, 1.08 V,
-40 C the operating point with pd asserted is reached only by ngspice's transient fallback,
because some nodes float in power-down (see the datasheet, Power-down and wake-up). The run records only the end currents, so the time that the reference takes to start
is not measured there.
