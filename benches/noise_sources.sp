MAPID noise: the stationary sources into the loop
* V-I with the bias block (both flattened, so that each res_xhigh_po body carries its thermal noise as a
* noisy resistor beside a noiseless negative one), ictl held at its mean; the pump with up and dn on (its
* reset pulse), vctrl held at the lock voltage; the loop filter with boost off, vctrl held there too
vsup vdd 0 {vdd}
ven en 0 {vdd}
@BIAS@
@VI@
vvc vctrl_v 0 @VCTRL@
vfi ictl 0 @ICTL@
hi si 0 vfi 1

vb3 icp3 0 @I3@
vb2 icp2 0 @I2@
vb1 icp1 0 @I1@
vb0 icp0 0 @I0@
xcp vdd 0 vdd 0 icp3 icp2 icp1 icp0 iref vdd vctrl_p vdum icopy vdd 0 cp
* the controller's copy of the pump current, as in the model's pump deck
xmc icd icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
+ sa=0 sb=0 sd=0 mult=1 m=1
vicd icd 0 {0.5*vdd}
cw_vdum vdum 0 2f
vcp vctrl_p 0 @VCTRL@
hp sp 0 vcp 1

xlf vctrl_f 0 vdd 0 lf
vlf vctrl_f 0 @VCTRL@
hf sf 0 vlf 1

vdum dum 0 dc 0 ac 1
rdum dum 0 1
.control
noise v(si) vdum @SWEEP@ 1
setplot noise1
write vi.raw
noise v(sp) vdum @SWEEP@ 1
setplot noise3
write pump.raw
noise v(sf) vdum @SWEEP@ 1
setplot noise5
write filter.raw
op
print v(vbp) v(vdum) v(vctrl_p)
.endc
.end
