MAPID bias bench: start-up, ratiometric iref, ladder taps, preset forcing and the window monitor
* vcmon twice: a coarse ramp of 2.4 mV a cycle for its thresholds, and a fine one of 0.32 mV a cycle on which
* each output must change once each way
* iref feeds an nfet diode (2/1) as in the pump; vbn and vbp each feed one consumer mirror at vdd/2.
* The forcing and kickback loads are the loop filter: 15.8k in series with 17 pF, 0.85 pF across.
* ref: 50 MHz, 100 ps edges through 300 ohm. Run lengths are counted in reference cycles.

.param tref = 20n
.param tedge = 100p
.param tdel = 5n
.param nramp = 40
.param noff = 71
.param non = 86
.param nsw = 2
.param nstart = 4
.param nup = 50
.param dv = 60m
.param nfine = 60
.param dvf = 9.6m
.param tr0 = {nstart*tref}
.param tr1 = {(nstart+nup)*tref}
.param tr2 = {(nstart+2*nup)*tref}
.param tup = {nup*tref}
.param tf1 = {(nstart+nfine)*tref}
.param tf2 = {(nstart+2*nfine)*tref}
.param tfup = {nfine*tref}

* forcing: one bias and vcforce per preset, code set at nsw cycles, vctrl starting 0.9 V away;
* the first bias also serves the dc figures (supply, taps, unit currents); 10 uA into one tap of each
* other copy gives the thevenin resistance
vddf vddf 0 {vdd}
vcons vcons 0 {vdd}
vcode codes 0 pwl(0 0 {nsw*tref} 0 {nsw*tref+tedge} {vdd})
rcode codes code 300
.subckt loopfilter vctrl
rlf vctrl c1 15.8k
c1 c1 0 17p
c2 vctrl 0 0.85p
* 1 Tohm only gives a released vctrl a dc solution
rdc vctrl 0 1T
.ends

xb1 vddf vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddf 0 bias
vmi iref irl 0
xirl irl irl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
vmn dn 0 {vdd/2}
xmn dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
vmp dp 0 {vdd/2}
xmp dp vbp vcons vcons sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
xf1 0 0 code vc_lo vc_t1 vc_mid vc_t2 vc_hi f1 vddf 0 vcforce
xlf1 f1 loopfilter

xb2 vddf b2n b2p b2i lo2 t12 mid2 t22 hi2 vddf 0 bias
xb2rl b2i b2i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
xf2 0 code 0 lo2 t12 mid2 t22 hi2 f2 vddf 0 vcforce
itlo 0 lo2 0
xlf2 f2 loopfilter

.subckt forcecase s2 s1 s0 vctrl vdd
xb vdd bn bp ir lo t1 mid t2 hi vdd 0 bias
xir ir ir 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
xf s2 s1 s0 lo t1 mid t2 hi vctrl vdd 0 vcforce
xlf vctrl loopfilter
.ends
xf3 0 code code f3 vddf forcecase
xf4 code 0 0 f4 vddf forcecase
xf5 code 0 code f5 vddf forcecase
itt1 0 xf3.t1 0
itmid 0 xf4.mid 0
itt2 0 xf5.t2 0
ithi 0 m_hi 0
.ic v(f1)={0.2222*vdd+0.9} v(xlf1.c1)={0.2222*vdd+0.9} v(f2)={0.3889*vdd+0.9} v(xlf2.c1)={0.3889*vdd+0.9}
.ic v(f3)={0.4722*vdd+0.9} v(xf3.xlf.c1)={0.4722*vdd+0.9} v(f4)={0.5556*vdd-0.9} v(xf4.xlf.c1)={0.5556*vdd-0.9}
.ic v(f5)={0.7222*vdd-0.9} v(xf5.xlf.c1)={0.7222*vdd-0.9}

* start-up: supply ramp from 0 V with en following it, then en low and high again
vdds vdds 0 pwl(0 0 {nramp*tref} {vdd})
vens ens 0 pwl(0 0 {nramp*tref} {vdd} {noff*tref} {vdd} {noff*tref+tedge} 0 {non*tref} 0 {non*tref+tedge} {vdd})
xs ens sbn sbp siref s_lo s_t1 s_mid s_t2 s_hi vdds 0 bias
vms siref sirl 0
xsrl sirl sirl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1

