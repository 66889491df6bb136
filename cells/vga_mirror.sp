.subckt vga_mirror iref icas vbias vdump pd vdd vss

* master replica with its own cascode
* a 1.15 um slice of the CS and cascode devices (76 um in stage 1, 50 um in stage 2).
* iref enters at the cascode drain, which is also the replica gate, so the replica
* drain sits at the CS drains' voltage and each CS device runs at the replica's density
xrcs rd iref vss vss sg13_lv_nmos w=1.15u l=0.13u
xrcas iref icas rd vss sg13_lv_nmos w=1.15u l=0.13u

* cascode bias
* icas sees one cascode VGS at the stage density plus icas across 2.2 kohm of rppd,
* which puts the CS drains near 0.3 V at tt. the icas source is left with little headroom
* at ss, 1.08 V, -40 C. about 100 uA keeps the node near 3 kohm, so a common-mode kick
* on the cascode gates relaxes within 0.5 ns
xcd icas icas ns vss sg13_lv_nmos w=2u l=0.13u
xrs ns vss vss rppd w=1u l=8.5u b=0

* bias outputs
* the gate coils of both stages return to icas itself. vbias feeds the CS gate
* resistors, and vdump has its own rppd so that switching a dump does not kick the coils
xrvb iref vbias vss rppd w=0.5u l=10u b=0
xrvd icas vdump vss rppd w=0.5u l=10u b=0

* power-down pull-downs
xpdr iref pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdc icas pd vss vss sg13_lv_nmos w=2u l=0.13u
xpdb vbias pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdd vdump pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends vga_mirror
