vga24 stability factor between 100 ohm differential ports
.include cells/vga_core.sp
.include cells/vga24.sp
.include benches/harness.sp

.param g1=0 g2=0 g3=0 t0=0 t1=0 t2=0 t3=0

xsupply vdd 0 supply
xdut inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd 0 vga24
vpd pd 0 0
vg1 gain1d 0 {g1*vdd}
rg1 gain1d gain1 1k
vg2 gain2d 0 {g2*vdd}
rg2 gain2d gain2 1k
vg3 gain3d 0 {g3*vdd}
rg3 gain3d gain3 1k
vt0 trim0d 0 {t0*vdd}
rt0 trim0d trim0 1k
vt1 trim1d 0 {t1*vdd}
rt1 trim1d trim1 1k
vt2 trim2d 0 {t2*vdd}
rt2 trim2d trim2 1k
vt3 trim3d 0 {t3*vdd}
rt3 trim3d trim3 1k

* 100 ohm differential ports through ideal baluns
vport1 d1 0 dc 0 ac 1 portnum 1 z0 100
xbalin d1 inp inn 0 balun
vport2 d2 0 dc 0 ac 0 portnum 2 z0 100
xbalout d2 outp outn cmout balun

.control
set wr_vecnames
set wr_singlescale
foreach g 0 1 2 3
  let on1 = $g >= 1
  let on2 = $g >= 2
  let on3 = $g >= 3
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alterparam g1 = $&on1
          alterparam g2 = $&on2
          alterparam g3 = $&on3
          alterparam t3 = $b3
          alterparam t2 = $b2
          alterparam t1 = $b1
          alterparam t0 = $b0
          reset
          sp lin 60 1e9 60e9
          wrdata stab_g{$g}_t{$b3}{$b2}{$b1}{$b0}.dat s_1_1 s_2_1 s_1_2 s_2_2
        end
      end
    end
  end
end
quit
.endc
.end
