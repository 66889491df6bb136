* substrate-coupled inductor after Design and Modeling of Millimeter-Wave CMOS for Wireless
* Transceivers, section 2.4 (Fig. 2.8, Table 2.1), ideal elements, valid for l from 100p to 1.5n

.subckt coil p1 p2 sub l=1n

* conductor length grows with l at fixed width and turns, so series and substrate elements go
* with l and cs stays fixed. The quadratic terms hold Q at 10 and the inductance at l where cs
* and the substrate branch load the coil.
.param scale = {l/1e-9}
.param twopi = 6.283185307
.param lseries = {l*(1 - 0.068*scale + 0.022*scale*scale)}
.param rseries = {14.65*scale*(1 - 0.115*scale - 0.063*scale*scale)}

* skin branch
.param rskin = {rseries}
.param lskin = {(rseries + rskin)/(twopi*15e9)}

* eddy-current loop
.param leddy = {l}
.param reddy = {twopi*40e9*leddy}
.param keddy = 0.2

* substrate, cox:csi and rsi*cox in the ratios of Table 2.2(b)
.param cport = 1.5e-15
.param coxide = {2e-15*scale}
.param csilicon = {coxide/20.4}
.param rsilicon = {34.4e-12/coxide}

ls p1 mid {lseries}
rs mid p2 {rseries} tc1=3.8e-3
lsk mid skin {lskin}
rsk skin p2 {rskin} tc1=3.8e-3

lsub eddy sub {leddy}
rsub eddy sub {reddy}
ksub ls lsub {keddy}

cs p1 p2 {cport}
cox1 p1 si1 {coxide}
csi1 si1 sub {csilicon}
rsi1 si1 sub {rsilicon}
cox2 p2 si2 {coxide}
csi2 si2 sub {csilicon}
rsi2 si2 sub {rsilicon}

.ends coil
