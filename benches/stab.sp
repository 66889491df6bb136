vga24 four-port S-parameters for differential and common-mode mu
.include cells/coil.sp
.include cells/vga_bias.sp
.include cells/vga_trim.sp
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

* single-ended 50 ohm ports, inputs 1 and 2, outputs 3 and 4, which the post
* script combines into 100 ohm differential and 25 ohm common-mode ports
* the inputs are coupled on chip, the outputs sit at vdd and get DC blocks
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 0 portnum 2 z0 50
cblockp outp portp 10n
cblockn outn portn 10n
vport3 portp 0 dc 0 ac 0 portnum 3 z0 50
vport4 portn 0 dc 0 ac 0 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale
* the code pins are set by altering their sources' levels, which each sp's own operating
* point takes up; a reset, which reloads the whole deck, cost about 1.7 s a code
let vhigh = @v.xsupply.vsupply[dc]
foreach g 0 1 2 3
  let on1 = vhigh*($g >= 1)
  let on2 = vhigh*($g >= 2)
  let on3 = vhigh*($g >= 3)
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let l3 = vhigh*$b3
          let l2 = vhigh*$b2
          let l1 = vhigh*$b1
          let l0 = vhigh*$b0
          alter vg1 dc = $&on1
          alter vg2 dc = $&on2
          alter vg3 dc = $&on3
          alter vt3 dc = $&l3
          alter vt2 dc = $&l2
          alter vt1 dc = $&l1
          alter vt0 dc = $&l0

          * an aborted sp makes no plot, and wrdata would write the last one under
          * this name. so each plot is destroyed once written, and an empty file,
          * which the post script refuses, stands until wrdata replaces it
          set record = stab_g{$g}_t{$b3}{$b2}{$b1}{$b0}.dat
          echo > $record

          * the narrowest dip of mu is about 2.5 GHz wide at 2% above its floor, so
          * 0.5 GHz steps find the least value within about 0.1%
          sp lin 119 1e9 60e9
          wrdata $record s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
          destroy all
        end
      end
    end
  end
end
quit
.endc
.end
