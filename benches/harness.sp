* supply, pins and ideal baluns shared by the testbenches; the baluns belong to
* the testbench, never to the macro

.subckt supply vdd vss
vsupply feed vss {vdd}
rfeed feed mid 0.5
lfeed mid vdd 1n
.ends supply

* one pin from a 1 kohm driver, level 0 or 1 as a parameter
.subckt pin out vss level=0
vlevel drive vss {level*vdd}
rdrive drive out 1k
.ends pin

* ideal balun: v(p) - v(n) = v(d), current reflected to d, common mode at cm
.subckt balun d p n cm
ep p cm d 0 0.5
en cm n d 0 0.5
fd 0 d ep 0.5
fdn 0 d en 0.5
.ends balun
