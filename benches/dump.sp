MAPID dump bench: the pump's vdum against vctrl with the controller at full current and boost off
* pfd, pump, loop filter, bias and the controller's V/I, edges aligned as in lock; vpd held at a rail
* (full controller current, both signs) while boost_en is low, so the V/I dumps into its own follower

.param vpdr = 0
.param tref = 20n

xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vdd 0 bias
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 iref cp_en vctrl vdum icopy vdd 0 cp
xlf vctrl boost_en vdd 0 lf
xvi vpd vc_mid boost_en icopy vctrl vdd 0 ctrl_vi
cup up 0 10f
cdn dn 0 10f

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vcpen cpens 0 {vdd}
rcpen cpens cp_en 1k
vboost boosts 0 0
rboost boosts boost_en 1k
* pump code 7
vi3 icp3 0 0
vi2 icp2 0 {vdd}
vi1 icp1 0 {vdd}
vi0 icp0 0 {vdd}
vvpd vpds 0 {vpdr*vdd}
rvpd vpds vpd 1k

* reference and feedback aligned, 100 ps edges through 300 ohm
vref refs 0 pulse(0 {vdd} 3n 100p 100p {tref/2-100p} {tref})
vfb fbs 0 pulse(0 {vdd} 3n 100p 100p {tref/2-100p} {tref})
rref refs ref 300
rfb fbs fb 300
.ic v(vctrl)={0.4722*vdd}

.option method=trap
.control
set num_threads=1
let worst = -1
let runs = 0
compose rails values 0 1
foreach rail 0 1
  alterparam vpdr = $rail
  reset
  tran 10p 206n 0 10p
  let gap = abs(v(vdum) - v(vctrl))
  let peak = -1
  meas tran peak max gap from=103n to=203n > /dev/null
  if peak < 0
    echo "measure failed: vdum against vctrl, vpd at rail $rail"
    quit 1
  end
  let worst = max(worst, peak)
  let runs = runs + 1
end
if runs < 2
  echo "measure failed: only $&runs runs"
  quit 1
end
let worst_mv = 1000*worst
echo "vdum_ctrl_err_mv = $&worst_mv"
.endc
.end
