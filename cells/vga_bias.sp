.subckt vga_bias iref icas vbp pd vdd vss

* power-down inverter
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier
* the PMOS unit is 2 um by 0.5 um at 3.1 uA, gm/ID near 14 (data/gmid/pmos.csv), two units
* a branch. K = 4 over 12.6 kohm. rhigh takes about a quarter of it, so the resistor falls
* when hot and gm rises against the coils' metal. a larger share left the held gain 3 dB low at -40 C
xp1a n1 vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xp1b n1 vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xp2a vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xp2b vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
xn1 n1 n1 vss vss sg13_lv_nmos w=2u l=1u
xn2a vbp n1 nr vss sg13_lv_nmos w=2u l=1u
xn2b vbp n1 nr vss sg13_lv_nmos w=2u l=1u
xn2c vbp n1 nr vss sg13_lv_nmos w=2u l=1u
xn2d vbp n1 nr vss sg13_lv_nmos w=2u l=1u
xrh nr nm vss rhigh w=1u l=2u b=0
xrp nm vss vss rppd w=1u l=37u b=0

* outputs
* iref is ten units, 37 uA at tt. icas is forty units, about 125 uA, so that vcas
* sits near 3 kohm. its device keeps only 0.1 V at ss, 1.08 V, -40 C, where it leaves saturation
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
xpc icas vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20

* start-up
* st is pulled up weakly and held low by the sense device once n1 carries current.
* pd cuts the pull-up and grounds st, so neither the injector nor the sense branch
* draws current in power-down
xsup st pd vdd vdd sg13_lv_pmos w=0.15u l=10u
xsense st n1 vss vss sg13_lv_nmos w=1u l=0.5u
xsoff st pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xinj vbp st vss vss sg13_lv_nmos w=0.3u l=0.5u

* power-down
xpuvbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdn1 n1 pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_bias
