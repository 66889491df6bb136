.subckt vga_mirror iref icas vbias vcas1 vcas2 vdump pd vdd vss

* master replica with its own cascode
* a 1.15 um slice of the 50 um CS and cascode devices. iref enters at the
* cascode drain, which is also the replica gate, so the replica drain sits at
* the CS drains' voltage and the stage currents follow iref by about 50
xrcs rd iref vss vss sg13_lv_nmos w=1.15u l=0.13u
xrcas iref icas rd vss sg13_lv_nmos w=1.15u l=0.13u

* cascode bias
* icas sees one cascode VGS at the stage density plus icas across 16 um of rppd,
* which puts the CS drains near 0.17 V. this keeps vcas under 1 V at ss, 1.08 V, -40 C,
* leaving about 0.1 V for the icas source
xcd icas icas ns vss sg13_lv_nmos w=0.4u l=0.13u
xrs ns vss vss rppd w=0.5u l=16u b=0

* bias outputs
* each output has its own series rppd, so RF on one cascode gate line does not
* reach the others. vbias feeds the CS gate resistors
xrvb iref vbias vss rppd w=0.5u l=10u b=0
xrvc1 icas vcas1 vss rppd w=0.5u l=10u b=0
xrvc2 icas vcas2 vss rppd w=0.5u l=10u b=0
xrvd icas vdump vss rppd w=0.5u l=10u b=0

* power-down pull-downs
xpdr iref pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdc icas pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdb vbias pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdc1 vcas1 pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdc2 vcas2 pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdd vdump pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_mirror
