.subckt vga_mirror iref vcas1 vcas2 pd vdd vss

* master replica
* one CS finger inside each stage's array, and iref splits between the two, so the
* stage-1 CS devices run near 40 and the stage-2 ones near 32 times a replica's current. the diode drain sits at its VGS, near 0.6 V, which is
* close to the CS drains' vdd minus one cascode VGS at tt
xrep1 iref iref vss vss sg13_lv_nmos w=2u l=0.13u
xrep2 iref iref vss vss sg13_lv_nmos w=2u l=0.13u

* cascode-gate lines
* each line is an inverter of pd: vdd in operation, vss in power-down. the lines
* carry no DC current, and a 1 pF MIM outside makes each an RF ground
xline1p vcas1 pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xline1n vcas1 pd vss vss sg13_lv_nmos w=1u l=0.13u
xline2p vcas2 pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xline2n vcas2 pd vss vss sg13_lv_nmos w=1u l=0.13u

* power-down pull-down of the CS gate bias
xpdr iref pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_mirror
