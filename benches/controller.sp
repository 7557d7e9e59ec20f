MAPID gated PD controller: filter, pd, V/I and window comparator at the default codes
* PFD-like up/dn trains at 50 MHz for a set of steady phase errors, vctrl held at vcm by a source
* icopy fixture until the pump exists: 9.25 uA into a 4/1 nfet diode
* one controller, one transient for each error (each alone: nine side by side cost three times as much)
* 9 reference cycles: every chain settles within 7 (the OTA pole, the pd's derivative and the
* comparator's input filter), the last one is strobed and averaged

.param vcmf=0.4722
* up and dn trains of the error: delay and width of each
.param du=2n wu=0.14n dd=2n wd=0.14n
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

vu su 0 pulse(0 {vdd} {du} 60p 60p {wu} 20n)
vd sd 0 pulse(0 {vdd} {dd} 60p 60p {wd} 20n)
ru su up 300
rd sd dn 300
xf up dn hold icopy vcm vf vfr vdd0 0 ctrl_filter
xp vf vfr lo hi lo hi icopy vpd vdd0 0 ctrl_pd
xv vpd vcm hi icopy vc vdd0 0 ctrl_vi
vc vc 0 {vcmf*vdd}
xw vpd vcm lo hi ref comp icopy vdd0 0 ctrl_wincomp
cc comp 0 10f

* V/I at the ends of vpd with boost off: dump error and leakage
xvo_h hi vcm lo icopy vco_h vdd 0 ctrl_vi
vco_h vco_h 0 {vcmf*vdd}
xvo_l lo vcm lo icopy vco_l vdd 0 ctrl_vi
vco_l vco_l 0 {vcmf*vdd}

* the first plain newton step from zero throws res_xhigh_po's voltage term out of range at ff_hot
* (ngspice recovers, but the error voids the run): start from gmin stepping
.option method=trap noopiter klu
.control
set num_threads=1
let bad = 0
* errors in ns; ie: V/I current, cv: comp_hi, dh, dl: preamp outputs at the strobe
let ev = vector(9)
let ev[0] = -2
let ev[1] = -1.25
let ev[2] = -1
let ev[3] = -0.75
let ev[4] = 0
let ev[5] = 0.75
let ev[6] = 1
let ev[7] = 1.25
let ev[8] = 2
* the errors whose sample-to-mean ratios are read: -2, -1, +1 and +2 ns
let sr = vector(9)*0
let sr[0] = 1
let sr[2] = 1
let sr[6] = 1
let sr[8] = 1
let ie = unitvec(9)
let cv = unitvec(9)
let dh = unitvec(9)
let dl = unitvec(9)
let tsv = unitvec(9)
* sample-to-mean ratio of the filtered error (vpf) and of vpd, both signs at 1 and 2 ns
let rmin = 1e30
let rmax = -1e30
let qmin = 1e30
let qmax = -1e30
let leak = 0
let derr = 0
let pw = 0
set respl = $curplot
let k = 0
while k < 9
  let e = ev[k]*1e-9
  let x = 0.14e-9 + e
  let y = 2e-9
  let z = 0.14e-9
  if e < 0
    let x = 0.14e-9
    let y = 2e-9 + e
    let z = 0.14e-9 - e
  end
  alterparam wu = $&x
  alterparam dd = $&y
  alterparam wd = $&z
  reset
  tran 20p 182n 0 100p
  set tp = $curplot
  let badx = 0
  * strobe instant of the last cycle
  let ts = -1
  meas tran ts when v(xw.clks)=0.9 rise=last
  if ts < 162e-9
    let badx = badx + 1
  end
  let tm = ts - 20e-9
  let icx = -1e30
  meas tran icx avg i(vc) from=122n to=182n
  if icx < -1e29
    let badx = badx + 1
  end
  let cx = 0
  if v(comp)[length(time)-1] > 0.45*v(vdd)[0]
    let cx = 1
  end
  let ohd = v(xw.oHb) - v(xw.oHa)
  let old = v(xw.oLa) - v(xw.oLb)
  let hx = -1e30
  meas tran hx find ohd at=$&ts
  let lx = -1e30
  meas tran lx find old at=$&ts
  if hx < -1e29
    let badx = badx + 1
  end
  if lx < -1e29
    let badx = badx + 1
  end
  let rx = 0
  let qx = 0
  if sr[k] = 1
    let fe = v(xw.vpf) - v(vcm)
    let pe = v(vpd) - v(vcm)
    let sx = -1e30
    meas tran sx find fe at=$&ts
    let mx = 0
    meas tran mx avg fe from=$&tm to=$&ts
    let rx = sx/mx
    meas tran sx find pe at=$&ts
    meas tran mx avg pe from=$&tm to=$&ts
    let qx = sx/mx
  end
  * leakage and dump error of the V/I with boost off, at either end of vpd
  meas tran loh avg i(vco_h) from=122n to=182n
  meas tran lol avg i(vco_l) from=122n to=182n
  let lk = abs(loh)
  if abs(lol) > lk
    let lk = abs(lol)
  end
  let deh = v(xvo_h.dump) - v(vco_h)
  let del = v(xvo_l.dump) - v(vco_l)
  meas tran dmh avg deh from=122n to=182n
  meas tran dml avg del from=122n to=182n
  let dx = abs(dmh)
  if abs(dml) > dx
    let dx = abs(dml)
  end
  meas tran ipw avg i(vdd0) from=122n to=182n
  let px = -ipw*v(vdd)[0]
  setplot $respl
  let bad = bad + {$tp}.badx
  let tsv[k] = {$tp}.ts
  let ie[k] = {$tp}.icx
  let cv[k] = {$tp}.cx
  let dh[k] = {$tp}.hx
  let dl[k] = {$tp}.lx
  if sr[k] = 1
    let rxc = {$tp}.rx
    let qxc = {$tp}.qx
    if rxc < rmin
      let rmin = rxc
    end
    if rxc > rmax
      let rmax = rxc
    end
    if qxc < qmin
      let qmin = qxc
    end
    if qxc > qmax
      let qmax = qxc
    end
  end
  let lkc = {$tp}.lk
  if lkc > leak
    let leak = lkc
  end
  let dxc = {$tp}.dx
  if dxc > derr
    let derr = dxc
  end
  if ev[k] = 0
    let pw = {$tp}.px
  end
  destroy $tp
  let k = k + 1
end
if rmax < -1e29
  let bad = bad + 1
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
let x = (tsv[4] - 162e-9)*1e9
echo "strobe_delay_ns = $&x"
.endc
.end
