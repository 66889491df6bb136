.subckt vga_stage1 inp inn outp outn casp casn vss

* common-source pair
* 3.4 mA per side at about 45 uA/um, gm/ID near 8 (data/gmid/nmos.csv, L 0.13 um).
* 1.5 times the stage-2 width and current, since its gm sets most of the noise figure
xcsp dp inp vss vss sg13_lv_nmos w=76u l=0.13u ng=38
xcsn dn inn vss vss sg13_lv_nmos w=76u l=0.13u ng=38

* boosted cascodes
* same density as the CS pair, so one vcas sets both drains near 0.2 V.
* about 100 fF of gate capacitance per side resonates with the 0.15 nH gate coil near 40 GHz
xcasp outp casp dp vss sg13_lv_nmos w=76u l=0.13u ng=38
xcasn outn casn dn vss sg13_lv_nmos w=76u l=0.13u ng=38

.ends vga_stage1
