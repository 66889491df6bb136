.subckt vga_stage1 inp inn outp outn casp casn vss

* common-source pair
* 2.3 mA per side at about 46 uA/um, gm/ID near 7 (data/gmid/nmos.csv), for 25 mS
xcsp dp inp vss vss sg13_lv_nmos w=50u l=0.13u ng=25
xcsn dn inn vss vss sg13_lv_nmos w=50u l=0.13u ng=25

* boosted cascodes
* same density as the CS pair, so one vcas sets both drains near 0.25 V.
* gate capacitance about 65 fF per side resonates with the 0.3 nH gate coil near 33 GHz
xcasp outp casp dp vss sg13_lv_nmos w=50u l=0.13u ng=25
xcasn outn casn dn vss sg13_lv_nmos w=50u l=0.13u ng=25

.ends vga_stage1