* monitor: one bias for the released switches and the comparators, its iref into the pump's diode; the
* compliance has a copy of its own with nothing on its taps, whose iref runs into a slow ramp: the comparators'
* hysteresis steps their taps' load by 30 nA, and the output resistance is read from 0.2 nA of iref
vddm vddm 0 {vdd}
xm vddm mbn mbp miref m_lo m_t1 m_mid m_t2 m_hi vddm 0 bias
xmirl miref miref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
vddc vddc 0 {vdd}
xc vddc cbn cbp ciref c_lo c_t1 c_mid c_t2 c_hi vddc 0 bias
vout ciref 0 pwl(0 {0.3*vdd} {nsw*tref} {0.3*vdd} {125*tref} {vdd})

* released switches: codes 0, 6 and 7 (altered between operating points), vctrl held by a source
vddl vddl 0 {vdd}
vlk lk 0 dc {0.4722*vdd} ac 1
vs2 ls2 0 0
vs1 ls1 0 0
vs0 ls0 0 0
xl ls2 ls1 ls0 m_lo m_t1 m_mid m_t2 m_hi lk vddl 0 vcforce

* comparators: vctrl ramps from dv below its tap to dv above in nup cycles, then down. The ramp sits behind
* the filter's 15.8k with its 0.85 pF on vctrl, so vctrl has the filter's impedance at the clock edges.
vref refs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tref/2-tedge} {tref})
rref1 refs ref1 300
rref2 refs ref2 300
vddmon vddmon 0 {vdd}
blo rlo0 0 v = v(m_lo) + dv*(time < tr0 ? -1 : (time < tr1 ? 2*(time-tr0)/tup - 1 : (time < tr2 ? 1 - 2*(time-tr1)/tup : -1)))
bhi rhi0 0 v = v(m_hi) + dv*(time < tr0 ? -1 : (time < tr1 ? 2*(time-tr0)/tup - 1 : (time < tr2 ? 1 - 2*(time-tr1)/tup : -1)))
vaclo rlo1 rlo0 dc 0 ac 1
vachi rhi1 rhi0 dc 0
rflo rlo1 rlo 15.8k
cflo rlo 0 0.85p
rfhi rhi1 rhi 15.8k
cfhi rhi 0 0.85p
xmlo rlo m_lo m_hi ref1 lolow lohigh vddmon 0 vcmon
xmhi rhi m_lo m_hi ref2 hilow hihigh vddmon 0 vcmon

* fine ramp: vctrl from dvf below the middle of each hysteresis band to dvf above in nfine cycles (0.32 mV a
* cycle), then down. The middles follow the dividers' ratios (73k over 961k of vc_lo; 73k over 1184k of
* vdd - vc_hi) less half of the 0.0014 vdd of hysteresis; behind the filter's 15.8k and 0.85 pF, as above
vreff reff 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tref/2-tedge} {tref})
rref3 reff ref3 300
rref4 reff ref4 300
* Their taps are the monitor copy's, through a buffer and the taps' thevenin resistance at tt (rth_lo, rth_hi),
* so that the monitor copy keeps the load of two comparators (a bias of their own cost 45 s a corner)
vddfm vddfm 0 {vdd}
efl fl0 0 m_lo 0 1
rfl fl0 f_lo 3.2k
efh fh0 0 m_hi 0 1
rfh fh0 f_hi 3.9k
.func framp() {time < tr0 ? -1 : (time < tf1 ? 2*(time-tr0)/tfup - 1 : (time < tf2 ? 1 - 2*(time-tf1)/tfup : -1))}
bflo flo0 0 v = v(f_lo)*(1 - 73/961) + 0.0007*v(vddfm) + dvf*framp()
bfhi fhi0 0 v = v(f_hi) + (v(vddfm) - v(f_hi))*73/1184 - 0.0007*v(vddfm) + dvf*framp()
rfflo flo0 flo 15.8k
cfflo flo 0 0.85p
rffhi fhi0 fhi 15.8k
cffhi fhi 0 0.85p
xfmlo flo f_lo f_hi ref3 flolow flohigh vddfm 0 vcmon
xfmhi fhi f_lo f_hi ref4 fhilow fhihigh vddfm 0 vcmon

