MAPID pump bench: pfd driving cp with real edges, vctrl held at the ladder taps
* Codes 0 and 15 (the ends of the code law) at each tap (0.2222, 0.3889, 0.4722, 0.5556, 0.7222 of vdd), and
* code 7 at 0.4722; run B at each point; run A at the window's ends (cycles 0-1 only: offset) and for code 7:
*  A (5 ps steps, for charge; 10 ps moves the offset by 2 ps): cycle 0 settles, cycle 1 aligned edges (net
*    charge: offset), cycle 2 ref leads by te, cycle 3 fb leads by te (small-signal gain of pfd and pump together)
*  B (steps of at most 100 ps): cycle 0 aligned, cycles 1-2 ref leads by 5 ns (I_up on the plateau of cycle 2),
*    cycles 3-4 fb leads by 5 ns (I_dn in cycle 4), cycles 5-7 aligned with cp_en low (leakage over cycle 7, once
*    vdum has settled)
* Also: icopy into an equal 4/1 device at its drain, the input capacitance of up/upb/dn/dnb (charge over the
* edges of cycles 2 and 4 of B, from ammeters), vdum - vctrl (mean over 5 quiet ns at the ends of cycle 1 of A
* and cycle 7 of B; peak over the long pulses), and an AC check of lf (R, C1, C2).
* iref fixture: 10 uA x vdd/1.8 into the pin from its own supply (until the bias block exists); power is the
* pump's vdd alone.

