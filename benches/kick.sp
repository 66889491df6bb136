vga24 kick response of the gate-coil loops
.include cells/vga_core.sp
.include cells/vga24.sp
.include benches/harness.sp

.param g1=0 g2=0 g3=0 trim=0

xsupply vdd 0 supply
xdut inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd 0 vga24
vpd pd 0 0
vg1 gain1d 0 {g1*vdd}
rg1 gain1d gain1 1k
vg2 gain2d 0 {g2*vdd}
rg2 gain2d gain2 1k
vg3 gain3d 0 {g3*vdd}
rg3 gain3d gain3 1k
vtrim trimd 0 {trim*vdd}
rt0 trimd trim0 1k
rt1 trimd trim1 1k
rt2 trimd trim2 1k
rt3 trimd trim3 1k

* quiet 100 ohm differential source, mixer load
rsp inp 0 50
rsn inn 0 50
clp outp 0 50f
cln outn 0 50f

* 5 fC kicks, 10 ps long, differential then common mode at each node pair, 6 ns apart
ikick0p 0 xdut.cas1p pwl(0 0 1n 0 1.002n 0.5m 1.01n 0.5m 1.012n 0)
ikick0n 0 xdut.cas1n pwl(0 0 1n 0 1.002n -0.5m 1.01n -0.5m 1.012n 0)
ikick1p 0 xdut.cas1p pwl(0 0 7n 0 7.002n 0.5m 7.01n 0.5m 7.012n 0)
ikick1n 0 xdut.cas1n pwl(0 0 7n 0 7.002n 0.5m 7.01n 0.5m 7.012n 0)
ikick2p 0 xdut.xcore.xstage1.dp pwl(0 0 13n 0 13.002n 0.5m 13.01n 0.5m 13.012n 0)
ikick2n 0 xdut.xcore.xstage1.dn pwl(0 0 13n 0 13.002n -0.5m 13.01n -0.5m 13.012n 0)
ikick3p 0 xdut.xcore.xstage1.dp pwl(0 0 19n 0 19.002n 0.5m 19.01n 0.5m 19.012n 0)
ikick3n 0 xdut.xcore.xstage1.dn pwl(0 0 19n 0 19.002n 0.5m 19.01n 0.5m 19.012n 0)
ikick4p 0 xdut.cas2p pwl(0 0 25n 0 25.002n 0.5m 25.01n 0.5m 25.012n 0)
ikick4n 0 xdut.cas2n pwl(0 0 25n 0 25.002n -0.5m 25.01n -0.5m 25.012n 0)
ikick5p 0 xdut.cas2p pwl(0 0 31n 0 31.002n 0.5m 31.01n 0.5m 31.012n 0)
ikick5n 0 xdut.cas2n pwl(0 0 31n 0 31.002n 0.5m 31.01n 0.5m 31.012n 0)
ikick6p 0 xdut.xcore.xstage2.dp pwl(0 0 37n 0 37.002n 0.5m 37.01n 0.5m 37.012n 0)
ikick6n 0 xdut.xcore.xstage2.dn pwl(0 0 37n 0 37.002n -0.5m 37.01n -0.5m 37.012n 0)
ikick7p 0 xdut.xcore.xstage2.dp pwl(0 0 43n 0 43.002n 0.5m 43.01n 0.5m 43.012n 0)
ikick7n 0 xdut.xcore.xstage2.dn pwl(0 0 43n 0 43.002n 0.5m 43.01n 0.5m 43.012n 0)

.control
set wr_vecnames
set wr_singlescale
save xdut.cas1p xdut.cas1n xdut.cas2p xdut.cas2n xdut.xcore.xstage1.dp xdut.xcore.xstage1.dn xdut.xcore.xstage2.dp xdut.xcore.xstage2.dn
foreach g 0 1 2 3
  let on1 = $g >= 1
  let on2 = $g >= 2
  let on3 = $g >= 3
  foreach t 0 1
    alterparam g1 = $&on1
    alterparam g2 = $&on2
    alterparam g3 = $&on3
    alterparam trim = $t
    reset
    * the trapezoidal rule adds no numerical damping of its own, which gear
    * integration does, so a weakly damped ring is not hidden
    option method=trap
    tran 2p 49n 0 2p
    let k0 = v(xdut.cas1p) - v(xdut.cas1n)
    let k1 = (v(xdut.cas1p) + v(xdut.cas1n))/2
    let k2 = v(xdut.xcore.xstage1.dp) - v(xdut.xcore.xstage1.dn)
    let k3 = (v(xdut.xcore.xstage1.dp) + v(xdut.xcore.xstage1.dn))/2
    let k4 = v(xdut.cas2p) - v(xdut.cas2n)
    let k5 = (v(xdut.cas2p) + v(xdut.cas2n))/2
    let k6 = v(xdut.xcore.xstage2.dp) - v(xdut.xcore.xstage2.dn)
    let k7 = (v(xdut.xcore.xstage2.dp) + v(xdut.xcore.xstage2.dn))/2
    wrdata kick_g{$g}_t{$t}.dat k0 k1 k2 k3 k4 k5 k6 k7
  end
end
quit
.endc
.end
