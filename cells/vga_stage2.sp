.subckt vga_stage2 inp inn outp outn casp casn gain1 gain2 gain3 vdump pd vdd vss

* common-source pair, as stage 1
xcsp dp inp vss vss sg13_lv_nmos w=50u l=0.13u ng=25
xcsn dn inn vss vss sg13_lv_nmos w=50u l=0.13u ng=25

* boosted signal cascodes
* narrower than the CS pair to keep their share high once the dumps are on
xcasp outp casp dp vss sg13_lv_nmos w=40u l=0.13u ng=20
xcasn outn casn dn vss sg13_lv_nmos w=40u l=0.13u ng=20

* dump cascodes, drains at vdd
* 1.5, 3 and 6 signal-cascode widths cut the share to about 0.4, 0.18 and 0.08,
* for 17 dB of range at 24 GHz. each gate node is shared by both sides, so the
* differential signal cancels there and the node stays an RF ground
xdump1p vdd dg1 dp vss sg13_lv_nmos w=60u l=0.13u ng=15
xdump1n vdd dg1 dn vss sg13_lv_nmos w=60u l=0.13u ng=15
xdump2p vdd dg2 dp vss sg13_lv_nmos w=120u l=0.13u ng=30
xdump2n vdd dg2 dn vss sg13_lv_nmos w=120u l=0.13u ng=30
xdump3p vdd dg3 dp vss sg13_lv_nmos w=240u l=0.13u ng=60
xdump3n vdd dg3 dn vss sg13_lv_nmos w=240u l=0.13u ng=60

* dump gate switches
* enable_k = gain_k and not pd. a PMOS passes vdump, since an NMOS would cut off
* near 1 V; the NMOS pulls the gate to vss when off and in power-down
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

xnand1pa en1b gain1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand1pb en1b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand1na en1b gain1 nand1 vss sg13_lv_nmos w=1u l=0.13u
xnand1nb nand1 pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpass1 dg1 en1b vdump vdd sg13_lv_pmos w=10u l=0.13u ng=5
xpull1 dg1 en1b vss vss sg13_lv_nmos w=4u l=0.13u ng=2

xnand2pa en2b gain2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand2pb en2b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand2na en2b gain2 nand2 vss sg13_lv_nmos w=1u l=0.13u
xnand2nb nand2 pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpass2 dg2 en2b vdump vdd sg13_lv_pmos w=20u l=0.13u ng=10
xpull2 dg2 en2b vss vss sg13_lv_nmos w=4u l=0.13u ng=2

xnand3pa en3b gain3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand3pb en3b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand3na en3b gain3 nand3 vss sg13_lv_nmos w=1u l=0.13u
xnand3nb nand3 pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpass3 dg3 en3b vdump vdd sg13_lv_pmos w=40u l=0.13u ng=20
xpull3 dg3 en3b vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends vga_stage2