.param tref = 20n
.param t0 = 3n
.param tr = 80p
.param tl = 5n             $ long-pulse phase error
.param te = 30p            $ small phase error for the gain
.param mode = 0            $ 0: run A, 1: run B
.param code = 7
.param vcr = 0.4722        $ vctrl as a share of vdd
.param b3 = {floor(code/8)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

vpfd vpfd 0 {vdd}
vcp vcp 0 {vdd}
vref refs 0 pulse(0 {vdd} {t0} {tr} {tr} {tref/2-tr} {tref})
* fb: trains of 5 ns pulses, summed; run A uses fa*, run B fb*
vfa1 fa1 0 pulse(0 {vdd} {t0} {tr} {tr} {5n-tr} {tref} 2)
vfa2 fa2 0 pulse(0 {vdd} {t0+2*tref+te} {tr} {tr} {5n-tr} {tref} 1)
vfa3 fa3 0 pulse(0 {vdd} {t0+3*tref-te} {tr} {tr} {5n-tr} {tref} 1)
vfb1 fb1 0 pulse(0 {vdd} {t0} {tr} {tr} {5n-tr} {tref} 1)
vfb2 fb2 0 pulse(0 {vdd} {t0+tref+tl} {tr} {tr} {5n-tr} {tref} 2)
vfb3 fb3 0 pulse(0 {vdd} {t0+3*tref-tl} {tr} {tr} {5n-tr} {tref} 2)
vfb4 fb4 0 pulse(0 {vdd} {t0+5*tref} {tr} {tr} {5n-tr} {tref} 3)
bfb fbs 0 v = (1-mode)*(v(fa1) + v(fa2) + v(fa3)) + mode*(v(fb1) + v(fb2) + v(fb3) + v(fb4))
rref refs ref 300
rfb fbs fb 300
* cp_en low from the end of cycle 4 of run B
ven ens 0 pwl(0 {vdd} {t0+5*tref-5n+(1-mode)*1} {vdd} {t0+5*tref-5n+tr+(1-mode)*1} 0)
ren ens cp_en 300
vb3 icp3 0 {b3*vdd}
vb2 icp2 0 {b2*vdd}
vb1 icp1 0 {b1*vdd}
vb0 icp0 0 {b0*vdd}

xpfd ref fb up upb dn dnb vpfd 0 pfd
cup up 0 10f
cdn dn 0 10f
* ammeters into the pump's inputs
vmu up upc 0
vmub upb upbc 0
vmd dn dnc 0
vmdb dnb dnbc 0
viref vir 0 {vdd}
iref vir iref {10u*vdd/1.8}
xcp upc upbc dnc dnbc icp3 icp2 icp1 icp0 iref cp_en vc vdum icopy vcp 0 cp
vc vc 0 {vcr*vdd}
* the controller's equal device on icopy, drain held at mid supply
xmc icd icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vicd icd 0 {0.5*vdd}

* loop filter on its own node, for the AC check
vlfsup vlfsup 0 {vdd}
xlf vlf 0 vlfsup 0 lf
vlf vlf 0 dc {0.4722*vdd} ac 1

.option method=trap
.control
set num_threads=1
set noaskquit
* points: code, tap, run A (0 none, 1 whole, 2 offset only)
compose codes values 0 0 0 0 0 7 15 15 15 15 15
compose taps values 0.2222 0.3889 0.4722 0.5556 0.7222 0.4722 0.2222 0.3889 0.4722 0.5556 0.7222
compose runa values 2 0 0 0 2 1 2 0 0 0 2
let per = 20e-9
let t0 = 3e-9
let te = 30e-12
* run lengths: 4 reference cycles (A), 2 (A, offset only) and 8 (B)
let tsa = t0 + 4*per - 1e-9
let tsa2 = t0 + 2*per - 1e-9
let tsb = t0 + 8*per - 1e-9
let bad = 0
let mis_max = 0
let err_max = 0
let vd_max = 0
let vdpk_max = 0
let leak_max = 0
let off_max = 0
let g_min = 10
let g_max = 0
let icp_nom = 0
let icp_min = 0
let icp_max = 0
let icopy_err = 0
let icopy_ua = 0
let pw_max = 0
let pw_nom = 0
let cin_up = 0
let cin_upb = 0
let cin_dn = 0
let cin_dnb = 0
* results of run A, kept in the constant plot (vectors made after a tran vanish at the next one)
let vdd_v = 0
let qnet_a = 0
let qp_a = 0
let qm_a = 0
let vderr_a = 0
let icc_a = 0
let icm_a = 0
let np = length(codes)
let ip = 0
while ip < np
  let c = codes[ip]
  let r = taps[ip]
  let doa = runa[ip]
  alterparam code = $&c
  alterparam vcr = $&r
  let iref_ideal = (8 + c)*2.5e-6
  if doa > 0
    * run A: charge at aligned edges and at +-te
    alterparam mode = 0
    reset
    if doa = 1
      tran 5p $&tsa 0 5p
    else
      tran 5p $&tsa2 0 5p
    end
    let vdd_v = v(vcp)[0]
    let a1 = t0 + per - 2e-9
    let a2 = a1 + per
    let g1 = a2
    let g2 = g1 + per
    let h1 = g2
    let h2 = h1 + per
    let q1 = t0 + 2*per - 8e-9
    let q2 = t0 + 2*per - 3e-9
    let qnet = 1
    let qp = 1
    let qm = 1
    let vderr = 1
    let icc = 1
    let icm = 1
    meas tran qnet integ i(vc) from=$&a1 to=$&a2 > /dev/null
    if doa = 1
      meas tran qp integ i(vc) from=$&g1 to=$&g2 > /dev/null
      meas tran qm integ i(vc) from=$&h1 to=$&h2 > /dev/null
    else
      let qp = 0
      let qm = 0
    end
    let vdv = v(vdum) - v(vc)
    meas tran vderr avg vdv from=$&q1 to=$&q2 > /dev/null
    meas tran icc avg i(vcp) from=$&a1 to=$&a2 > /dev/null
    meas tran icm avg i(vicd) from=$&a1 to=$&a2 > /dev/null
    if qnet = 1 | qp = 1 | qm = 1 | vderr = 1 | icc = 1 | icm = 1
      echo "measure failed (run A): code $&c tap $&r"
      let bad = bad + 1
    end
    let qnet_a = qnet
    let qp_a = qp
    let qm_a = qm
    let vderr_a = vderr
    let icc_a = icc
    let icm_a = icm
  end
  * run B: currents on long pulses, leakage with cp_en low
  alterparam mode = 1
  reset
  tran 20p $&tsb 0 100p
  let vdd_v = v(vcp)[0]
  let u1 = t0 + 2*per + 2e-9
  let u2 = t0 + 2*per + 4.5e-9
  let d1 = t0 + 4*per - 3e-9
  let d2 = t0 + 4*per - 0.5e-9
  let l1 = t0 + 7*per - 2e-9
  let l2 = l1 + per
  let r1 = t0 + 8*per - 8e-9
  let r2 = t0 + 8*per - 3e-9
  let p1 = t0 + per - 2e-9
  let p2 = t0 + 5*per - 6e-9
  let iup = -1
  let idn = 1
  let ileak = 1
  let vderr2 = 1
  let vdpk = -1
  meas tran iup avg i(vc) from=$&u1 to=$&u2 > /dev/null
  meas tran idn avg i(vc) from=$&d1 to=$&d2 > /dev/null
  meas tran ileak avg i(vc) from=$&l1 to=$&l2 > /dev/null
  let vdv = v(vdum) - v(vc)
  meas tran vderr2 avg vdv from=$&r1 to=$&r2 > /dev/null
  let vda = abs(vdv)
  meas tran vdpk max vda from=$&p1 to=$&p2 > /dev/null
  if iup < 0 | idn > 0 | vdpk < 0 | ileak = 1 | vderr2 = 1
    echo "measure failed (run B): code $&c tap $&r"
    let bad = bad + 1
  end
  let vderr = vderr2
  if doa > 0
    if abs(vderr_a) > abs(vderr2)
      let vderr = vderr_a
    end
  end
  let qnet = qnet_a
  let qp = qp_a
  let qm = qm_a
  let icc = icc_a
  let icm = icm_a
  let idn = -idn
  let iid = iref_ideal*vdd_v/1.8
  let iav = 0.5*(iup + idn)
  let mis = 100*(iup - idn)/iav
  let err = 100*max(abs(iup - iid), abs(idn - iid))/iid
  let off = 1e12*qnet/iav
  let gain = (qp - qm)/(2*te*iav)
  let pw = -(icc*vdd_v)
  if abs(mis) > mis_max
    let mis_max = abs(mis)
  end
  if err > err_max
    let err_max = err
  end
  if abs(vderr) > vd_max
    let vd_max = abs(vderr)
  end
  if vdpk > vdpk_max
    let vdpk_max = vdpk
  end
  if abs(ileak) > leak_max
    let leak_max = abs(ileak)
  end
  if doa > 0
    if abs(off) > off_max
      let off_max = abs(off)
    end
    if pw > pw_max
      let pw_max = pw
    end
  end
  if doa = 1
    if gain < g_min
      let g_min = gain
    end
    if gain > g_max
      let g_max = gain
    end
  end
  if abs(r - 0.4722) < 1e-4
    if c = 7
      let icopy_err = 100*(-4*icm - iav)/iav
      let w1 = t0 + per
      let w2 = w1 + 1e-9
      let w3 = t0 + 3*per - 5e-9
      let w4 = w3 + 1e-9
      let qcu = 1
      let qcub = 1
      let qcd = 1
      let qcdb = 1
      meas tran qcu integ i(vmu) from=$&w1 to=$&w2 > /dev/null
      meas tran qcub integ i(vmub) from=$&w1 to=$&w2 > /dev/null
      meas tran qcd integ i(vmd) from=$&w3 to=$&w4 > /dev/null
      meas tran qcdb integ i(vmdb) from=$&w3 to=$&w4 > /dev/null
      if qcu = 1 | qcub = 1 | qcd = 1 | qcdb = 1
        echo "measure failed (input charge): code $&c tap $&r"
        let bad = bad + 1
      end
      let cin_up = abs(qcu)/vdd_v
      let cin_upb = abs(qcub)/vdd_v
      let cin_dn = abs(qcd)/vdd_v
      let cin_dnb = abs(qcdb)/vdd_v
      let icp_nom = iav
      let pw_nom = pw
      let icopy_ua = -icm*1e6
    end
    if c = 0
      let icp_min = iav
    end
    if c = 15
      let icp_max = iav
    end
  end
  let e_up = iup*1e6
  let e_dn = idn*1e6
  let e_vd = vderr*1e3
  let e_vp = vdpk*1e3
  let e_lk = ileak*1e9
  let e_pw = pw*1e6
  let e_ic = -icm*1e6
  if doa = 1
    echo "code $&c vctrl $&r*vdd: up $&e_up uA, dn $&e_dn uA, mismatch $&mis %, offset $&off ps, gain $&gain, vdum $&e_vd mV (peak $&e_vp), leak $&e_lk nA, icopy $&e_ic uA, power $&e_pw uW"
  end
  if doa = 2
    echo "code $&c vctrl $&r*vdd: up $&e_up uA, dn $&e_dn uA, mismatch $&mis %, offset $&off ps, vdum $&e_vd mV (peak $&e_vp), leak $&e_lk nA, power $&e_pw uW"
  end
  if doa = 0
    echo "code $&c vctrl $&r*vdd: up $&e_up uA, dn $&e_dn uA, mismatch $&mis %, vdum $&e_vd mV (peak $&e_vp), leak $&e_lk nA"
  end
  let ip = ip + 1
end
if bad > 0
  echo "pump bench: $&bad measures failed, no figures"
  quit 1
end

* loop filter: admittance at 1 kHz (C1 + C2) and at 100 MHz (R and C2), one AC run, a point a decade
reset
ac dec 1 1k 100meg
let ylf = -i(vlf)
let flf = frequency
let nlf = length(flf) - 1
let lf_c2_pf = 1e12*imag(ylf[nlf])/(2*pi*real(flf[nlf]))
let lf_r_kohm = 1e-3/real(ylf[nlf])
let lf_c1_pf = 1e12*imag(ylf[0])/(2*pi*real(flf[0])) - lf_c2_pf
let lf_zero_khz = 1e-3/(2*pi*lf_r_kohm*1e3*lf_c1_pf*1e-12)
let lf_pole_mhz = 1e-6*(lf_c1_pf + lf_c2_pf)/(2*pi*lf_r_kohm*1e3*lf_c1_pf*lf_c2_pf*1e-12)

let icp_nom_ua = icp_nom*1e6
let icp_min_ua = icp_min*1e6
let icp_max_ua = icp_max*1e6
let icp_err_max_pct = err_max
let mismatch_max_pct = mis_max
let offset_max_ps = off_max
let kpd_gain_min = g_min
let kpd_gain_max = g_max
let vdum_err_max_mv = vd_max*1e3
let vdum_peak_mv = vdpk_max*1e3
let leak_off_na = leak_max*1e9
let icopy_nom_ua = icopy_ua
let icopy_err_pct = icopy_err
let power_uw = pw_max*1e6
let power_nom_uw = pw_nom*1e6
let cin_up_ff = cin_up*1e15
let cin_upb_ff = cin_upb*1e15
let cin_dn_ff = cin_dn*1e15
let cin_dnb_ff = cin_dnb*1e15
echo "icp_nom_ua = $&icp_nom_ua"
echo "icp_min_ua = $&icp_min_ua"
echo "icp_max_ua = $&icp_max_ua"
echo "icp_err_max_pct = $&icp_err_max_pct"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "offset_max_ps = $&offset_max_ps"
echo "kpd_gain_min = $&kpd_gain_min"
echo "kpd_gain_max = $&kpd_gain_max"
echo "vdum_err_max_mv = $&vdum_err_max_mv"
echo "vdum_peak_mv = $&vdum_peak_mv"
echo "leak_off_na = $&leak_off_na"
echo "icopy_nom_ua = $&icopy_nom_ua"
echo "icopy_err_pct = $&icopy_err_pct"
echo "power_uw = $&power_uw"
echo "power_nom_uw = $&power_nom_uw"
echo "cin_up_ff = $&cin_up_ff"
echo "cin_upb_ff = $&cin_upb_ff"
echo "cin_dn_ff = $&cin_dn_ff"
echo "cin_dnb_ff = $&cin_dnb_ff"
echo "lf_r_kohm = $&lf_r_kohm"
echo "lf_c1_pf = $&lf_c1_pf"
echo "lf_c2_pf = $&lf_c2_pf"
echo "lf_zero_khz = $&lf_zero_khz"
echo "lf_pole_mhz = $&lf_pole_mhz"
.endc
.end
