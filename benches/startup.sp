vga24 start-up of the constant-gm reference into its real load
.param ramp=0 asleep=0

* supply through 0.5 ohm and 1 nH, ramped over 10 us with ramp=1
vsupply feed 0 pwl(0 {(1-ramp)*vdd} 10u {vdd})
rfeed feed mid 0.5
lfeed mid vdd 1n

* pd from a 1 kohm driver, released at 100 ns with a 100 ps edge when asleep=1
vpd pdd 0 pwl(0 {asleep*vdd} 100n {asleep*vdd} 100.1n 0)
rpd pdd pd 1k

* trim code 6 and gain code 000 from 1 kohm drivers on the ramped supply
rt0 0 trim0 1k
rt1 feed trim1 1k
rt2 feed trim2 1k
rt3 0 trim3 1k
rg1 0 gain1 1k
rg2 0 gain2 1k
rg3 0 gain3 1k

* reference, sensed at its output
xbias ibias vbp pd vdd 0 vga_bias
vsense ibias iref 0
xtrim iref vbp trim0 trim1 trim2 trim3 pd vdd 0 vga_trim
xcore in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ gain1 gain2 gain3 iref vcas1 vcas2 pd vdd 0 vga_core

* the rest of vga24 around the core, copied from cells/vga24.sp with vss at 0, because
* iref is internal to vga24 and the sense source must sit between xbias and its load.
* tests/test_startup.py fails when the copy and the macro differ
xcinp inp in1p cap_cmim w=30u l=30u
xcinn inn in1n cap_cmim w=30u l=30u

xrfeed1 iref vbias1 0 rppd w=0.5u l=1.85u b=0
xrfeed2 iref vbias2 0 rppd w=0.5u l=1.85u b=0
xcvb1 vbias1 0 cap_cmim w=15u l=15u
xcvb2 vbias2 0 cap_cmim w=15u l=15u

xlin1p in1p vbias1 0 coil l=300p
xlin1n in1n vbias1 0 coil l=300p

xrg2p vbias2 in2p 0 rppd w=0.5u l=7.6u b=0
xrg2n vbias2 in2n 0 rppd w=0.5u l=7.6u b=0

xlload1p vdd out1p 0 coil l=222p
xlload1n vdd out1n 0 coil l=222p
xrload1p vdd out1p 0 rppd w=2u l=1.8u b=0
xrload1n vdd out1n 0 rppd w=2u l=1.8u b=0

xlgate1p cas1p vcas1 0 coil l=150p
xlgate1n cas1n vcas1 0 coil l=150p
xrgate1p cas1p vcas1 0 rppd w=2u l=2.05u b=0
xrgate1n cas1n vcas1 0 rppd w=2u l=2.05u b=0
xcvcas1 vcas1 0 cap_cmim w=26u l=26u

xc12p out1p in2p cap_cmim w=20u l=20u
xc12n out1n in2n cap_cmim w=20u l=20u

xlload2p vdd outp 0 coil l=293p
xlload2n vdd outn 0 coil l=293p
xrload2p vdd outp 0 rsil w=0.5u l=14u b=0
xrload2n vdd outn 0 rsil w=0.5u l=14u b=0

xlgate2p cas2p vcas2 0 coil l=250p
xlgate2n cas2n vcas2 0 coil l=250p
xrgate2p cas2p vcas2 0 rppd w=2u l=0.58u b=0
xrgate2n cas2n vcas2 0 rppd w=2u l=0.58u b=0
xcvcas2 vcas2 0 cap_cmim w=26u l=26u

xcdvdd vdd 0 cap_cmim w=115u l=115u

* quiet 100 ohm differential source and the mixer load
rsp inp 0 50
rsn inn 0 50
clp outp 0 50f
cln outn 0 50f

.nodeset v(xbias.n1)=0.65 v(vbp)=0.7

.control
* each plot is destroyed once read, so a transient that makes none finds no
* current to divide rather than the last analysis's
op
let good = i(vsense)
set good = "$&good"
destroy all

* supply ramp
alterparam ramp = 1
reset
tran 10n 14u 0 10n
let ratio = i(vsense)[length(i(vsense)) - 1] / $good
if $good > 11e-6
  echo "iref_ratio = $&ratio"
end
destroy all

* pd release from an operating point solved with pd asserted
alterparam ramp = 0
alterparam asleep = 1
reset
tran 0.1n 1u 0 1n
let ratio = i(vsense)[length(i(vsense)) - 1] / $good
if $good > 11e-6
  echo "iref_ratio = $&ratio"
end
destroy all
let good_ua = 1e6*$good
echo "iref_good_ua = $&good_ua"
quit
.endc
.end