.option method=trap
.control
set num_threads=1
set noaskquit
* measures write to /dev/null: only the echoed lines below are figures
* results that later analyses read or print live in the constants plot
let per = 20e-9
let t_edge = 100e-12
let t_del = 5e-9
let nstart = 4
let tstop = 125*per
let tmax = per/10
let v1 = 0
let v2 = 0
let v3 = 0
let vnom = 0
let inom = 0
let ratio0 = 0
let itest = 10e-6
let vlo0 = 0
let vt10 = 0
let vmid0 = 0
let vt20 = 0
let vhi0 = 0
let tap_err = 0
let rlow = 0
let rhigh = 0
let blow = 0
let bhigh = 0
let iref_ua = 0
let iref_err_pct = 0
let iref_pin_v = 0
let iref_low_ua = 0
let iref_high_ua = 0
let ratio_err = 0
let ibias_var = 0
let iref_rout_mohm = 0
let vcomp = -1
let vbn_ua = 0
let vbp_ua = 0
let vbn_v = 0
let vbp_v = 0
let vlf = 0
let vt1f = 0
let vmidf = 0
let vt2f = 0
let vhif = 0
let rth_lo_kohm = 0
let rth_t1_kohm = 0
let rth_mid_kohm = 0
let rth_t2_kohm = 0
let rth_hi_kohm = 0
let power_bias_uw = 0
let power_vcforce_uw = 0
let leak_off_na = 0
let load_vcforce_ff = 0
let load_vcmon_ff = 0

* nominal supply
op
let vnom = v(vddf)
let inom = i(vmi)
let ratio0 = inom/vnom
let iref_ua = inom*1e6
let iref_pin_v = v(iref)
let iref_err_pct = 100*(iref_ua/(10*vnom/1.8) - 1)
let vbn_ua = -i(vmn)*1e6
let vbp_ua = i(vmp)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let power_bias_uw = -i(vddm)*vnom*1e6
let power_vcforce_uw = -i(vddl)*vnom*1e6
let vlo0 = v(vc_lo)
let vt10 = v(vc_t1)
let vmid0 = v(vc_mid)
let vt20 = v(vc_t2)
let vhi0 = v(vc_hi)
let vlf = vlo0/vnom
let vt1f = vt10/vnom
let vmidf = vmid0/vnom
let vt2f = vt20/vnom
let vhif = vhi0/vnom
let e1 = abs(vlo0 - 0.2222222*vnom)
let e2 = abs(vt10 - 0.3888889*vnom)
let e3 = abs(vmid0 - 0.4722222*vnom)
let e4 = abs(vt20 - 0.5555556*vnom)
let e5 = abs(vhi0 - 0.7222222*vnom)
let tap_err = 1000*max(max(max(e1, e2), max(e3, e4)), e5)

