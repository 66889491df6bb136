vga24 CS drain headroom above VDSAT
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

* 100 ohm differential source, mixer load
rsp inp 0 50
rsn inn 0 50
clp outp 0 50f
cln outn 0 50f

* VDSAT probes
* an extracted core renumbers its devices, so VDSAT comes from a copy of each CS
* device whose gate and drain follow the CS device's own nodes. the sources
* carry the probe current, so the macro is not loaded. VDSAT follows the finger
* width and length, so the probes must track any change of those in the stages
eg1p probeg1p 0 xdut.in1p 0 1
ed1p probed1p 0 xdut.xcore.drain1p 0 1
xprobe1p probed1p probeg1p 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
eg1n probeg1n 0 xdut.in1n 0 1
ed1n probed1n 0 xdut.xcore.drain1n 0 1
xprobe1n probed1n probeg1n 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
eg2p probeg2p 0 xdut.in2p 0 1
ed2p probed2p 0 xdut.xcore.drain2p 0 1
xprobe2p probed2p probeg2p 0 0 sg13_lv_nmos w=64u l=0.13u ng=32
eg2n probeg2n 0 xdut.in2n 0 1
ed2n probed2n 0 xdut.xcore.drain2n 0 1
xprobe2n probed2n probeg2n 0 0 sg13_lv_nmos w=64u l=0.13u ng=32

.control
* failing values until the probes are read
let least = -1e3
let margin = -1e3
let probes = 0
let unsolved = 0
set where = "no probe"

foreach g 0 1 2 3
  let on1 = $g >= 1
  let on2 = $g >= 2
  let on3 = $g >= 3
  foreach t 0 15
    let level = $t/15
    alterparam g1 = $&on1
    alterparam g2 = $&on2
    alterparam g3 = $&on3
    alterparam trim = $&level
    reset
    op

    * a failed op leaves a plot of empty vectors, and the probes' device values
    * from the last point, so nothing of that point is read
    if length(v(probed1p)) gt 0
      foreach probe 1p 1n 2p 2n
        let margin = -1e3
        let margin = 1e3*(v(probed{$probe}) - @n.xprobe{$probe}.nsg13_lv_nmos[vdss])
        if margin gt -1e3
          if probes eq 0 or margin lt least
            let least = margin
            set where = "$probe, gain code $g, trim $t"
          end
          let probes = probes + 1
        end
      end
    else
      echo "no operating point at gain code $g, trim $t"
      let unsolved = unsolved + 1
    end
    destroy all
  end
end

echo "least headroom at CS $where"
echo "headroom_mv = $&least"
echo "headroom_probes = $&probes"
if unsolved gt 0
  quit 1
end
quit
.endc
.end
