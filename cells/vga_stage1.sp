.subckt vga_stage1 inp inn outp outn casp casn dp dn vss

* common-source pair
* about 3.1 mA per side at trim 6 on the extraction (38 uA/um), 15 mS of short-circuit gm
* at 24 GHz. 2 um fingers, the replica's own
xcsp dp inp vss vss sg13_lv_nmos w=80u l=0.13u ng=40
xcsn dn inn vss vss sg13_lv_nmos w=80u l=0.13u ng=40

* boosted cascodes
* gates return to vcas1 (vdd) through the gate coils, so each CS drain sits one
* cascode VGS below vdd. about 90 fF of gate resonates with 0.15 nH near 40 GHz
xcasp outp casp dp vss sg13_lv_nmos w=80u l=0.13u ng=40
xcasn outn casn dn vss sg13_lv_nmos w=80u l=0.13u ng=40

* neutralisation
* about 50 fF from each drain to the opposite gate, the CS device's Cgd plus the drawn
* drain wiring, cancels the path that carries the boosted cascode's source impedance back
* to the input as negative resistance (ff, -40 C, trim 15). on the extraction 5.25 um
* leaves it and 5.75 um over-neutralises near 37 GHz at ss, 125 C
xneup dn inp cap_cmim w=5.6u l=5.6u
xneun dp inn cap_cmim w=5.6u l=5.6u

.ends vga_stage1
