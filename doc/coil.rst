Coil model
==========

Every load and gate coil of vga24 is the subcircuit ``coil`` in ``cells/coil.sp``, with ports p1, p2 and sub and one parameter ``l`` in henry (for example ``xlload1p vdd out1p vss coil l=222p``). It is the substrate-coupled inductor of Design and Modeling of Millimeter-Wave CMOS for Wireless Transceivers, section 2.4 (Fig. 2.8 and Table 2.1), built from ideal R, L, C and K elements because the PDK has no inductor model. The coils are not drawn.

Elements
--------

The winding is Ls in series with Rs, and the skin branch (Lsk in series with Rsk) is placed across Rs, so the resistance rises and the inductance falls with frequency. A closed eddy-current loop of Lsub and Rsub, referred to sub, is coupled to Ls with k = 0.2. Cs lies across the ports, and each port reaches sub through Cox followed by Csi in parallel with Rsi.

The capacitances and the substrate resistance are the thesis's element equations of Table 2.1 (Cs = Ka n w\ :sup:`2`, Cox = Kc l w, Csi = Ke l w, Rsi = Kd / (l w)) with the constants of Table 2.3(b), for the winding of the thesis's SOI inductor #1 (Table 2.5: 10 um wide, 3 um apart, two turns). Its inductance from the monomial of Table 2.3(a) is 0.278 nH for 484 um of conductor, so the model carries 1741 um of conductor per nH at that width and turn count. Cs is then fixed at 17.9 fF, and each port gets half of Cox, Csi and 1/Rsi. The eddy loop scales with the winding, as the effective coil of Fig. 2.9 does. Quadratic terms in l on Ls and Rs hold Q at 10 and the 24 GHz inductance at l, since Cs and the substrate branch load the winding. They were fitted to the one-port impedance of the model at 100 pH to 600 pH.

.. list-table::
   :header-rows: 1

   * - Element
     - Scaling (x = l / 1 nH)
     - l = 150 pH
     - l = 300 pH
   * - Ls
     - l (0.9881 - 0.3773 x + 0.0916 x\ :sup:`2`)
     - 140.0 pH
     - 264.9 pH
   * - Rs, Rsk (27 C)
     - 14.65 ohm x (0.9906 - 0.9198 x + 0.1284 x\ :sup:`2`)
     - 1.880 ohm
     - 3.192 ohm
   * - Lsk
     - (Rs + Rsk) / (2 pi 15 GHz)
     - 39.9 pH
     - 67.7 pH
   * - Lsub
     - l
     - 150 pH
     - 300 pH
   * - Rsub
     - 2 pi 40 GHz Lsub
     - 37.7 ohm
     - 75.4 ohm
   * - Cs
     - 17.9 fF
     - 17.9 fF
     - 17.9 fF
   * - Cox, per port
     - 25.5 fF x
     - 3.83 fF
     - 7.65 fF
   * - Csi, per port
     - 1.83 fF x
     - 0.27 fF
     - 0.55 fF
   * - Rsi, per port
     - 3480 ohm / x
     - 23.2 kohm
     - 11.6 kohm

Rs and Rsk carry the TopMetal2 coefficient of 3800 ppm/K (SG13G2 process specification, section 2.13) as ``tc1=3.8e-3`` about ngspice's default tnom of 27 C. The substrate and eddy elements have no temperature coefficient. The model is valid for l from 100 pH to 600 pH. Above that, Cs brings the self-resonance within twice the band's upper edge.

Measured figures
----------------

Figures are from ngspice 45 at 27 C with p1 driven and p2 and sub grounded, where Q is Im(Z)/Re(Z) and L is Im(Z)/omega at 24 GHz. The self-resonance is the first zero of Im(Z), found on a 0.1 GHz grid from 22 to 200 GHz.

========  =======  ==============  ===============
l         Q        L at 24 GHz     Self-resonance
========  =======  ==============  ===============
100 pH    9.997    100.0 pH        123.5 GHz
150 pH    10.001   150.0 pH        101.4 GHz
222 pH    10.003   222.0 pH        84.1 GHz
250 pH    10.003   250.0 pH        79.5 GHz
293 pH    10.002   293.0 pH        73.8 GHz
450 pH    9.996    450.0 pH        60.7 GHz
600 pH    10.002   600.1 pH        53.5 GHz
========  =======  ==============  ===============

The DC resistance of the 300 pH coil is 1.190, 1.596 and 2.190 ohm at -40, 27 and 125 C, a slope of 3800 ppm/K on both sides of 27 C.

``tests/test_coil.py`` checks, for every coil value in ``cells/vga24.sp`` and for 0.1, 0.15, 0.3, 0.45 and 0.6 nH, Q at 24 GHz to 10 +/- 0.3, L to within 5% and a self-resonance between 52 GHz (twice the band's upper edge) and 130 GHz, and the 0.3 nH coil's self-resonance to 73 +/- 3 GHz. A copy of the model with Cs at the earlier 1.5 fF must fail that check, and one with doubled series resistance must fail the Q check.