* thevenin resistance: 10 uA into one tap of four other copies (the comparators' copy for vc_hi)
alter itlo dc = $&itest
alter itt1 dc = $&itest
alter itmid dc = $&itest
alter itt2 dc = $&itest
alter ithi dc = $&itest
op
let rth_lo_kohm = (v(lo2) - vlo0)/itest/1000
let rth_t1_kohm = (v(xf3.t1) - vt10)/itest/1000
let rth_mid_kohm = (v(xf4.mid) - vmid0)/itest/1000
let rth_t2_kohm = (v(xf5.t2) - vt20)/itest/1000
let rth_hi_kohm = (v(m_hi) - vhi0)/itest/1000
alter itlo dc = 0
alter itt1 dc = 0
alter itmid dc = 0
alter itt2 dc = 0
alter ithi dc = 0

* supply 5 % low and high (the consumer pfet's source follows)
let vs = 0.95*vnom
alter vddf dc = $&vs
alter vcons dc = $&vs
op
let vs = v(vddf)
let iref_low_ua = i(vmi)*1e6
let rlow = abs(100*(i(vmi)/vs/ratio0 - 1))
let blow = abs(100*(-i(vmn)*1e6/vbn_ua - 1))
let e1 = abs(v(vc_lo) - 0.2222222*vs)
let e2 = abs(v(vc_t1) - 0.3888889*vs)
let e3 = abs(v(vc_mid) - 0.4722222*vs)
let e4 = abs(v(vc_t2) - 0.5555556*vs)
let e5 = abs(v(vc_hi) - 0.7222222*vs)
let tap_err = max(tap_err, 1000*max(max(max(e1, e2), max(e3, e4)), e5))
let vs = 1.05*vnom
alter vddf dc = $&vs
alter vcons dc = $&vs
op
let vs = v(vddf)
let iref_high_ua = i(vmi)*1e6
let rhigh = abs(100*(i(vmi)/vs/ratio0 - 1))
let bhigh = abs(100*(-i(vmn)*1e6/vbn_ua - 1))
let e1 = abs(v(vc_lo) - 0.2222222*vs)
let e2 = abs(v(vc_t1) - 0.3888889*vs)
let e3 = abs(v(vc_mid) - 0.4722222*vs)
let e4 = abs(v(vc_t2) - 0.5555556*vs)
let e5 = abs(v(vc_hi) - 0.7222222*vs)
let tap_err = max(tap_err, 1000*max(max(max(e1, e2), max(e3, e4)), e5))
let ratio_err = max(rlow, rhigh)
let ibias_var = max(blow, bhigh)
alter vddf dc = $&vnom
alter vcons dc = $&vnom

* released leakage with vctrl at both ends of the window: code 0, then codes 6 and 7
let v1 = 0.2222*vnom
let v2 = 0.7222*vnom
alter vlk dc = $&v1
op
let leak_off_na = abs(i(vlk))*1e9
alter vlk dc = $&v2
op
let leak_off_na = max(leak_off_na, abs(i(vlk))*1e9)
alter vs2 dc = $&vnom
alter vs1 dc = $&vnom
op
let leak_off_na = max(leak_off_na, abs(i(vlk))*1e9)
alter vs0 dc = $&vnom
op
let leak_off_na = max(leak_off_na, abs(i(vlk))*1e9)
alter vs2 dc = 0
alter vs1 dc = 0
alter vs0 dc = 0
let v1 = 0.4722*vnom
alter vlk dc = $&v1

* load on vctrl: a released vcforce and a vcmon
* (the comparator's source sits behind the filter resistor, so its reading carries the 0.85 pF)
ac lin 1 100k 100k
let load_vcforce_ff = -imag(i(vlk))/(2*pi*1e5)*1e15
let load_vcmon_ff = abs(imag(i(vaclo)))/(2*pi*1e5)*1e15 - 850

* transient: start-up, forcing, comparators and kickback
tran 10p $&tstop 0 $&tmax

* start-up: iref within 1 % of the dc value, averaged over a window from 23 cycles after the ramp and from
* 31 after en rises (ss at -40 C settles in 24 and 33, its window average within 1 %); off while en is low
let es = abs(i(vms)/inom - 1)
let tramp = 40*per
let toff = 71*per
let ton = 86*per
let t1 = -1
let t2 = -1
meas tran t1 when es=0.01 cross=LAST from=0 to=$&toff > /dev/null
meas tran t2 when es=0.01 cross=LAST from=$&ton to=$&tstop > /dev/null
let ta = 63*per
let tb = 70*per
let ia1 = 0
meas tran ia1 avg i(vms) from=$&ta to=$&tb > /dev/null
let ta = 117*per
let tb = 125*per
let ia2 = 0
meas tran ia2 avg i(vms) from=$&ta to=$&tb > /dev/null
let ta = 77*per
let tb = 85*per
let ioff = 0
let irefoff = 1
meas tran ioff avg i(vdds) from=$&ta to=$&tb > /dev/null
meas tran irefoff avg i(vms) from=$&ta to=$&tb > /dev/null
let power_off_uw = -ioff*vnom*1e6
let ok1 = abs(ia1/inom - 1) lt 0.01
let ok2 = abs(ia2/inom - 1) lt 0.01
let ok3 = abs(irefoff) lt 10e-9
let startup_ok = ok1*ok2*ok3*(t1 gt 0)*(t2 gt 0)
let startup_ns = (t1 - tramp)*1e9
let en_start_ns = (t2 - ton)*1e9
let startup_kick_v = v(xs.y)[length(time)-1]

* iref compliance: the pin voltage at which iref has fallen 1 % below its value at the nominal pin
* voltage, and the output resistance around that voltage
let ipin = 0
let v3 = iref_pin_v
let v4 = iref_pin_v - 0.05
let v5 = iref_pin_v + 0.05
let t3 = 0
let t4 = 0
let t5 = 0
meas tran t3 when v(ciref)=$&v3 > /dev/null
meas tran t4 when v(ciref)=$&v4 > /dev/null
meas tran t5 when v(ciref)=$&v5 > /dev/null
let ia = 0
let ib = 0
meas tran ipin find i(vout) at=$&t3 > /dev/null
meas tran ia find i(vout) at=$&t4 > /dev/null
meas tran ib find i(vout) at=$&t5 > /dev/null
let ithr = 0.99*ipin
let tc = -1
meas tran tc when i(vout)=$&ithr cross=LAST > /dev/null
meas tran vcomp find v(ciref) at=$&tc > /dev/null
let iref_rout_mohm = 0.1/(ia - ib)/1e6

* forcing: vctrl within 5 mV of the tap's value at the end, when no current flows through the switch;
* 100 cycles allowed. Before the switch closes the tap is not undisturbed: vctrl starts 0.9 V away and
* the open switches leak into the taps (about 3 uA at ff, 1.71 V, 125 C with vctrl near vdd)
let tsw = 2*per
let tq = 1.5*per
let tend = 102*per
let force_settle = 0
let force_err = 0
let tap_dist = 0
let force_bad = 0
let p0 = 0
let pe = 0
let ve = 0
let ts = -1
meas tran p0 find v(vc_lo) at=$&tq > /dev/null
meas tran pe find v(vc_lo) at=$&tend > /dev/null
meas tran ve find v(f1) at=$&tend > /dev/null
let ef = abs(v(f1) - pe)
meas tran ts when ef=5m cross=LAST > /dev/null
let force_settle = max(force_settle, ts - tsw)
let force_err = max(force_err, abs(ve - pe))
let tap_dist = max(tap_dist, abs(pe - p0))
let force_bad = force_bad + (ts lt 0)
let ts = -1
meas tran p0 find v(t12) at=$&tq > /dev/null
meas tran pe find v(t12) at=$&tend > /dev/null
meas tran ve find v(f2) at=$&tend > /dev/null
let ef = abs(v(f2) - pe)
meas tran ts when ef=5m cross=LAST > /dev/null
let force_settle = max(force_settle, ts - tsw)
let force_err = max(force_err, abs(ve - pe))
let tap_dist = max(tap_dist, abs(pe - p0))
let force_bad = force_bad + (ts lt 0)
let ts = -1
meas tran p0 find v(xf3.mid) at=$&tq > /dev/null
meas tran pe find v(xf3.mid) at=$&tend > /dev/null
meas tran ve find v(f3) at=$&tend > /dev/null
let ef = abs(v(f3) - pe)
meas tran ts when ef=5m cross=LAST > /dev/null
let force_settle = max(force_settle, ts - tsw)
let force_err = max(force_err, abs(ve - pe))
let tap_dist = max(tap_dist, abs(pe - p0))
let force_bad = force_bad + (ts lt 0)
let ts = -1
meas tran p0 find v(xf4.t2) at=$&tq > /dev/null
meas tran pe find v(xf4.t2) at=$&tend > /dev/null
meas tran ve find v(f4) at=$&tend > /dev/null
let ef = abs(v(f4) - pe)
meas tran ts when ef=5m cross=LAST > /dev/null
let force_settle = max(force_settle, ts - tsw)
let force_err = max(force_err, abs(ve - pe))
let tap_dist = max(tap_dist, abs(pe - p0))
let force_bad = force_bad + (ts lt 0)
let ts = -1
meas tran p0 find v(xf5.hi) at=$&tq > /dev/null
meas tran pe find v(xf5.hi) at=$&tend > /dev/null
meas tran ve find v(f5) at=$&tend > /dev/null
let ef = abs(v(f5) - pe)
meas tran ts when ef=5m cross=LAST > /dev/null
let force_settle = max(force_settle, ts - tsw)
let force_err = max(force_err, abs(ve - pe))
let tap_dist = max(tap_dist, abs(pe - p0))
let force_bad = force_bad + (ts lt 0) + (force_err gt 5e-3)
let force_settle_ns = force_settle*1e9
let force_err_mv = force_err*1000
let tap_dist_mv = tap_dist*1000

* comparators: each output changes once up and once down. The switching point is vctrl at the
* strobe that flipped the output, less half a cycle of ramp (the strobe before did not flip it);
* its distance outside the window is below vc_lo for vc_low and above vc_hi for vc_high.
let vh = vnom/2
let rstep = 2*0.060/50
let ta = 3*per
let tb = 110*per
let c2lo = -1
let cllo = -2
let c2hi = -1
let clhi = -2
meas tran c2lo when v(lolow)=$&vh cross=2 from=$&ta > /dev/null
meas tran cllo when v(lolow)=$&vh cross=LAST from=$&ta > /dev/null
meas tran c2hi when v(hihigh)=$&vh cross=2 from=$&ta > /dev/null
meas tran clhi when v(hihigh)=$&vh cross=LAST from=$&ta > /dev/null
let twice = (abs(c2lo - cllo) lt 1e-12)*(abs(c2hi - clhi) lt 1e-12)
let cmp_err = 0
let cmp_delay = 0
let hyst = 0
let cmp_bad = 0
let va = 0
let vb = 0
let tx = -1
meas tran tx when v(lolow)=$&vh fall=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rlo) at=$&tsb > /dev/null
meas tran vb find v(m_lo) at=$&tsb > /dev/null
let eu = va - vb - rstep/2
let cmp_err = max(cmp_err, abs(eu))
let cmp_delay = max(cmp_delay, tx - tsb)
let cmp_bad = cmp_bad + (tx lt 0)
let tx = -1
meas tran tx when v(lolow)=$&vh rise=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rlo) at=$&tsb > /dev/null
meas tran vb find v(m_lo) at=$&tsb > /dev/null
let ed = va - vb + rstep/2
let cmp_err = max(cmp_err, abs(ed))
let cmp_delay = max(cmp_delay, tx - tsb)
let hyst = max(hyst, abs(eu - ed))
let cmp_bad = cmp_bad + (tx lt 0)
let out_lo = min(-eu, -ed)
let mean_lo = -(eu + ed)/2
let tx = -1
meas tran tx when v(hihigh)=$&vh rise=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rhi) at=$&tsb > /dev/null
meas tran vb find v(m_hi) at=$&tsb > /dev/null
let eu = va - vb - rstep/2
let cmp_err = max(cmp_err, abs(eu))
let cmp_delay = max(cmp_delay, tx - tsb)
let cmp_bad = cmp_bad + (tx lt 0)
let tx = -1
meas tran tx when v(hihigh)=$&vh fall=1 from=$&ta > /dev/null
let tsb = t_del + floor((tx - t_del)/per)*per + t_edge/2
meas tran va find v(rhi) at=$&tsb > /dev/null
meas tran vb find v(m_hi) at=$&tsb > /dev/null
let ed = va - vb + rstep/2
let cmp_err = max(cmp_err, abs(ed))
let cmp_delay = max(cmp_delay, tx - tsb)
let hyst = max(hyst, abs(eu - ed))
let cmp_bad = cmp_bad + (tx lt 0) + (twice eq 0)
let out_hi = min(eu, ed)
let mean_hi = (eu + ed)/2
let vcmon_outside_min_mv = min(out_lo, out_hi)*1000
let vcmon_lo_outside_mv = mean_lo*1000
let vcmon_hi_outside_mv = mean_hi*1000
let vcmon_hyst_mv = hyst*1000
let vcmon_delay_ns = cmp_delay*1e9
let ta = 10*per
let imon = 0
meas tran imon avg i(vddmon) from=$&ta to=$&tstop > /dev/null
let power_vcmon_uw = -imon*vnom*1e6/2

