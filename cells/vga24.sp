.subckt vga24 inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd vss

xcore in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ gain1 gain2 gain3 iref vcas1 vcas2 pd vdd vss vga_core
xbias iref vbp pd vdd vss vga_bias
xtrim iref vbp trim0 trim1 trim2 trim3 pd vdd vss vga_trim

* input coupling, about 1.4 pF
* near 5 ohm at 24 GHz, so the shunt coil alone sets the gate over pin voltage
xcinp inp in1p cap_cmim w=30u l=30u
xcinn inn in1n cap_cmim w=30u l=30u

* CS gate bias
* each stage has its own feed (1 kohm) and decoupling from the replica node, so
* the stages share no high-impedance bias line. the wake-up is set by the charge
* that iref must bring onto these lines, most of it the input coupling, so the
* decoupling is only 0.35 pF and the feeds are short
xrfeed1 iref vbias1 vss rppd w=0.5u l=1.85u b=0
xrfeed2 iref vbias2 vss rppd w=0.5u l=1.85u b=0
xcvb1 vbias1 vss cap_cmim w=15u l=15u
xcvb2 vbias2 vss cap_cmim w=15u l=15u
* stage-1 gate coils
* 0.3 nH from each gate to vbias1 resonates the input capacitance near 24 GHz and
* carries the gate bias. the gate over pin voltage is about 0.98 and within 0.4 dB from
* 22 to 26 GHz, and the input pair loses none of its signal to the source's 50 ohm.
* a smaller coil with a smaller coupling capacitor gives more voltage gain, but the match
* then resonates too sharply for the band
xlin1p in1p vbias1 vss coil l=300p
xlin1n in1n vbias1 vss coil l=300p

* 4 kohm at the stage-2 gates
* the interstage capacitors charge through them at wake-up, and 10 kohm kept the
* wake-up near 120 ns at ss, -40 C
xrg2p vbias2 in2p vss rppd w=0.5u l=7.6u b=0
xrg2n vbias2 in2n vss rppd w=0.5u l=7.6u b=0

* stage 1 load tanks
* 0.22 nH with the stage-2 input and the drawn wiring centres the tank at 24 GHz, so
* the value follows the extraction. the 270 ohm rppd shunt is nearly flat over
* temperature. with the input coils in, an rsil shunt here left the ss part 3 to 4 dB
* higher at 125 C than at -40 C at a held code, and with rppd the stage-2 rsil shunt alone
* holds it within 0.5 dB
xlload1p vdd out1p vss coil l=222p
xlload1n vdd out1n vss coil l=222p
xrload1p vdd out1p vss rppd w=2u l=1.8u b=0
xrload1n vdd out1n vss rppd w=2u l=1.8u b=0

* stage 1 gate coils
* 0.15 nH with a 300 ohm shunt per side. a larger coil makes the input port
* potentially unstable
xlgate1p cas1p vcas1 vss coil l=150p
xlgate1n cas1n vcas1 vss coil l=150p
xrgate1p cas1p vcas1 vss rppd w=2u l=2.05u b=0
xrgate1n cas1n vcas1 vss rppd w=2u l=2.05u b=0
xcvcas1 vcas1 vss cap_cmim w=26u l=26u

* interstage coupling, about 0.6 pF
xc12p out1p in2p cap_cmim w=20u l=20u
xc12n out1n in2n cap_cmim w=20u l=20u

* stage 2 load tanks, 50 fF of mixer input outside, 200 ohm rsil shunt for the same reason,
* centred on the extraction
xlload2p vdd outp vss coil l=293p
xlload2n vdd outn vss coil l=293p
xrload2p vdd outp vss rsil w=0.5u l=14u b=0
xrload2n vdd outn vss rsil w=0.5u l=14u b=0

* stage 2 gate coils
* 0.25 nH with a 110 ohm shunt. a lighter shunt leaves the output port with
* negative resistance above the band
xlgate2p cas2p vcas2 vss coil l=250p
xlgate2n cas2n vcas2 vss coil l=250p
xrgate2p cas2p vcas2 vss rppd w=2u l=0.58u b=0
xrgate2n cas2n vcas2 vss rppd w=2u l=0.58u b=0
xcvcas2 vcas2 vss cap_cmim w=26u l=26u

* supply decoupling
xcdvdd vdd vss cap_cmim w=115u l=115u


.ends vga24
