* substrate-coupled inductor after Design and Modeling of Millimeter-Wave CMOS for Wireless
* Transceivers, section 2.4 (Fig. 2.8, Table 2.1), ideal elements, valid for l from 100p to 600p

.subckt coil p1 p2 sub l=300p

* the winding is the thesis's SOI inductor #1 (Table 2.5: 10 um wide, 3 um apart, two turns),
* whose conductor length grows with l at fixed width and turns, so the series and substrate
* elements go with l and cs stays fixed. The quadratic terms hold Q at 10 and the inductance
* at l where cs and the substrate branch load the coil.
.param scale = {l/1e-9}
.param twopi = 6.283185307
.param lseries = {l*(0.9881 - 0.3773*scale + 0.0916*scale*scale)}
.param rseries = {14.65*scale*(0.9906 - 0.9198*scale + 0.1284*scale*scale)}

* skin branch
.param rskin = {rseries}
.param lskin = {(rseries + rskin)/(twopi*15e9)}

* eddy-current loop
.param leddy = {l}
.param reddy = {twopi*40e9*leddy}
.param keddy = 0.2

* Table 2.1 with the constants of Table 2.3(b): cs = Ka n w^2, and per port half of
* Kc l w, Ke l w and Kd / (l w), for 1741 um of conductor per nH
.param cport = 17.9e-15
.param coxide = {25.5e-15*scale}
.param csilicon = {1.83e-15*scale}
.param rsilicon = {3480/scale}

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
