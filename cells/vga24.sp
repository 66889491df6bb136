.subckt vga24 inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd vss

xcore in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ gain1 gain2 gain3 iref vcas vbias vdump pd vdd vss vga_core
xbias iref vcas vbp pd vdd vss vga_bias
xtrim iref vbp trim0 trim1 trim2 trim3 pd vdd vss vga_trim

* input coupling, about 0.6 pF
xcinp inp in1p cap_cmim w=20u l=20u
xcinn inn in1n cap_cmim w=20u l=20u

* CS gate bias from vbias
* about 300 ohm at the stage-1 gates. the boosted cascode gives the input a few
* ohm of negative resistance through Cgd at high trim codes, and this shunt keeps it positive
xrg1p vbias in1p vss rppd w=1u l=1u b=0
xrg1n vbias in1n vss rppd w=1u l=1u b=0
* 10 kohm at stage 2
xrg2p vbias in2p vss rppd w=0.5u l=19u b=0
xrg2n vbias in2n vss rppd w=0.5u l=19u b=0

* stage 1 load tanks
* 0.38 nH with the 500 ohm shunt, centred at 24 GHz with the stage-2 input and the
* cascode drain. most of the gain sits in stage 1 to hold the noise figure
xlload1p vdd out1p vss coil l=380p
xlload1n vdd out1n vss coil l=380p
xrload1p vdd out1p vss rppd w=2u l=4u b=0
xrload1n vdd out1n vss rppd w=2u l=4u b=0

* stage 1 gate coils
* 0.15 nH resonates with the cascode gate near 40 GHz. the 300 ohm shunt across
* each coil damps the gate loop in both modes
xlgate1p cas1p vcas vss coil l=150p
xlgate1n cas1n vcas vss coil l=150p
xrgate1p cas1p vcas vss rppd w=2u l=2.2u b=0
xrgate1n cas1n vcas vss rppd w=2u l=2.2u b=0

* interstage coupling, about 0.6 pF
xc12p out1p in2p cap_cmim w=20u l=20u
xc12n out1n in2n cap_cmim w=20u l=20u

* stage 2 load tanks, 50 fF of mixer input outside, about 350 ohm shunt
xlload2p vdd outp vss coil l=500p
xlload2n vdd outn vss coil l=500p
xrload2p vdd outp vss rppd w=2u l=1.4u b=0
xrload2n vdd outn vss rppd w=2u l=1.4u b=0

* stage 2 gate coils
* 0.3 nH near 33 GHz. a 110 ohm shunt, since a lighter one leaves the output
* port with negative resistance from 32 to 37 GHz (mu 0.82 at 300 ohm)
xlgate2p cas2p vcas vss coil l=300p
xlgate2n cas2n vcas vss coil l=300p
xrgate2p cas2p vcas vss rppd w=2u l=0.8u b=0
xrgate2n cas2n vcas vss rppd w=2u l=0.8u b=0

* decoupling
* vbias and vdump recharge from about 50 uA after power-down, so each stays
* under a few hundred fF to keep wake-up inside 100 ns. vcas has none, since
* its own 3 kohm must settle a kick on the cascode gates within 0.5 ns
xcdvdd vdd vss cap_cmim w=115u l=115u
xcdvb vbias vss cap_cmim w=18u l=18u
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
cw14 vcas vss 5f
cw16 vdump vss 5f
cw17 iref vss 5f

.ends vga24
