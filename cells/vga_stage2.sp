.subckt vga_stage2 inp inn outp outn casp casn dp dn gain1 gain2 gain3 vcas pd vdd vss

* common-source pair
* the stage-1 density in 32 fingers, about 2.45 mA per side at trim 6 on the extraction
xcsp dp inp vss vss sg13_lv_nmos w=64u l=0.13u ng=32
xcsn dn inn vss vss sg13_lv_nmos w=64u l=0.13u ng=32

* boosted signal cascodes
* as wide as the CS pair, since at code 000 they carry all of its current and set
* its drain voltage
xcasp outp casp dp vss sg13_lv_nmos w=64u l=0.13u ng=32
xcasn outn casn dn vss sg13_lv_nmos w=64u l=0.13u ng=32

* neutralisation
* stage 2's input conductance swings with trim through the CS Cgd, from about +3.4 mS at
* trim 6 to -2 to -5 mS at trim 15 (hand model), onto stage 1's load tank, an internal
* node that mu cannot see. 24 fF across the pair, about Cgd, cancels it as in stage 1
xneup dn inp cap_cmim w=4u l=4u
xneun dp inn cap_cmim w=4u l=4u

* dump cascodes, drains at vdd
* 5 um units of two fingers. 4, 12 and 28 units per side (0.31, 0.94 and 2.19
* signal-cascode widths) give 17.2 dB of range at tt and 16.5 dB at ss_hot at 24 GHz.
* an off dump still loads the CS drain with about 0.6 fF per um, which the boost does not
* recover, so the total is held at 3.4 widths, half the landed first core's. the row of
* narrow units spans the stage-2 array, whose ports it must clear. p and n units share each
* gate node, where the differential signal cancels
xdump1p0 vdd dg1 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1p1 vdd dg1 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1p2 vdd dg1 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1p3 vdd dg1 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1n0 vdd dg1 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1n1 vdd dg1 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1n2 vdd dg1 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump1n3 vdd dg1 dn vss sg13_lv_nmos w=5u l=0.13u ng=2

xdump2p0 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p1 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p2 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p3 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p4 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p5 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p6 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p7 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p8 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p9 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p10 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2p11 vdd dg2 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n0 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n1 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n2 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n3 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n4 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n5 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n6 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n7 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n8 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n9 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n10 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump2n11 vdd dg2 dn vss sg13_lv_nmos w=5u l=0.13u ng=2

xdump3p0 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p1 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p2 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p3 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p4 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p5 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p6 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p7 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p8 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p9 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p10 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p11 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p12 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p13 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p14 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p15 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p16 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p17 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p18 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p19 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p20 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p21 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p22 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p23 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p24 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p25 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p26 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3p27 vdd dg3 dp vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n0 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n1 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n2 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n3 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n4 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n5 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n6 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n7 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n8 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n9 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n10 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n11 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n12 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n13 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n14 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n15 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n16 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n17 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n18 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n19 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n20 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n21 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n22 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n23 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n24 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n25 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n26 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2
xdump3n27 vdd dg3 dn vss sg13_lv_nmos w=5u l=0.13u ng=2

* dump gate drive
* a dump gate is vcas (on) or vss (off); on_k = gain_k and not pd. the p and n dump
* gates share each switched line, so a line is an RF ground for the differential
* signal only. the common mode sees the pass device, under 40 ohm for the widest dump
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

xnand1pa off1 gain1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand1pb off1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand1na off1 gain1 nand1 vss sg13_lv_nmos w=1u l=0.13u
xnand1nb nand1 pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpass1 dg1 off1 vcas vdd sg13_lv_pmos w=12u l=0.13u ng=6
xpull1 dg1 off1 vss vss sg13_lv_nmos w=2u l=0.13u

xnand2pa off2 gain2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand2pb off2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand2na off2 gain2 nand2 vss sg13_lv_nmos w=1u l=0.13u
xnand2nb nand2 pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpass2 dg2 off2 vcas vdd sg13_lv_pmos w=24u l=0.13u ng=12
xpull2 dg2 off2 vss vss sg13_lv_nmos w=2u l=0.13u

xnand3pa off3 gain3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand3pb off3 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnand3na off3 gain3 nand3 vss sg13_lv_nmos w=1u l=0.13u
xnand3nb nand3 pdb vss vss sg13_lv_nmos w=1u l=0.13u
xpass3 dg3 off3 vcas vdd sg13_lv_pmos w=60u l=0.13u ng=30
xpull3 dg3 off3 vss vss sg13_lv_nmos w=2u l=0.13u

.ends vga_stage2