* kickback: vctrl less the ramp behind the filter resistor; within each half of the ramp the lag is
* constant, so the peak-to-peak is the kick alone
let kl = v(rlo) - v(rlo1)
let kh = v(rhi) - v(rhi1)
let vcmon_kick_mv = 0
let ta = (nstart + 4)*per
let tb = (nstart + 48)*per
foreach w 1 2
  let ka = 0
  let kb = 0
  meas tran ka max kl from=$&ta to=$&tb > /dev/null
  meas tran kb min kl from=$&ta to=$&tb > /dev/null
  let vcmon_kick_mv = max(vcmon_kick_mv, (ka - kb)*1000)
  meas tran ka max kh from=$&ta to=$&tb > /dev/null
  meas tran kb min kh from=$&ta to=$&tb > /dev/null
  let vcmon_kick_mv = max(vcmon_kick_mv, (ka - kb)*1000)
  let ta = ta + 50*per
  let tb = tb + 50*per
end

* fine ramp: changes of vc_low and of vc_high from cycle 3 on, counted between time points; each must be 2
let ta = 3*per
let fine_lo = 0
let fine_hi = 0
let nn = length(time)
let i1 = nn - 1
let i2 = nn - 2
let tk = time[1,i1]
let sf = v(flolow) gt vh
let df = abs(sf[1,i1] - sf[0,i2])*(tk gt ta)
let fine_lo = floor(mean(df)*length(df) + 0.5)
let sf = v(fhihigh) gt vh
let df = abs(sf[1,i1] - sf[0,i2])*(tk gt ta)
let fine_hi = floor(mean(df)*length(df) + 0.5)
* the worse of the two: the count farther from 2, the larger on a tie
let vcmon_fine_changes = fine_lo
if abs(fine_hi - 2) ge abs(fine_lo - 2)
  let vcmon_fine_changes = fine_hi
