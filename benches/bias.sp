vga24 bias block testbench: reference, trim DAC and mirror with a stage replica
.include cells/vga_bias.sp
.include cells/vga_trim.sp
.include cells/vga_mirror.sp
.include benches/harness.sp

.param t0=0 t1=1 t2=1 t3=0

* supply, 0.5 ohm and 1 nH
vsupply feed 0 {vdd}
rfeed feed mid 0.5
lfeed mid vdd 1n

xpd pd 0 pin level=0
xtrim0 trim0 0 pin level={t0}
xtrim1 trim1 0 pin level={t1}
xtrim2 trim2 0 pin level={t2}
xtrim3 trim3 0 pin level={t3}

xbias ibias vbp pd vdd 0 vga_bias
xtrim itrim vbp trim0 trim1 trim2 trim3 pd vdd 0 vga_trim
vsense ibias iref 0
vsensetrim itrim iref 0
xmirror iref vcas1 vcas2 pd vdd 0 vga_mirror

* stage replica
* the CS gate is a DC copy of the replica node through a 2 kohm feed, twice the
* macro's 1 kohm stage feeds. it carries no DC current, so its value does not move
* the operating point.
* the cascode has its own supply so that the bias current can be read apart
xfeed iref vbias 0 rppd w=0.5u l=3.7u b=0
vstage vddstage 0 {vdd}
xcs drain vbias 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
xcas vddstage vdd drain 0 sg13_lv_nmos w=80u l=0.13u ng=40

.control
save vsupply#branch vsense#branch vsensetrim#branch
save @n.xcs.nsg13_lv_nmos[gm] @n.xcs.nsg13_lv_nmos[vds] @n.xcs.nsg13_lv_nmos[vdss]

set code_list = ( 0 6 15 )
foreach code $code_list
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alterparam t0 = $&bit0
  alterparam t1 = $&bit1
  alterparam t2 = $&bit2
  alterparam t3 = $&bit3
  reset
  op
  let iref_ua = 1e6*(i(vsense) + i(vsensetrim))
  let itrim_ua = 1e6*i(vsensetrim)
  let ibias_ua = -1e6*i(vsupply) - iref_ua
  let gm_ms = 1e3*@n.xcs.nsg13_lv_nmos[gm]
  let headroom_mv = 1e3*(@n.xcs.nsg13_lv_nmos[vds] - @n.xcs.nsg13_lv_nmos[vdss])
  echo "iref_ua_$code = $&iref_ua"
  echo "itrim_ua_$code = $&itrim_ua"
  echo "ibias_ua_$code = $&ibias_ua"
  echo "gm_ms_$code = $&gm_ms"
  echo "headroom_mv_$code = $&headroom_mv"
end
quit
.endc
.end
