MAPID vcmon bench: the window monitor's thresholds against the ladder's taps, one mismatch sample a run
* One bias for the taps and two vcmon, as in the bias bench, at 1 mV a cycle: vctrl ramps from dvm below the
* middle of each hysteresis band to dvm above in nup cycles, then down. The middles follow the dividers'
* ratios (73k over 961k of vc_lo; 73k over 1184k of vdd - vc_hi) less half of the 0.0014 vdd of hysteresis;
* dvm covers 4 sigma of the offset that the bias bench's margin was first set against (17 mV at 3 sigma).
* vctrl sits behind the loop filter's 15.8k with its 0.85 pF. ref: 50 MHz, 100 ps edges through 300 ohm.

.param tref = 20n
.param tedge = 100p
.param tdel = 5n
.param nstart = 3
.param nup = 48
.param dvm = 24m
.param tr0 = {nstart*tref}
.param tr1 = {(nstart+nup)*tref}
.param tr2 = {(nstart+2*nup)*tref}
.param tup = {nup*tref}

vddm vddm 0 {vdd}
xm vddm mbn mbp miref m_lo m_t1 m_mid m_t2 m_hi vddm 0 bias
xirl miref miref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1

vref refs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tref/2-tedge} {tref})
rref1 refs ref1 300
rref2 refs ref2 300
vddmon vddmon 0 {vdd}
.func ramp() {time < tr0 ? -1 : (time < tr1 ? 2*(time-tr0)/tup - 1 : (time < tr2 ? 1 - 2*(time-tr1)/tup : -1))}
blo rlo0 0 v = v(m_lo)*(1 - 73/961) + 0.0007*v(vddm) + dvm*ramp()
bhi rhi0 0 v = v(m_hi) + (v(vddm) - v(m_hi))*73/1184 - 0.0007*v(vddm) + dvm*ramp()
rflo rlo0 rlo 15.8k
cflo rlo 0 0.85p
rfhi rhi0 rhi 15.8k
cfhi rhi 0 0.85p
xmlo rlo m_lo m_hi ref1 lolow lohigh vddmon 0 vcmon
xmhi rhi m_lo m_hi ref2 hilow hihigh vddmon 0 vcmon

.option method=trap
.control
set num_threads=1
set noaskquit
let per = 20e-9
let t_edge = 100e-12
let t_del = 5e-9
let tstop = 100*per
let tmax = per/10
tran 10p $&tstop 0 $&tmax

* each output changes once each way (counted between time points from cycle 2 on); the switching point is
* vctrl at the strobe that flipped the output, less half a cycle of ramp, measured from the tap
let vh = v(vddm)[0]/2
let rstep = 2*0.024/48
let ta = 2*per
let nn = length(time)
let i1 = nn - 1
let i2 = nn - 2
let tk = time[1,i1]
let sw = v(lolow) gt vh
let dw = abs(sw[1,i1] - sw[0,i2])*(tk gt ta)
let n_lo = floor(mean(dw)*length(dw) + 0.5)
let sw = v(hihigh) gt vh
let dw = abs(sw[1,i1] - sw[0,i2])*(tk gt ta)
let n_hi = floor(mean(dw)*length(dw) + 0.5)
let va = 0
let vb = 0
let tx = -1
meas tran tx when v(lolow)=$&vh fall=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rlo) at=$&tsb > /dev/null
meas tran vb find v(m_lo) at=$&tsb > /dev/null
let lo_up = vb - (va - rstep/2)
let tx = -1
meas tran tx when v(lolow)=$&vh rise=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rlo) at=$&tsb > /dev/null
meas tran vb find v(m_lo) at=$&tsb > /dev/null
let lo_dn = vb - (va + rstep/2)
let tx = -1
meas tran tx when v(hihigh)=$&vh rise=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rhi) at=$&tsb > /dev/null
meas tran vb find v(m_hi) at=$&tsb > /dev/null
let hi_up = (va - rstep/2) - vb
let tx = -1
meas tran tx when v(hihigh)=$&vh fall=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rhi) at=$&tsb > /dev/null
meas tran vb find v(m_hi) at=$&tsb > /dev/null
let hi_dn = (va + rstep/2) - vb
let outside_min_mv = min(min(lo_up, lo_dn), min(hi_up, hi_dn))*1000
let lo_outside_mv = (lo_up + lo_dn)/2*1000
let hi_outside_mv = (hi_up + hi_dn)/2*1000
let hyst_mv = max(lo_dn - lo_up, hi_up - hi_dn)*1000

echo "changes_lo = $&n_lo"
echo "changes_hi = $&n_hi"
if (n_lo eq 2) & (n_hi eq 2)
  echo "outside_min_mv = $&outside_min_mv"
  echo "lo_outside_mv = $&lo_outside_mv"
  echo "hi_outside_mv = $&hi_outside_mv"
  echo "hyst_mv = $&hyst_mv"
else
  echo "error: a comparator output did not change exactly once each way"
end
.endc
.end