end
if abs(fine_hi - 2) eq abs(fine_lo - 2)
  let vcmon_fine_changes = max(fine_lo, fine_hi)
end

let power_uw = power_bias_uw + power_vcforce_uw + power_vcmon_uw

* figures
echo "iref_ua = $&iref_ua"
echo "iref_err_pct = $&iref_err_pct"
echo "iref_pin_v = $&iref_pin_v"
echo "iref_low_ua = $&iref_low_ua"
echo "iref_high_ua = $&iref_high_ua"
echo "iref_ratio_err_pct = $&ratio_err"
echo "iref_rout_mohm = $&iref_rout_mohm"
if tc gt 0
  echo "iref_compliance_v = $&vcomp"
else
  echo "error: iref compliance not found"
end
echo "vbn_ua = $&vbn_ua"
echo "vbp_ua = $&vbp_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "unit_supply_pct = $&ibias_var"
echo "vc_lo_frac = $&vlf"
echo "vc_t1_frac = $&vt1f"
echo "vc_mid_frac = $&vmidf"
echo "vc_t2_frac = $&vt2f"
echo "vc_hi_frac = $&vhif"
echo "tap_err_max_mv = $&tap_err"
echo "rth_lo_kohm = $&rth_lo_kohm"
echo "rth_t1_kohm = $&rth_t1_kohm"
echo "rth_mid_kohm = $&rth_mid_kohm"
echo "rth_t2_kohm = $&rth_t2_kohm"
echo "rth_hi_kohm = $&rth_hi_kohm"
if (t1 gt 0) & (t2 gt 0)
  echo "startup_ok = $&startup_ok"
  echo "startup_ns = $&startup_ns"
  echo "en_start_ns = $&en_start_ns"
