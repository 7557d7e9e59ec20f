MAPID controller at lock: comp_hi under mismatch with the loop's static phase error
* the whole controller at the default codes, boost off, PFD-like trains at 50 MHz for +-120 ps of
* phase error (the specification's static phase error), vctrl held at vcm by a source
* comp_hi is read after the chains settle (7 cycles); the leaves are
* wired as in pll/controller.sp

.param vcmf=0.4722
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmf*vdd}
ibias vdd icopy 9.25u
xmd icopy icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhold hold 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vref sref 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
rref sref ref 300

* feedback late by 120 ps: up wider
vu_p su_p 0 pulse(0 {vdd} 2n 60p 60p 0.26n 20n)
vd_p sd_p 0 pulse(0 {vdd} 2.12n 60p 60p 0.14n 20n)
ru_p su_p up_p 300
rd_p sd_p dn_p 300
xf_p up_p dn_p hold icopy vcm vf_p vfr_p vdd 0 ctrl_filter
xp_p vf_p vfr_p lo hi lo hi icopy vpd_p vdd 0 ctrl_pd
xv_p vpd_p vcm lo icopy vc_p vdd 0 ctrl_vi
xw_p vpd_p vcm lo hi ref comp_p icopy vdd 0 ctrl_wincomp
cw_vf_p vf_p 0 2f
cw_vfr_p vfr_p 0 2f
cw_vpd_p vpd_p 0 5f
vc_p vc_p 0 {vcmf*vdd}
cc_p comp_p 0 10f

* feedback early by 120 ps: dn wider
vu_m su_m 0 pulse(0 {vdd} 2.12n 60p 60p 0.14n 20n)
vd_m sd_m 0 pulse(0 {vdd} 2n 60p 60p 0.26n 20n)
ru_m su_m up_m 300
rd_m sd_m dn_m 300
xf_m up_m dn_m hold icopy vcm vf_m vfr_m vdd 0 ctrl_filter
xp_m vf_m vfr_m lo hi lo hi icopy vpd_m vdd 0 ctrl_pd
xv_m vpd_m vcm lo icopy vc_m vdd 0 ctrl_vi
xw_m vpd_m vcm lo hi ref comp_m icopy vdd 0 ctrl_wincomp
cw_vf_m vf_m 0 2f
cw_vfr_m vfr_m 0 2f
cw_vpd_m vpd_m 0 5f
vc_m vc_m 0 {vcmf*vdd}
cc_m comp_m 0 10f

* the first plain newton step from zero throws res_xhigh_po's voltage term out of range in some
* mismatch samples (ngspice recovers, but the error voids the run): start from gmin stepping
.option method=trap noopiter klu
.control
set num_threads=1
tran 20p 202n 0 100p
let bad = 0
let hits = 0
let reads = 0
* comp_hi in cycles 8 to 10, read 9 ns after the falling reference edge that retimes it
foreach tf 161n 181n 201n
  let cp = -1e30
  let cm = -1e30
  meas tran cp find v(comp_p) at=$tf
  meas tran cm find v(comp_m) at=$tf
  if cp < -1e29
    let bad = bad + 1
  end
  if cm < -1e29
    let bad = bad + 1
  end
  if cp > 0.5*v(vdd)[0]
    let hits = hits + 1
  end
  if cm > 0.5*v(vdd)[0]
    let hits = hits + 1
  end
  let reads = reads + 2
end
* margins at the last strobe: the preamp's distance from each threshold, positive inside the window
let ts = -1
meas tran ts when v(xw_p.clks)=0.9 rise=last
if ts < 182e-9
  let bad = bad + 1
end
let mh_p = v(xw_p.oHa) - v(xw_p.oHb)
let ml_p = v(xw_p.oLb) - v(xw_p.oLa)
let mh_m = v(xw_m.oHa) - v(xw_m.oHb)
let ml_m = v(xw_m.oLb) - v(xw_m.oLa)
let margin = 1e30
foreach node mh_p ml_p mh_m ml_m
  let mx = 1e30
  meas tran mx find $node at=$&ts
  if mx > 1e29
    let bad = bad + 1
  end
  if mx < margin
    let margin = mx
  end
end
if reads < 6
  let bad = bad + 1
end
if bad > 0
  echo "controller lock bench: $&bad measures missing, no figures"
  quit 1
end
echo "lock_comp_hi_reads = $&hits"
let x = margin*1e3
echo "lock_margin_mv = $&x"
.endc
.end
