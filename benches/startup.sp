vga24 start-up of the constant-gm reference into its real load
.include cells/vga_mirror.sp
.param ramp=0 asleep=0

* supply through 0.5 ohm and 1 nH, ramped over 10 us with ramp=1
vsupply feed 0 pwl(0 {(1-ramp)*vdd} 10u {vdd})
rfeed feed mid 0.5
lfeed mid vdd 1n

* pd from a 1 kohm driver, released at 100 ns with a 100 ps edge when asleep=1
vpd pdd 0 pwl(0 {asleep*vdd} 100n {asleep*vdd} 100.1n 0)
rpd pdd pd 1k

* trim code 6 from 1 kohm drivers
vhigh high 0 {vdd}
rt0 0 trim0 1k
rt1 high trim1 1k
rt2 high trim2 1k
rt3 0 trim3 1k

xbias ibias vbp pd vdd 0 vga_bias
vsense ibias iref 0
xtrim iref vbp trim0 trim1 trim2 trim3 pd vdd 0 vga_trim
xmirror iref vcas1 vcas2 pd vdd 0 vga_mirror

.nodeset v(xbias.n1)=0.65 v(vbp)=0.7

.control
op
let good = i(vsense)
set good = "$&good"

* supply ramp
alterparam ramp = 1
reset
tran 10n 14u 0 10n
let ratio = i(vsense)[length(i(vsense)) - 1] / $good
if $good > 11e-6
  echo "iref_ratio = $&ratio"
end

* pd release from an operating point solved with pd asserted
alterparam ramp = 0
alterparam asleep = 1
reset
tran 0.1n 1u 0 1n
let ratio = i(vsense)[length(i(vsense)) - 1] / $good
if $good > 11e-6
  echo "iref_ratio = $&ratio"
end
let good_ua = 1e6*$good
echo "iref_good_ua = $&good_ua"
quit
.endc
.end
