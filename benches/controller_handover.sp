MAPID controller hand-over: the step that releasing boost leaves on vctrl
* the V/I into the loop filter at the current it carries when boost is released (vpd held at the
* level of a 1 ns error), two copies from the same start: boost_en falls at 200 ns in one and stays
* high in the other; vctrl's difference is the hand-over's effect without the loop around it
* the step is the difference extrapolated back to the release from the linear ramp that follows
* (the integral path), its rise time the 10-90 % span of the difference with that ramp removed

.param vcmf=0.4722
.param dvpd=16m
.param trel=200n
vdd vdd 0 {vdd}
vvcm vcm 0 {vcmf*vdd}
ibias vdd icopy 9.25u
xmd icopy icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvpd vpds 0 {vcmf*vdd+dvpd}
rvpd vpds vpd 1k

vrel rels 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rrel rels bst_r 1k
vkeep keeps 0 {vdd}
rkeep keeps bst_k 1k

xv_r vpd vcm bst_r icopy vc_r vdd 0 ctrl_vi
xlf_r vc_r bst_r vdd 0 lf
cw_r vc_r 0 5f
xv_k vpd vcm bst_k icopy vc_k vdd 0 ctrl_vi
xlf_k vc_k bst_k vdd 0 lf
cw_k vc_k 0 5f
.ic v(vc_r)={vcmf*vdd} v(vc_k)={vcmf*vdd} v(xlf_r.nc)={vcmf*vdd} v(xlf_k.nc)={vcmf*vdd} v(xlf_r.nr)={vcmf*vdd} v(xlf_k.nr)={vcmf*vdd}

.option method=trap
.control
set num_threads=1
tran 20p 600n 0 100p
let bad = 0
let d = v(vc_r) - v(vc_k)
* current before the release, from the ramp of the kept copy
let ic = -1e30
meas tran s1 find v(vc_k) at=150n
meas tran s2 find v(vc_k) at=190n
* ramp after the release: slope and intercept over 400..600 ns
let da = -1e30
let db = -1e30
meas tran da find d at=400n
meas tran db find d at=600n
if db < -1e29
  let bad = bad + 1
end
let slope = (db - da)/200e-9
let step = da - slope*(400e-9 - 200e-9)
let fast = d - slope*(time - 200e-9)*(time gt 200e-9)
let t10 = -1
let t90 = -1
let l10 = 0.1*step
let l90 = 0.9*step
if step < 0
  meas tran t10 when fast=$&l10 fall=1 from=200n
  meas tran t90 when fast=$&l90 fall=1 from=200n
else
  meas tran t10 when fast=$&l10 rise=1 from=200n
  meas tran t90 when fast=$&l90 rise=1 from=200n
end
if t10 < 0
  let bad = bad + 1
end
if t90 < 0
  let bad = bad + 1
end
if bad > 0
  echo "hand-over bench: $&bad measures missing, no figures"
  quit 1
end
let x = (s2 - s1)/40e-9*1e-3
echo "ramp_before_mv_per_us = $&x"
let x = step*1e3
echo "handover_step_mv = $&x"
let x = (t90 - t10)*1e9
echo "handover_rise_ns = $&x"
let x = slope*1e-3
echo "ramp_after_mv_per_us = $&x"
.endc
.end
