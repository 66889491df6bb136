.subckt vga24 inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd vss

xcore in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ gain1 gain2 gain3 iref icas vbias vcas1 vcas2 vdump pd vdd vss vga_core
xbias iref icas vbp pd vdd vss vga_bias
xtrim iref vbp trim0 trim1 trim2 trim3 pd vdd vss vga_trim

* input coupling, about 0.6 pF
xcinp inp in1p cap_cmim w=20u l=20u
xcinn inn in1n cap_cmim w=20u l=20u

* CS gate bias, 10 kohm from vbias
xrg1p vbias in1p vss rppd w=0.5u l=19u b=0
xrg1n vbias in1n vss rppd w=0.5u l=19u b=0
xrg2p vbias in2p vss rppd w=0.5u l=19u b=0
xrg2n vbias in2n vss rppd w=0.5u l=19u b=0

* stage 1 load tanks
* 0.5 nH with the 300 ohm shunt sets a loaded Q near 3, centred at 24 GHz
* with the stage-2 input and the cascode drain
xlload1p vdd out1p vss coil l=420p
xlload1n vdd out1n vss coil l=420p
xrload1p vdd out1p vss rppd w=2u l=2.6u b=0
xrload1n vdd out1n vss rppd w=2u l=2.6u b=0

* stage 1 gate coils
* 0.3 nH resonates with the cascode gate near 33 GHz. the 300 ohm shunt across
* each coil damps the gate loop in both modes
xlgate1p cas1p vcas1 vss coil l=300p
xlgate1n cas1n vcas1 vss coil l=300p
xrgate1p cas1p vcas1 vss rppd w=2u l=2.2u b=0
xrgate1n cas1n vcas1 vss rppd w=2u l=2.2u b=0

* interstage coupling, about 0.6 pF
xc12p out1p in2p cap_cmim w=20u l=20u
xc12n out1n in2n cap_cmim w=20u l=20u

* stage 2 load tanks, 50 fF of mixer input outside
xlload2p vdd outp vss coil l=500p
xlload2n vdd outn vss coil l=500p
xrload2p vdd outp vss rppd w=2u l=2.6u b=0
xrload2n vdd outn vss rppd w=2u l=2.6u b=0

* stage 2 gate coils
xlgate2p cas2p vcas2 vss coil l=300p
xlgate2n cas2n vcas2 vss coil l=300p
xrgate2p cas2p vcas2 vss rppd w=2u l=2.2u b=0
xrgate2n cas2n vcas2 vss rppd w=2u l=2.2u b=0

* decoupling
* the bias nodes recharge from 20 to 50 uA after power-down, so each stays
* under a few hundred fF to keep wake-up inside 100 ns
xcdvdd vdd vss cap_cmim w=115u l=115u
xcdvb vbias vss cap_cmim w=18u l=18u
xcdvc1 vcas1 vss cap_cmim w=14u l=14u
xcdvc2 vcas2 vss cap_cmim w=14u l=14u
xcdvd vdump vss cap_cmim w=14u l=14u

* estimated wire loads on the core nets, dropped once the core is extracted
cw1 in1p vss 5f
cw2 in1n vss 5f
cw3 out1p vss 8f
cw4 out1n vss 8f
cw5 cas1p vss 5f
cw6 cas1n vss 5f
cw7 in2p vss 5f
cw8 in2n vss 5f
cw9 outp vss 8f
cw10 outn vss 8f
cw11 cas2p vss 5f
cw12 cas2n vss 5f
cw13 vbias vss 5f
cw14 vcas1 vss 5f
cw15 vcas2 vss 5f
cw16 vdump vss 5f
cw17 iref vss 5f
cw18 icas vss 5f

.ends vga24
