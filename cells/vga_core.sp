.subckt vga_core in1p in1n out1p out1n cas1p cas1n in2p in2n outp outn cas2p cas2n
+ gain1 gain2 gain3 iref vcas1 vcas2 pd vdd vss

* the CS drains are core nets so that testbenches reach them on the extraction too
xstage1 in1p in1n out1p out1n cas1p cas1n drain1p drain1n vss vga_stage1
xstage2 in2p in2n outp outn cas2p cas2n drain2p drain2n gain1 gain2 gain3 vcas2 pd vdd vss vga_stage2
xmirror iref vcas1 vcas2 pd vdd vss vga_mirror

.ends vga_core
