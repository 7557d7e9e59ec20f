MAPID V-I settling: from the bias enable to the oscillator's current within 0.5 % of its final value
* DUT: bias + vco_v2i as in the vco bench (bias on its own supply, iref into a 2/1 nfet diode), vctrl at the
* vc_mid tap through 1 kohm. en rises after 100 ns with a 100 ps edge through 1 kohm.
* The ring is represented by its supply node held at 1.2 V (the ring sits at 1.13-1.24 V at 1.1 GHz over the
* corners), because 200 us of a 1 GHz ring is 12 M steps. The V-I output is a current: 1.2-2 % apart between
* 1.1 and 1.3 V, a level that the filter's time constant, and so the settling time, does not depend on.
* The ring's frequency follows this current with an exponent of 0.6-0.7 (vco bench), so the time to 0.5 % of
* current bounds the time to 0.5 % of frequency from above.
* Final value: the operating point with en high. Settled: the last crossing of either edge of the +-0.5 % band.
* Known answer: a 10 us RC step in the same run must read 10 us * ln(200) = 52.98 us to 1 %.

.param vcf=0.4722

vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
ven ens 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
ren ens en 1k
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddb 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vvc vcs 0 {vcf*vdd}
rvc vcs vctrl 1k
xvi vctrl ictl vbp vdd 0 vco_v2i
cwi ictl 0 5f
cwv vctrl 0 5f
vring ictl 0 1.2

* known answer
vka kas 0 dc 1 pwl(0 0 100n 0 100.1n 1)
rka kas ka 1meg
cka ka 0 10p

.option method=trap

.control
set num_threads=1
op
set opl = $curplot
setplot const
let ifinal = {$opl}.vring#branch
let kfinal = {$opl}.v(ka)
tran 20n 400u 0 20n

let ok = 1
let tena = 100.1e-9
if ifinal <= 0
  echo "error: no current into the ring node (en high)"
  let ok = 0
end
let dev = abs(i(vring)/ifinal - 1)
let tset = -1
meas tran tset when dev=0.005 cross=LAST > /dev/null
if dev[length(dev)-1] > 0.005
  echo "error: current not within 0.5 % at the end of the run"
  let ok = 0
end
if tset < tena
  echo "error: no crossing of the 0.5 % band"
  let ok = 0
end

let kdev = abs(v(ka)/kfinal - 1)
let kset = -1
meas tran kset when kdev=0.005 cross=LAST > /dev/null
let kus = (kset - tena)*1e6
if abs(kus - 52.983) > 0.53
  echo "error: known-answer settling reads $&kus us, not 52.98 us"
  let ok = 0
end

if ok > 0
  let sus = (tset - tena)*1e6
  let ima = ifinal*1e3
  echo "known_answer_settle_us = $&kus"
  echo "ictl_final_ma = $&ima"
  echo "settle_us = $&sus"
else
  echo "error: a measurement failed; no figures"
end
.endc
.end
