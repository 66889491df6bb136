vga24 supply current in power-down and in operation
.include cells/vga24.sp

.param tr=100p

* supply ramp, 0.5 ohm and 1 nH
vsupply feed 0 pwl(0 0 1u {vdd})
rfeed feed mid 0.5
lfeed mid vdd 1n

xdut inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd 0 vga24

* pd follows the ramp, released at 6 us
vpd pdd 0 pwl(0 0 1u {vdd} 6u {vdd} {6u+tr} 0)
rpd pdd pd 1k

* code pins low, all high at 3 us, gain code 000 at 6 us with trim 15,
* then 100, 110 and 111 at 7, 8 and 9 us
vtrim trimd 0 pwl(0 0 3u 0 {3u+tr} {vdd})
rt0 trimd trim0 1k
rt1 trimd trim1 1k
rt2 trimd trim2 1k
rt3 trimd trim3 1k
vg1 g1d 0 pwl(0 0 3u 0 {3u+tr} {vdd} 6u {vdd} {6u+tr} 0 7u 0 {7u+tr} {vdd})
rg1 g1d gain1 1k
vg2 g2d 0 pwl(0 0 3u 0 {3u+tr} {vdd} 6u {vdd} {6u+tr} 0 8u 0 {8u+tr} {vdd})
rg2 g2d gain2 1k
vg3 g3d 0 pwl(0 0 3u 0 {3u+tr} {vdd} 6u {vdd} {6u+tr} 0 9u 0 {9u+tr} {vdd})
rg3 g3d gain3 1k

* quiet source and mixer load
rsp inp 0 50
rsn inn 0 50
clp outp 0 50f
cln outn 0 50f

.control
save vsupply#branch
tran 1n 10u 0 2n
let isup = -i(vsupply)

* 1 A in every figure until its window is measured
let ipd_low = 1
let ipd_high = 1
let idd_000 = 1
let idd_100 = 1
let idd_110 = 1
let idd_111 = 1
meas tran ipd_low avg isup from=2.5u to=3u
meas tran ipd_high avg isup from=5.5u to=6u
meas tran idd_000 avg isup from=6.5u to=7u
meas tran idd_100 avg isup from=7.5u to=8u
meas tran idd_110 avg isup from=8.5u to=9u
meas tran idd_111 avg isup from=9.5u to=10u

* ngspice averages a window beyond the end of an aborted run to zero, so a
* short record puts the failing values back
if vecmax(time) lt 9.999u
  echo "the transient ends before 10 us"
  let ipd_low = 1
  let ipd_high = 1
  let idd_000 = 1
  let idd_100 = 1
  let idd_110 = 1
  let idd_111 = 1
end

* max() of two vectors keeps the larger in either order (ngspice 45); the
* comparison operator would be read as an output redirection here
let ipd_low_ua = 1e6*abs(ipd_low)
let ipd_high_ua = 1e6*abs(ipd_high)
let ipd_ua = max(ipd_low_ua, ipd_high_ua)
let idd_000_ma = 1e3*abs(idd_000)
let idd_100_ma = 1e3*abs(idd_100)
let idd_110_ma = 1e3*abs(idd_110)
let idd_111_ma = 1e3*abs(idd_111)
let idd_ma = max(max(idd_000_ma, idd_100_ma), max(idd_110_ma, idd_111_ma))
print ipd_low_ua ipd_high_ua ipd_ua
print idd_000_ma idd_100_ma idd_110_ma idd_111_ma idd_ma
quit
.endc
.end
