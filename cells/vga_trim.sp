.subckt vga_trim iref vbp trim0 trim1 trim2 trim3 pd vdd vss

* power-down inverter
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* binary units
* each unit is the reference's own 2 um by 0.5 um PMOS on vbp, 2.98 uA at tt, 27 C,
* 1.2 V (make bias, 2026-12-24), so a step is 1.7 to 2.3% of iref. a unit is switched
* at its source, where the switch drops a few millivolts. off_k is not (trim_k and not pd)

xnand0pa off0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand0pb off0 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand0na off0 trim0 mid0 vss sg13_lv_nmos w=0.5u l=0.13u
xnand0nb mid0 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw0_0 src0_0 off0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit0_0 iref vbp src0_0 vdd sg13_lv_pmos w=2u l=0.5u

xnand1pa off1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand1pb off1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand1na off1 trim1 mid1 vss sg13_lv_nmos w=0.5u l=0.13u
xnand1nb mid1 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw1_0 src1_0 off1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit1_0 iref vbp src1_0 vdd sg13_lv_pmos w=2u l=0.5u
xsw1_1 src1_1 off1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit1_1 iref vbp src1_1 vdd sg13_lv_pmos w=2u l=0.5u

xnand2pa off2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand2pb off2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand2na off2 trim2 mid2 vss sg13_lv_nmos w=0.5u l=0.13u
xnand2nb mid2 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw2_0 src2_0 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit2_0 iref vbp src2_0 vdd sg13_lv_pmos w=2u l=0.5u
xsw2_1 src2_1 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit2_1 iref vbp src2_1 vdd sg13_lv_pmos w=2u l=0.5u
xsw2_2 src2_2 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit2_2 iref vbp src2_2 vdd sg13_lv_pmos w=2u l=0.5u
xsw2_3 src2_3 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit2_3 iref vbp src2_3 vdd sg13_lv_pmos w=2u l=0.5u

xnand3pa off3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand3pb off3 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnand3na off3 trim3 mid3 vss sg13_lv_nmos w=0.5u l=0.13u
xnand3nb mid3 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xsw3_0 src3_0 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_0 iref vbp src3_0 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_1 src3_1 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_1 iref vbp src3_1 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_2 src3_2 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_2 iref vbp src3_2 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_3 src3_3 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_3 iref vbp src3_3 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_4 src3_4 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_4 iref vbp src3_4 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_5 src3_5 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_5 iref vbp src3_5 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_6 src3_6 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_6 iref vbp src3_6 vdd sg13_lv_pmos w=2u l=0.5u
xsw3_7 src3_7 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xunit3_7 iref vbp src3_7 vdd sg13_lv_pmos w=2u l=0.5u

.ends vga_trim
