MAPID oscillator settling from its operating point: output frequency of each 20 ns window, vctrl held
* DUT: vco_v2i + vco_ring, biased by the bias block's vbp (bias on its own supply, its iref into a 2/1 nfet
* diode as in the vco bench), ring1 -> outbuf -> clkout (100 fF), ring2 -> divbuf -> prescaler23 (its mode
* input static low) as in pll/mapid_core.sp, with the core's 2 fF wire loads.
* Run as the vco bench is: the corner's header and the cells netlist go before this text. vctrl comes
* from a source through 1 kohm (the pump off, the filter holding it); the band bits through 100 ohm.
* The case: band bsel at vctrl vcv (V). ss_hot: band 7 at 0.8536 V, the transistor loop's lock point;
* tt: band 6 at 0.7593 V, the vco bench's 1100 MHz point. Edit the .param line for the case.
* The transient starts at the operating point (ring1 kicked to 0 V) and runs nw windows of 20 ns with a
* step of at most 2 ps (>= 450 steps a cycle). Each window's frequency is the least-squares slope of the
* rising vdd/2 crossings of clkout that fall in it, over their index; the drift of a window is its
* frequency less the previous one's.
* Printed: each window's frequency (MHz), drift (kHz) and the 4C bank plate's mean (bp12, off in bands
* 4-7). Figures: drift_max_khz (largest |drift| of windows 3-11, counted from 0), bp_last_mv and
* ring_supply_mv (the last window's means of bp12 and ictl).

.param bsel=7 vcv=0.8536
.param bb2='floor(bsel/4)' bb1='floor((bsel-4*floor(bsel/4))/2)' bb0='bsel-2*floor(bsel/2)'

vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
ven en 0 {vdd}
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddb 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vvc vcs 0 {vcv}
rvc vcs vctrl 1k
vb2 b2s 0 {bb2*vdd}
vb1 b1s 0 {bb1*vdd}
vb0 b0s 0 {bb0*vdd}
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100
vmc mcs 0 0
rmc mcs mc 1k

xvi vctrl ictl vbp vdd 0 vco_v2i
xring ictl band2 band1 band0 ring1 ring2 ring3 vdd 0 vco_ring
xout ring1 clkout vdd 0 outbuf
xdb ring2 clk vdd 0 divbuf
xpre clk mc pclk vdd 0 prescaler23
cload clkout 0 100f
cw_ring1 ring1 0 2f
cw_ring2 ring2 0 2f
cw_ictl ictl 0 2f
cw_vctrl vctrl 0 5f
cw_clk clk 0 2f
cw_mc mc 0 2f
cw_pclk pclk 0 5f

.ic v(ring1)=0
.option method=trap

.control
set num_threads=1
let nw = 12
let tw = 20e-9
let tmax = 2e-12
let tstop = nw*tw
save v(vdd) v(clkout) v(ictl) v(xring.bp10) v(xring.bp11) v(xring.bp12)
tran $&tmax $&tstop 0 $&tmax
let th = v(vdd)[0]/2
* every rising crossing, in order, until none is left
let tc = vector(400)*0
let n = 0
let k = 1
let more = 1
while more > 0
  let tx = -1
  meas tran tx when v(clkout)=$&th rise=$&k > /dev/null
  if tx > 0
    let tc[n] = tx
    let n = n + 1
    let k = k + 1
    if n >= 400
      let more = 0
    end
  else
    let more = 0
  end
end
let fw = vector(nw)*0
let ok = 1
let w = 0
while w < nw
  let t0 = w*tw
  let t1 = (w+1)*tw
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let m = 0
  let i = 0
  while i < n
    if (tc[i] >= t0) & (tc[i] < t1)
      let sx = sx + i
      let sy = sy + tc[i]
      let sxx = sxx + i*i
      let sxy = sxy + i*tc[i]
      let m = m + 1
    end
    let i = i + 1
  end
  if m >= 8
    let slope = (m*sxy - sx*sy)/(m*sxx - sx*sx)
    let fw[w] = 1e-6/slope
  else
    echo "error: window $&w holds $&m rising edges"
    let ok = 0
  end
  let w = w + 1
end
let dmax = 0
let w = 3
while w < nw
  let d = abs(fw[w] - fw[w-1])*1e3
  if d > dmax
    let dmax = d
  end
  let w = w + 1
end
let t0 = (nw-1)*tw
meas tran bpm avg v(xring.bp12) from=$&t0 to=$&tstop > /dev/null
meas tran vrm avg v(ictl) from=$&t0 to=$&tstop > /dev/null
if ok > 0
  let w = 0
  while w < nw
    let fx = fw[w]
    if w > 0
      let dx = (fw[w] - fw[w-1])*1e3
    else
      let dx = 0
    end
    let ta = w*tw
    let tb = (w+1)*tw
    meas tran bpw avg v(xring.bp12) from=$&ta to=$&tb > /dev/null
    let bpwmv = bpw*1000
    echo "window $&w: $&fx MHz, drift $&dx kHz, bp12 $&bpwmv mV"
    let w = w + 1
  end
  let bpmv = bpm*1000
  let vrmv = vrm*1000
  echo "drift_max_khz = $&dmax"
  echo "bp_last_mv = $&bpmv"
  echo "ring_supply_mv = $&vrmv"
else
  echo "error: a measurement failed; no figures"
end
.endc
.end
