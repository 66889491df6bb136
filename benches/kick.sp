vga24 kick response of the gate-coil loops
.include cells/vga24.sp
.include benches/harness.sp

.param kick=0

xsupply vdd 0 supply
xdut inp inn outp outn gain1 gain2 gain3 trim0 trim1 trim2 trim3 pd vdd 0 vga24
vpd pd 0 0
* gain (0 to 3, the thermometer code's number of ones) is a point of the rows too
vg1 gain1d 0 {gain >= 1 ? vdd : 0}
rg1 gain1d gain1 1k
vg2 gain2d 0 {gain >= 2 ? vdd : 0}
rg2 gain2d gain2 1k
vg3 gain3d 0 {gain >= 3 ? vdd : 0}
rg3 gain3d gain3 1k
* trim (0 for code 0, 1 for code 15) is a point of the rows, so that the codes run apart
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

* only (0, or 1 to 5) is a point of the rows: 0 runs all five kicks, and a kick's number runs
* that kick alone, for the short point that a planted fault is aimed at
vonly only 0 {only}
ronly only 0 1k

* 5 fC kicks, 10 ps long at 0.2 ns, one node pair a run
* a kick on the p side alone is half differential and half common mode, and by
* the stages' symmetry the difference and the mean of the pair hold the two modes
ik1 0 xdut.cas1p pwl(0 0 0.2n 0 0.202n {0.5m*(kick==1)} 0.21n {0.5m*(kick==1)} 0.212n 0)
ik2 0 xdut.xcore.drain1p pwl(0 0 0.2n 0 0.202n {0.5m*(kick==2)} 0.21n {0.5m*(kick==2)} 0.212n 0)
ik3 0 xdut.out1p pwl(0 0 0.2n 0 0.202n {0.5m*(kick==3)} 0.21n {0.5m*(kick==3)} 0.212n 0)
ik4 0 xdut.cas2p pwl(0 0 0.2n 0 0.202n {0.5m*(kick==4)} 0.21n {0.5m*(kick==4)} 0.212n 0)
ik5 0 xdut.xcore.drain2p pwl(0 0 0.2n 0 0.202n {0.5m*(kick==5)} 0.21n {0.5m*(kick==5)} 0.212n 0)

.control
set wr_vecnames
set wr_singlescale
set names = ( cas1 drain1 tank cas2 drain2 )
set nodep = ( xdut.cas1p xdut.xcore.drain1p xdut.out1p xdut.cas2p xdut.xcore.drain2p )
set noden = ( xdut.cas1n xdut.xcore.drain1n xdut.out1n xdut.cas2n xdut.xcore.drain2n )
save xdut.cas1p xdut.cas1n xdut.xcore.drain1p xdut.xcore.drain1n xdut.out1p xdut.out1n xdut.cas2p xdut.cas2n xdut.xcore.drain2p xdut.xcore.drain2n
option noinit
let only = @vonly[dc]
foreach k 1 2 3 4 5
  if only gt 0
    if only ne $k
      continue
    end
  end
  alterparam kick = $k
  reset
  * every run starts from its own operating point, so no kick sees the tail
  * of another. the trapezoidal rule adds no numerical damping, which gear
  * does, so a weakly damped ring is not hidden. at 4 ps steps it reads the
  * damping of a 50 GHz ring about 30% low, the safe side
  option method=trap

  * an empty file, which the post script refuses, stands until wrdata replaces
  * it, since a transient that fails at its operating point writes no record.
  * each plot is destroyed once written, so no later kick reads its vectors
  set record = kick_{$names[$k]}.dat
  echo > $record
  tran 4p 5.8n 0 4p
  let dm = v($nodep[$k]) - v($noden[$k])
  let cm = (v($nodep[$k]) + v($noden[$k]))/2
  wrdata $record dm cm
  destroy all
end
quit
.endc
.end