else
  echo "error: iref never settled after the supply ramp or after en"
end
echo "startup_kick_v = $&startup_kick_v"
echo "power_off_uw = $&power_off_uw"
if force_bad eq 0
  echo "force_settle_ns = $&force_settle_ns"
  echo "force_err_mv = $&force_err_mv"
  echo "force_tap_dist_mv = $&tap_dist_mv"
else
  echo "error: a forced vctrl did not settle within 5 mV of its tap"
end
echo "leak_off_na = $&leak_off_na"
echo "load_vcforce_ff = $&load_vcforce_ff"
echo "load_vcmon_ff = $&load_vcmon_ff"
if cmp_bad eq 0
  echo "vcmon_outside_min_mv = $&vcmon_outside_min_mv"
  echo "vcmon_lo_outside_mv = $&vcmon_lo_outside_mv"
  echo "vcmon_hi_outside_mv = $&vcmon_hi_outside_mv"
  echo "vcmon_hyst_mv = $&vcmon_hyst_mv"
  echo "vcmon_delay_ns = $&vcmon_delay_ns"
else
  echo "error: a comparator output did not change exactly once each way"
end
echo "vcmon_kick_mv = $&vcmon_kick_mv"
echo "vcmon_fine_changes_lo = $&fine_lo"
echo "vcmon_fine_changes_hi = $&fine_hi"
echo "vcmon_fine_changes = $&vcmon_fine_changes"
echo "power_bias_uw = $&power_bias_uw"
echo "power_vcforce_uw = $&power_vcforce_uw"
echo "power_vcmon_uw = $&power_vcmon_uw"
echo "power_uw = $&power_uw"
.endc
.end
