.subckt vga_bias iref vbp pd vdd vss

* power-down inverter
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* constant-gm core
* the pair has the CS devices' length and xn1 runs near their density (about 28 uA/um
* against 38 uA/um in the CS devices on the extraction), so the CS gm follows 1/R. R is all rppd, the resistor with the least process spread
* (10%), because the stage current goes as 1/R^2 and the gain as about the cube of
* the current. the load tanks' rsil shunts take the temperature slope instead.
* the core runs four times the current that it needs, in four times the area, to cut the
* mismatch spread of iref
xp1 n1 vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=36
xp2 vbp vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=36
xn1 n1 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xn2 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xr nr vss vss rppd w=4u l=12.5u b=0

* cascode bias
* without xcas the drain of xn2 follows vdd and moves iref about 3.5% per 0.1 V.
* nc sits one VGS (xnd, near the xn1 density) plus a drop that tracks the drop across R
xcas vbp nc x2 vss sg13_lv_nmos w=80u l=0.5u ng=16
xp3 nc vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12
xrb nc nd vss rppd w=4u l=16.4u b=0
xnd nd nd vss vss sg13_lv_nmos w=1u l=0.13u

* supply compensation
* the 0.5 um PMOS units, short for a fast wake, still raise iref about 3.5% per 0.1 V.
* a current from vdd into R, cut in power-down, takes that back and more, so that iref
* falls as vdd rises. the CS drains follow vdd and their gm rises with it, while the
* replica's drain does not
xswc vc pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrc vc nr vss rhigh w=2u l=30u b=0

* output
* 40 units at code 0, so a trim unit is 1.8 to 2.5% of iref and a step stays near 0.6 dB.
* 44 left one mismatch sample in twelve, 4.7 dB hotter than tt, with no code under 15.5 dB
xpo0 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo1 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo2 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo3 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo4 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo5 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo6 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo7 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo8 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo9 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo10 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo11 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo12 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo13 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo14 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo15 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo16 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo17 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo18 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo19 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo20 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo21 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo22 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo23 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo24 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo25 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo26 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo27 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo28 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo29 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo30 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo31 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo32 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo33 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo34 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo35 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo36 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo37 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo38 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo39 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u

* start-up
* st is pulled up and held low by the sense device once xn1 carries current.
* pd cuts the pull-up and grounds st, so neither the injector nor the sense branch
* draws current in power-down
xsup st pd vdd vdd sg13_lv_pmos w=0.15u l=2u
xsense st n1 vss vss sg13_lv_nmos w=1u l=0.13u
xsoff st pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xinj vbp st vss vss sg13_lv_nmos w=1u l=0.13u

* power-down
xpuvbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdn1 n1 pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_bias
