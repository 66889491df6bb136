.subckt vga_bias iref vbp pd vdd vss

* power-down inverter
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* constant-gm core
* the pair has the CS devices' length and xn1 runs near their density (about 29 uA/um
* against 38 uA/um in the CS devices on the extraction), so the CS gm follows 1/R. R is all
* rppd, the resistor with the least process spread (10%), because the stage current goes as
* 1/R^2 and the gain as about the cube of the current
* the threshold offset of the pair over the drop across R sets the mismatch of iref. the core
* branches carry 3.6 times iref with K = 32, and every device is drawn as unit instances, because
* the kit's length mismatch is drawn once per instance and does not shrink with width.
* 12 mismatch samples of the block hold iref within 4% of the nominal die at 27 C, where a
* single-instance pair at 0.9 times iref spread it over 30%
xp1_0 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_1 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_2 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_3 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_4 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_5 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_6 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_7 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_8 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_9 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_10 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_11 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_12 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_13 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_14 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_15 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_16 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_17 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_18 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_19 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_20 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_21 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_22 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_23 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_24 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_25 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_26 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_27 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_28 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_29 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_30 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_31 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_32 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_33 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_34 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp1_35 n1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_0 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_5 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_6 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_7 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_8 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_9 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_10 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_11 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_12 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_13 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_14 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_15 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_16 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_17 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_18 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_19 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_20 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_21 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_22 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_23 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_24 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_25 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_26 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_27 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_28 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_29 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_30 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_31 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_32 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_33 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_34 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp2_35 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xn1_0 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_1 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_2 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_3 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_4 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_5 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_6 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_7 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_8 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_9 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_10 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_11 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_12 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_13 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_14 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn1_15 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xn2_0 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_1 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_2 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_3 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_4 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_5 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_6 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_7 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_8 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_9 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_10 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_11 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_12 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_13 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_14 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xn2_15 x2 n1 nr vss sg13_lv_nmos w=32u l=0.13u ng=32
xr nr vss vss rppd w=16u l=21u b=0

* cascode bias
* without xcas the drain of xn2 follows vdd and moves iref about 3.5% per 0.1 V.
* nc sits one VGS (xnd, near the xn1 density) plus a drop that tracks the drop across R
xcas vbp nc x2 vss sg13_lv_nmos w=320u l=0.5u ng=64
xp3_0 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_1 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_2 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_3 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_4 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_5 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_6 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_7 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_8 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_9 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_10 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xp3_11 nc vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xrb nc nd vss rppd w=4u l=16.4u b=0
xnd nd nd vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* supply compensation
* the 0.5 um PMOS units, short for a fast wake, still raise iref about 3.5% per 0.1 V.
* a current from vdd into R, cut in power-down, takes that back, so that iref falls
* slightly as vdd rises. the CS drains follow vdd and their gm rises with it, while the
* replica's drain does not. the diode xdc sets the injected current's slope with vdd from
* a lower level, because the injected share of R's current amplifies the pair's offset.
* xrc carries about 19% of R's current at tt. it is rhigh, whose negative temperature
* coefficient holds the CS gm at 125 C, and its sheet resistance alone moves iref by -7%
* at 1020 and +5% at 1700 ohm per square. the kit's bcs and wcs corners move it with rppd,
* which pushes iref the other way
xswc vc pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xdc vc vc vd vss sg13_lv_nmos w=8u l=0.13u ng=8
xrc vd nr vss rhigh w=8u l=15u b=0

* output
* 40 units at code 0, so a trim unit is 1.7 to 2.4% of iref and a step stays near 0.6 dB.
* 44 left one mismatch sample in twelve, 4.7 dB hotter than tt, with no code under 15.5 dB
xpo_0 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_1 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_2 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_3 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_4 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_5 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_6 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_7 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_8 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_9 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_10 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_11 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_12 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_13 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_14 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_15 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_16 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_17 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_18 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_19 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_20 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_21 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_22 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_23 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_24 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_25 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_26 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_27 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_28 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_29 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_30 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_31 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_32 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_33 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_34 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_35 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_36 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_37 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_38 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xpo_39 iref vbp vdd vdd sg13_lv_pmos w=2u l=0.5u

* start-up
* st is pulled up and held low by the sense device once xn1 carries current.
* pd cuts the pull-up and grounds st, so neither the injector nor the sense branch
* draws current in power-down. the sense device holds st within a few mV of vss in
* operation, because an injector left half on adds its own mismatch to iref. the injector
* is wide since the core's larger gates must be pulled down at wake-up
xsup st pd vdd vdd sg13_lv_pmos w=0.15u l=2u
xsense st n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xsoff st pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xinj vbp st vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* power-down
xpuvbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdn1 n1 pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_bias
