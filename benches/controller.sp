MAPID gated PD controller: filter, pd, V/I and window comparator at the default codes
* PFD-like up/dn trains at 50 MHz for a set of steady phase errors, vctrl held at vcm by a source
* icopy fixture until the pump exists: 9.25 uA into a 4/1 nfet diode
* 9 reference cycles: every chain settles within 7 (the OTA pole, the pd's derivative and the
* comparator's input filter), the last one is strobed and averaged

.param vcmf=0.4722
vdd vdd 0 {vdd}
vdd0 vdd0 0 {vdd}
vvcm vcm 0 {vcmf*vdd}
ibias vdd icopy 9.25u
xmd icopy icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhold hold 0 0
vlo lo 0 0
vhi hi 0 {vdd}
* ref through 300 ohm, rising with every up/dn train
vref sref 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
rref sref ref 300
* default codes: kp = 01, kd = 01, win = 01

* error -2 ns
vu_m2 su_m2 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
vd_m2 sd_m2 0 pulse(0 {vdd} 0n 60p 60p 2.14n 20n)
ru_m2 su_m2 up_m2 300
rd_m2 sd_m2 dn_m2 300
xf_m2 up_m2 dn_m2 hold icopy vcm vf_m2 vfr_m2 vdd 0 ctrl_filter
xp_m2 vf_m2 vfr_m2 lo hi lo hi icopy vpd_m2 vdd 0 ctrl_pd
xv_m2 vpd_m2 vcm hi icopy vc_m2 vdd 0 ctrl_vi
vc_m2 vc_m2 0 {vcmf*vdd}
xw_m2 vpd_m2 vcm lo hi ref comp_m2 icopy vdd 0 ctrl_wincomp
cc_m2 comp_m2 0 10f

* error -1.25 ns
vu_m1p25 su_m1p25 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
vd_m1p25 sd_m1p25 0 pulse(0 {vdd} 0.75n 60p 60p 1.39n 20n)
ru_m1p25 su_m1p25 up_m1p25 300
rd_m1p25 sd_m1p25 dn_m1p25 300
xf_m1p25 up_m1p25 dn_m1p25 hold icopy vcm vf_m1p25 vfr_m1p25 vdd 0 ctrl_filter
xp_m1p25 vf_m1p25 vfr_m1p25 lo hi lo hi icopy vpd_m1p25 vdd 0 ctrl_pd
xv_m1p25 vpd_m1p25 vcm hi icopy vc_m1p25 vdd 0 ctrl_vi
vc_m1p25 vc_m1p25 0 {vcmf*vdd}
xw_m1p25 vpd_m1p25 vcm lo hi ref comp_m1p25 icopy vdd 0 ctrl_wincomp
cc_m1p25 comp_m1p25 0 10f

* error -1 ns
vu_m1 su_m1 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
vd_m1 sd_m1 0 pulse(0 {vdd} 1n 60p 60p 1.14n 20n)
ru_m1 su_m1 up_m1 300
rd_m1 sd_m1 dn_m1 300
xf_m1 up_m1 dn_m1 hold icopy vcm vf_m1 vfr_m1 vdd 0 ctrl_filter
xp_m1 vf_m1 vfr_m1 lo hi lo hi icopy vpd_m1 vdd 0 ctrl_pd
xv_m1 vpd_m1 vcm hi icopy vc_m1 vdd 0 ctrl_vi
vc_m1 vc_m1 0 {vcmf*vdd}
xw_m1 vpd_m1 vcm lo hi ref comp_m1 icopy vdd 0 ctrl_wincomp
cc_m1 comp_m1 0 10f

* error -0.75 ns
vu_m0p75 su_m0p75 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
vd_m0p75 sd_m0p75 0 pulse(0 {vdd} 1.25n 60p 60p 0.89n 20n)
ru_m0p75 su_m0p75 up_m0p75 300
rd_m0p75 sd_m0p75 dn_m0p75 300
xf_m0p75 up_m0p75 dn_m0p75 hold icopy vcm vf_m0p75 vfr_m0p75 vdd 0 ctrl_filter
xp_m0p75 vf_m0p75 vfr_m0p75 lo hi lo hi icopy vpd_m0p75 vdd 0 ctrl_pd
xv_m0p75 vpd_m0p75 vcm hi icopy vc_m0p75 vdd 0 ctrl_vi
vc_m0p75 vc_m0p75 0 {vcmf*vdd}
xw_m0p75 vpd_m0p75 vcm lo hi ref comp_m0p75 icopy vdd 0 ctrl_wincomp
cc_m0p75 comp_m0p75 0 10f

* error +0 ns
vu_p0 su_p0 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
vd_p0 sd_p0 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
ru_p0 su_p0 up_p0 300
rd_p0 sd_p0 dn_p0 300
xf_p0 up_p0 dn_p0 hold icopy vcm vf_p0 vfr_p0 vdd0 0 ctrl_filter
xp_p0 vf_p0 vfr_p0 lo hi lo hi icopy vpd_p0 vdd0 0 ctrl_pd
xv_p0 vpd_p0 vcm hi icopy vc_p0 vdd0 0 ctrl_vi
vc_p0 vc_p0 0 {vcmf*vdd}
xw_p0 vpd_p0 vcm lo hi ref comp_p0 icopy vdd0 0 ctrl_wincomp
cc_p0 comp_p0 0 10f

* error +0.75 ns
vu_p0p75 su_p0p75 0 pulse(0 {vdd} 2n 60p 60p 0.89n 20n)
vd_p0p75 sd_p0p75 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
ru_p0p75 su_p0p75 up_p0p75 300
rd_p0p75 sd_p0p75 dn_p0p75 300
xf_p0p75 up_p0p75 dn_p0p75 hold icopy vcm vf_p0p75 vfr_p0p75 vdd 0 ctrl_filter
xp_p0p75 vf_p0p75 vfr_p0p75 lo hi lo hi icopy vpd_p0p75 vdd 0 ctrl_pd
xv_p0p75 vpd_p0p75 vcm hi icopy vc_p0p75 vdd 0 ctrl_vi
vc_p0p75 vc_p0p75 0 {vcmf*vdd}
xw_p0p75 vpd_p0p75 vcm lo hi ref comp_p0p75 icopy vdd 0 ctrl_wincomp
cc_p0p75 comp_p0p75 0 10f

* error +1 ns
vu_p1 su_p1 0 pulse(0 {vdd} 2n 60p 60p 1.14n 20n)
vd_p1 sd_p1 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
ru_p1 su_p1 up_p1 300
rd_p1 sd_p1 dn_p1 300
xf_p1 up_p1 dn_p1 hold icopy vcm vf_p1 vfr_p1 vdd 0 ctrl_filter
xp_p1 vf_p1 vfr_p1 lo hi lo hi icopy vpd_p1 vdd 0 ctrl_pd
xv_p1 vpd_p1 vcm hi icopy vc_p1 vdd 0 ctrl_vi
vc_p1 vc_p1 0 {vcmf*vdd}
xw_p1 vpd_p1 vcm lo hi ref comp_p1 icopy vdd 0 ctrl_wincomp
cc_p1 comp_p1 0 10f

* error +1.25 ns
vu_p1p25 su_p1p25 0 pulse(0 {vdd} 2n 60p 60p 1.39n 20n)
vd_p1p25 sd_p1p25 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
ru_p1p25 su_p1p25 up_p1p25 300
rd_p1p25 sd_p1p25 dn_p1p25 300
xf_p1p25 up_p1p25 dn_p1p25 hold icopy vcm vf_p1p25 vfr_p1p25 vdd 0 ctrl_filter
xp_p1p25 vf_p1p25 vfr_p1p25 lo hi lo hi icopy vpd_p1p25 vdd 0 ctrl_pd
xv_p1p25 vpd_p1p25 vcm hi icopy vc_p1p25 vdd 0 ctrl_vi
vc_p1p25 vc_p1p25 0 {vcmf*vdd}
xw_p1p25 vpd_p1p25 vcm lo hi ref comp_p1p25 icopy vdd 0 ctrl_wincomp
cc_p1p25 comp_p1p25 0 10f

* error +2 ns
vu_p2 su_p2 0 pulse(0 {vdd} 2n 60p 60p 2.14n 20n)
vd_p2 sd_p2 0 pulse(0 {vdd} 2n 60p 60p 0.14n 20n)
ru_p2 su_p2 up_p2 300
rd_p2 sd_p2 dn_p2 300
xf_p2 up_p2 dn_p2 hold icopy vcm vf_p2 vfr_p2 vdd 0 ctrl_filter
xp_p2 vf_p2 vfr_p2 lo hi lo hi icopy vpd_p2 vdd 0 ctrl_pd
xv_p2 vpd_p2 vcm hi icopy vc_p2 vdd 0 ctrl_vi
vc_p2 vc_p2 0 {vcmf*vdd}
xw_p2 vpd_p2 vcm lo hi ref comp_p2 icopy vdd 0 ctrl_wincomp
cc_p2 comp_p2 0 10f

* V/I at the ends of vpd: bound, dump error and leakage
xvb_h hi vcm hi icopy vcb_h vdd 0 ctrl_vi
vcb_h vcb_h 0 {vcmf*vdd}
xvb_l lo vcm hi icopy vcb_l vdd 0 ctrl_vi
vcb_l vcb_l 0 {vcmf*vdd}
xvo_h hi vcm lo icopy vco_h vdd 0 ctrl_vi
vco_h vco_h 0 {vcmf*vdd}
xvo_l lo vcm lo icopy vco_l vdd 0 ctrl_vi
vco_l vco_l 0 {vcmf*vdd}

* the first plain newton step from zero throws res_xhigh_po's voltage term out of range at ff_hot
* (ngspice recovers, but the error voids the run): start from gmin stepping
.option method=trap noopiter
.control
set num_threads=1
tran 20p 182n 0 100p
let bad = 0
* strobe instant of the last cycle, the same for every comparator
let ts = -1
meas tran ts when v(xw_p0.clks)=0.9 rise=last
if ts < 162e-9
  let bad = bad + 1
end
let tm = ts - 20e-9
let ie = unitvec(9)
let ev = unitvec(9)
let cv = unitvec(9)
let dh = unitvec(9)
let dl = unitvec(9)
let icx = -1e30
meas tran icx avg i(vc_m2) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[0] = icx
let ev[0] = -2
let cv[0] = 0
if v(comp_m2)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[0] = 1
end
let ohd = v(xw_m2.oHb) - v(xw_m2.oHa)
let old = v(xw_m2.oLa) - v(xw_m2.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[0] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[0] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_m1p25) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[1] = icx
let ev[1] = -1.25
let cv[1] = 0
if v(comp_m1p25)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[1] = 1
end
let ohd = v(xw_m1p25.oHb) - v(xw_m1p25.oHa)
let old = v(xw_m1p25.oLa) - v(xw_m1p25.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[1] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[1] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_m1) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[2] = icx
let ev[2] = -1
let cv[2] = 0
if v(comp_m1)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[2] = 1
end
let ohd = v(xw_m1.oHb) - v(xw_m1.oHa)
let old = v(xw_m1.oLa) - v(xw_m1.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[2] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[2] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_m0p75) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[3] = icx
let ev[3] = -0.75
let cv[3] = 0
if v(comp_m0p75)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[3] = 1
end
let ohd = v(xw_m0p75.oHb) - v(xw_m0p75.oHa)
let old = v(xw_m0p75.oLa) - v(xw_m0p75.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[3] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[3] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_p0) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[4] = icx
let ev[4] = 0
let cv[4] = 0
if v(comp_p0)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[4] = 1
end
let ohd = v(xw_p0.oHb) - v(xw_p0.oHa)
let old = v(xw_p0.oLa) - v(xw_p0.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[4] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[4] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_p0p75) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[5] = icx
let ev[5] = 0.75
let cv[5] = 0
if v(comp_p0p75)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[5] = 1
end
let ohd = v(xw_p0p75.oHb) - v(xw_p0p75.oHa)
let old = v(xw_p0p75.oLa) - v(xw_p0p75.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[5] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[5] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_p1) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[6] = icx
let ev[6] = 1
let cv[6] = 0
if v(comp_p1)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[6] = 1
end
let ohd = v(xw_p1.oHb) - v(xw_p1.oHa)
let old = v(xw_p1.oLa) - v(xw_p1.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[6] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[6] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_p1p25) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[7] = icx
let ev[7] = 1.25
let cv[7] = 0
if v(comp_p1p25)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[7] = 1
end
let ohd = v(xw_p1p25.oHb) - v(xw_p1p25.oHa)
let old = v(xw_p1p25.oLa) - v(xw_p1p25.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[7] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[7] = sx
if sx < -1e29
  let bad = bad + 1
end
let icx = -1e30
meas tran icx avg i(vc_p2) from=122n to=182n
if icx < -1e29
  let bad = bad + 1
end
let ie[8] = icx
let ev[8] = 2
let cv[8] = 0
if v(comp_p2)[length(time)-1] > 0.45*v(vdd)[0]
  let cv[8] = 1
end
let ohd = v(xw_p2.oHb) - v(xw_p2.oHa)
let old = v(xw_p2.oLa) - v(xw_p2.oLb)
let sx = -1e30
meas tran sx find ohd at=$&ts
let dh[8] = sx
let sx = -1e30
meas tran sx find old at=$&ts
let dl[8] = sx
if sx < -1e29
  let bad = bad + 1
end
* sample-to-mean ratio of the filtered error (vpf) and of vpd, both signs at 1 and 2 ns
let rmin = 1e30
let rmax = -1e30
let qmin = 1e30
let qmax = -1e30
let fe = v(xw_m2.vpf) - v(vcm)
let pe = v(vpd_m2) - v(vcm)
let sx = -1e30
meas tran sx find fe at=$&ts
let mx = 0
meas tran mx avg fe from=$&tm to=$&ts
let rr = sx/mx
if rr < rmin
  let rmin = rr
end
if rr > rmax
  let rmax = rr
end
meas tran sx find pe at=$&ts
meas tran mx avg pe from=$&tm to=$&ts
let rr = sx/mx
if rr < qmin
  let qmin = rr
end
if rr > qmax
  let qmax = rr
end
let fe = v(xw_m1.vpf) - v(vcm)
let pe = v(vpd_m1) - v(vcm)
let sx = -1e30
meas tran sx find fe at=$&ts
let mx = 0
meas tran mx avg fe from=$&tm to=$&ts
let rr = sx/mx
if rr < rmin
  let rmin = rr
end
if rr > rmax
  let rmax = rr
end
meas tran sx find pe at=$&ts
meas tran mx avg pe from=$&tm to=$&ts
let rr = sx/mx
if rr < qmin
  let qmin = rr
end
if rr > qmax
  let qmax = rr
end
let fe = v(xw_p1.vpf) - v(vcm)
let pe = v(vpd_p1) - v(vcm)
let sx = -1e30
meas tran sx find fe at=$&ts
let mx = 0
meas tran mx avg fe from=$&tm to=$&ts
let rr = sx/mx
if rr < rmin
  let rmin = rr
end
if rr > rmax
  let rmax = rr
end
meas tran sx find pe at=$&ts
meas tran mx avg pe from=$&tm to=$&ts
let rr = sx/mx
if rr < qmin
  let qmin = rr
end
if rr > qmax
  let qmax = rr
end
let fe = v(xw_p2.vpf) - v(vcm)
let pe = v(vpd_p2) - v(vcm)
let sx = -1e30
meas tran sx find fe at=$&ts
let mx = 0
meas tran mx avg fe from=$&tm to=$&ts
let rr = sx/mx
if rr < rmin
  let rmin = rr
end
if rr > rmax
  let rmax = rr
end
meas tran sx find pe at=$&ts
meas tran mx avg pe from=$&tm to=$&ts
let rr = sx/mx
if rr < qmin
  let qmin = rr
end
if rr > qmax
  let qmax = rr
end
* proportional gain and offset: least squares over -1..+1 ns
let sn = 0
let se = 0
let si = 0
let see = 0
let sei = 0
let k = 2
while k <= 6
  let sn = sn + 1
  let se = se + ev[k]
  let si = si + ie[k]
  let see = see + ev[k]*ev[k]
  let sei = sei + ev[k]*ie[k]
  let k = k + 1
end
let slope = (sn*sei - se*si)/(sn*see - se*se)
let icept = (si - slope*se)/sn
let kp = slope*1e6*20/(2*pi)
let offs = -icept/slope
* window edges: where the sampled preamp output crosses zero, both signs
let wpos = -1
let wneg = -1
let k = 0
while k < 8
  if ev[k] >= 0
    if dh[k] < 0
      if dh[k+1] >= 0
        let wpos = ev[k] + (ev[k+1]-ev[k])*(0-dh[k])/(dh[k+1]-dh[k])
      end
    end
  end
  if ev[k+1] <= 0
    if dl[k] >= 0
      if dl[k+1] < 0
        let wneg = ev[k] + (ev[k+1]-ev[k])*(0-dl[k])/(dl[k+1]-dl[k])
      end
    end
  end
  let k = k + 1
end
if wpos < 0
  let bad = bad + 1
end
if wneg > 0
  let bad = bad + 1
end
let wneg = -wneg
* centring: half the difference of the edges, as a magnitude
let wasym = abs(wpos - wneg)/2
* bound, dump error and leakage from the V/I at the ends of vpd
meas tran ibh avg i(vcb_h) from=122n to=182n
meas tran ibl avg i(vcb_l) from=122n to=182n
let imax = abs(ibh)
if abs(ibl) > imax
  let imax = abs(ibl)
end
meas tran loh avg i(vco_h) from=122n to=182n
meas tran lol avg i(vco_l) from=122n to=182n
let leak = abs(loh)
if abs(lol) > leak
  let leak = abs(lol)
end
let deh = v(xvo_h.dump) - v(vco_h)
let del = v(xvo_l.dump) - v(vco_l)
meas tran dmh avg deh from=122n to=182n
meas tran dml avg del from=122n to=182n
let derr = abs(dmh)
if abs(dml) > derr
  let derr = abs(dml)
end
meas tran ipw avg i(vdd0) from=122n to=182n
let pw = -ipw*v(vdd)[0]
if bad > 0
  echo "controller bench: $&bad measures missing, no figures"
  quit 1
end
let x = ie[0]*1e6
echo "ic_m2_ua = $&x"
let x = cv[0]
echo "comp_m2 = $&x"
let x = ie[1]*1e6
echo "ic_m1p25_ua = $&x"
let x = cv[1]
echo "comp_m1p25 = $&x"
let x = ie[2]*1e6
echo "ic_m1_ua = $&x"
let x = cv[2]
echo "comp_m1 = $&x"
let x = ie[3]*1e6
echo "ic_m0p75_ua = $&x"
let x = cv[3]
echo "comp_m0p75 = $&x"
let x = ie[4]*1e6
echo "ic_p0_ua = $&x"
let x = cv[4]
echo "comp_p0 = $&x"
let x = ie[5]*1e6
echo "ic_p0p75_ua = $&x"
let x = cv[5]
echo "comp_p0p75 = $&x"
let x = ie[6]*1e6
echo "ic_p1_ua = $&x"
let x = cv[6]
echo "comp_p1 = $&x"
let x = ie[7]*1e6
echo "ic_p1p25_ua = $&x"
let x = cv[7]
echo "comp_p1p25 = $&x"
let x = ie[8]*1e6
echo "ic_p2_ua = $&x"
let x = cv[8]
echo "comp_p2 = $&x"
let x = kp
echo "kp_ua_per_rad = $&x"
let x = imax*1e6
echo "imax_ua = $&x"
let x = wpos
echo "window_ns_pos = $&x"
let x = wneg
echo "window_ns_neg = $&x"
let x = wasym
echo "window_asym_ns = $&x"
let x = rmin
echo "sample_mean_ratio_min = $&x"
let x = rmax
echo "sample_mean_ratio_max = $&x"
let x = qmin
echo "vpd_sample_mean_ratio_min = $&x"
let x = qmax
echo "vpd_sample_mean_ratio_max = $&x"
let x = offs
echo "offset_ns = $&x"
let x = derr*1e3
echo "dump_err_mv = $&x"
let x = leak*1e9
echo "leak_off_na = $&x"
let x = pw*1e6
echo "power_uw = $&x"
let x = (ts - 162e-9)*1e9
echo "strobe_delay_ns = $&x"
.endc
.end
