MAPID noise: the ring's device noise at bias points along its cycle
* ring on the logic's band with its loads (output buffer into 100 fF, divider buffer into the prescaler's
* input); ring1, ring2, ring3 and ictl held at their values at each point, the noise current into each read
vsup vdd 0 {vdd}
vb2 band2 0 @B2@
vb1 band1 0 @B1@
vb0 band0 0 @B0@
xring ictl band2 band1 band0 ring1 ring2 ring3 vdd 0 vco_ring
xout ring1 clkout vdd 0 outbuf
cout clkout 0 100f
xdb ring2 clk vdd 0 divbuf
cpre clk 0 10f
cw_ring1 ring1 0 2f
cw_ring2 ring2 0 2f
cw_ictl ictl 0 2f
vf1 ring1 0 0
vf2 ring2 0 0
vf3 ring3 0 0
vfi ictl 0 0
h1 s1 0 vf1 1
h2 s2 0 vf2 1
h3 s3 0 vf3 1
hi si 0 vfi 1
vdum dum 0 dc 0 ac 1
rdum dum 0 1
.control
@POINTS@
.endc
.end
