MAPID pfd bench: pulse widths against phase error, complementary skew, reset pulse, power at 50 MHz
* The pfd drives the real charge pump (cp) with 10 fF more on up and dn for the controller's inputs.
* ref and fb: 80 ps edges through 300 ohm. Phase error = t(fb) - t(ref): positive when ref leads (up longer).
* Figures: up/dn widths at each error, linearity, dead zone, skew, reset pulse, power.

.param tref = 20n          $ 50 MHz reference
.param terr = 0            $ phase error, set by the sweep in .control
.param tr = 80p
.param t0 = 3n

vpfd vpfd 0 {vdd}
vcp vcp 0 {vdd}
vref refs 0 pulse(0 {vdd} {t0} {tr} {tr} {tref/2-tr} {tref})
vfb fbs 0 pulse(0 {vdd} {t0 + terr} {tr} {tr} {tref/2-tr} {tref})
rref refs ref 300
rfb fbs fb 300
xpfd ref fb up upb dn dnb vpfd 0 pfd

* next stage: the pump, its reference fixture (10 uA x vdd/1.8 into iref) and its output held at mid window
cup up 0 10f
cdn dn 0 10f
iref vcp iref {10u*vdd/1.8}
xcp up upb dn dnb 0 vcp vcp vcp iref vcp vc vdum icopy vcp 0 cp
vc vc 0 {0.4722*vdd}

.option method=trap
.control
set num_threads=1
set noaskquit
* phase errors in ns (listed plus 10, as compose reads a minus sign as a subtraction): the ends of
* the linear range and +-20 ps about zero for the dead zone; each run is 2.5 reference cycles,
* measured in the second
compose errp values 8 9.98 10 10.02 12
let errs = errp - 10
let n = length(errs)
let wup = vector(n)
let wdn = vector(n)
let skw = vector(n)
let bad = 0
let lin_err = 0
let skew_max = 0
let wmin = 1
* results kept in the constant plot (vectors made after a tran vanish at the next one)
let w0up = 0
let w0dn = 0
let rst_w = 0
let rst_d = 0
let pw = 0
let k = 0
let per = 20e-9
let tstop = 2.5*per
while k < n
  let e = errs[k]*1e-9
  alterparam terr = $&e
  reset
  tran 5p $&tstop 0 5p
  let vh = 0.5*v(vpfd)[0]
  * window of the second reference cycle: edges at t0 + T (ref) and t0 + T + error (fb)
  let ts = 3e-9 + per - 2.5e-9
  let tu1 = -1
  let tu2 = -1
  let td1 = -1
  let td2 = -1
  let tb1 = -1
  let tb2 = -1
  let te1 = -1
  let te2 = -1
  meas tran tu1 when v(up)=vh rise=1 from=$&ts > /dev/null
  meas tran tu2 when v(up)=vh fall=1 from=$&ts > /dev/null
  meas tran td1 when v(dn)=vh rise=1 from=$&ts > /dev/null
  meas tran td2 when v(dn)=vh fall=1 from=$&ts > /dev/null
  meas tran tb1 when v(upb)=vh fall=1 from=$&ts > /dev/null
  meas tran tb2 when v(upb)=vh rise=1 from=$&ts > /dev/null
  meas tran te1 when v(dnb)=vh fall=1 from=$&ts > /dev/null
  meas tran te2 when v(dnb)=vh rise=1 from=$&ts > /dev/null
  if tu1 < 0 | tu2 < 0 | td1 < 0 | td2 < 0 | tb1 < 0 | tb2 < 0 | te1 < 0 | te2 < 0
    echo "measure failed at error $&e"
    let bad = bad + 1
  end
  let wup[k] = tu2 - tu1
  let wdn[k] = td2 - td1
  let d = abs((wup[k] - wdn[k]) - e)
  if abs(errs[k]) < 1e-6
    let w0up = wup[k]
    let w0dn = wdn[k]
  end
  if d > lin_err
    let lin_err = d
  end
  let s1 = abs(tu1 - tb1)
  let s2 = abs(tu2 - tb2)
  let s3 = abs(td1 - te1)
  let s4 = abs(td2 - te2)
  let skw[k] = max(max(s1, s2), max(s3, s4))
  if skw[k] > skew_max
    let skew_max = skw[k]
  end
  if min(wup[k], wdn[k]) < wmin
    let wmin = min(wup[k], wdn[k])
  end
  if abs(errs[k]) < 1e-6
    * internal reset pulse and supply power of the pfd over one cycle
    let trs1 = -1
    let trs2 = -1
    meas tran trs1 when v(xpfd.rst)=vh rise=1 from=$&ts > /dev/null
    meas tran trs2 when v(xpfd.rst)=vh fall=1 from=$&ts > /dev/null
    if trs1 < 0 | trs2 < 0
      let bad = bad + 1
    end
    let rst_w = trs2 - trs1
    let tref0 = -1
    meas tran tref0 when v(ref)=vh rise=1 from=$&ts > /dev/null
    if tref0 < 0
      let bad = bad + 1
    end
    let rst_d = trs1 - tref0
    let tp1 = 3e-9 + per - 1e-9
    let tp2 = tp1 + per
    meas tran ipfd avg i(vpfd) from=$&tp1 to=$&tp2 > /dev/null
    let pw = -ipfd*v(vpfd)[0]
  end
  let eps = e*1e12
  let wu = wup[k]*1e12
  let wd = wdn[k]*1e12
  let sk = skw[k]*1e12
  echo "err $&eps ps: up $&wu ps, dn $&wd ps, skew $&sk ps"
  let k = k + 1
end
if bad > 0
  echo "pfd bench: $&bad measures failed, no figures"
  quit 1
end
let reset_pulse_ps = w0up*1e12
let reset_pulse_dn_ps = w0dn*1e12
let updn_diff_ps = (w0up - w0dn)*1e12
let updn_skew_ps = abs(updn_diff_ps)
let rst_width_ps = rst_w*1e12
let reset_delay_ps = rst_d*1e12
* small-signal gain near zero error: difference of the widths over +-20 ps
let gain_small = ((wup[3] - wdn[3]) - (wup[1] - wdn[1]))/(2*abs(errs[3])*1e-9)
let pulse_min_ps = wmin*1e12
let lin_err_max_ps = lin_err*1e12
let skew_max_ps = skew_max*1e12
let power_uw = pw*1e6
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "reset_pulse_dn_ps = $&reset_pulse_dn_ps"
echo "updn_diff_ps = $&updn_diff_ps"
echo "updn_skew_ps = $&updn_skew_ps"
echo "rst_width_ps = $&rst_width_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "gain_small = $&gain_small"
echo "pulse_min_ps = $&pulse_min_ps"
echo "lin_err_max_ps = $&lin_err_max_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "power_uw = $&power_uw"
.endc
.end
