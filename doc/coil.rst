Coil model
==========

Every load and gate coil of vga24 is the subcircuit ``coil`` in ``cells/coil.sp``, with ports p1, p2 and sub and one parameter ``l`` in henry (for example ``xlload1 a b vss coil l=320p``). It is the substrate-coupled inductor of Design and Modeling of Millimeter-Wave CMOS for Wireless Transceivers, section 2.4 (Fig. 2.8 and Table 2.1), built from ideal R, L, C and K elements because the PDK has no inductor model. The coils are not drawn.

Elements
--------

The winding is Ls in series with Rs, and the skin branch (Lsk in series with Rsk) is placed across Rs, so the resistance rises and the inductance falls with frequency. A closed eddy-current loop of Lsub and Rsub, referred to sub, is coupled to Ls with k = 0.2. Cs lies across the ports, and each port reaches sub through Cox followed by Csi in parallel with Rsi.

The element values follow Table 2.1 for a winding whose conductor length grows in proportion to l at fixed width and turn count. Rs, Rsk, Cox and Csi are therefore proportional to l, Rsi to 1/l, and Cs is constant. The eddy loop scales with the winding, as the effective coil of Fig. 2.9 does, so Lsub and Rsub are proportional to l. The ratios Cox/Csi = 20.4 and Rsi Cox = 34.4 ps are those of Table 2.2(b). The monomial fits of Tables 2.2(a) and 2.3(a) were not used, because they belong to other processes and hold only over the geometries they were fitted on. Quadratic terms in l on Ls and Rs hold Q and the 24 GHz inductance flat at the large values, where Cs and the substrate branch load the winding.

==============  =================================================  ==========  ==========
Element         Scaling (x = l / 1 nH)                             l = 0.3 nH  l = 1 nH
==============  =================================================  ==========  ==========
Ls              l (1 - 0.068 x + 0.022 x\ :sup:`2`)                294.5 pH    954.0 pH
Rs, Rsk (27 C)  14.65 ohm x (1 - 0.115 x - 0.063 x\ :sup:`2`)      4.218 ohm   12.04 ohm
Lsk             (Rs + Rsk) / (2 pi 15 GHz)                         89.5 pH     255.5 pH
Lsub            l                                                  300 pH      1000 pH
Rsub            2 pi 40 GHz Lsub                                   75.4 ohm    251.3 ohm
Cs              1.5 fF                                             1.5 fF      1.5 fF
Cox             2 fF x                                             0.60 fF     2.00 fF
Csi             Cox / 20.4                                         29 aF       98 aF
Rsi             34.4 ps / Cox                                      57.3 kohm   17.2 kohm
==============  =================================================  ==========  ==========

Rs and Rsk carry the TopMetal2 coefficient of 3800 ppm/K (SG13G2 process specification, section 2.13) as ``tc1=3.8e-3`` about ngspice's default tnom of 27 C. The substrate and eddy elements have no temperature coefficient. The model is valid for l from 100 pH to 1.5 nH.

Measured figures
----------------

Figures are from ngspice 45 at 27 C with p1 driven and p2 and sub grounded, where Q is Im(Z)/Re(Z) and L is Im(Z)/omega at 24 GHz. The self-resonance is the first zero of Im(Z). With p1 and p2 driven differentially against sub it lies 1 to 2 GHz higher.

========  =======  ==============  ==============  ===============
l         Q        L at 24 GHz     Q, 22-26 GHz    Self-resonance
========  =======  ==============  ==============  ===============
100 pH    9.999    100.8 pH        9.58 to 10.43   above 400 GHz
150 pH    10.000   151.0 pH        9.59 to 10.42   342 GHz
300 pH    10.000   300.7 pH        9.60 to 10.40   242 GHz
600 pH    9.999    598.3 pH        9.65 to 10.35   171 GHz
1.0 nH    10.001   996.2 pH        9.74 to 10.24   131 GHz
1.4 nH    10.005   1404 pH         9.88 to 10.10   110 GHz
1.5 nH    10.004   1509 pH         9.92 to 10.05   106 GHz
========  =======  ==============  ==============  ===============

The DC resistance of the 1 nH coil is 4.488, 6.021 and 8.263 ohm at -40, 27 and 125 C, a slope of 3800 ppm/K on both sides of 27 C.

Note that the shunt capacitance (Cs plus about 2 fF of Cox per port at 1 nH) is what keeps the self-resonance far above the band, and it is lower than a drawn TopMetal2 coil of the same inductance would show. ``tests/test_coil.py`` checks Q at 24 GHz to 10 +/- 0.3, L to within 5% and an inductive reactance at 90 GHz for every coil value in ``cells/vga24.sp`` and for 0.15, 0.3, 0.6, 1.0 and 1.4 nH.
