MAPID vco bench: f(vctrl) of the 8 bands over the control window, bounded maximum, K_VCO and power at 1.1 GHz
* DUT: vco_v2i + vco_ring, biased by the bias block's vbp (bias on its own supply, its iref into a 2/1 nfet
* diode as in the pump). out1 and out2 carry 5 fF each, the input load assumed for outbuf and divbuf; ictl
* and vctrl carry 5 fF of wire between the leaves.
* vctrl comes from a source through 1 kohm at the ladder taps vc_lo, vc_t1, vc_mid, vc_t2 and vc_hi as the
* bias block gives them at this corner's supply (read from its operating point), and at the midpoints of
* vc_lo-vc_t1 and vc_t2-vc_hi (0.55 / 1.15 V at 1.8 V) for the slope.
* Each point is its own transient from the operating point: ns cycles of settling, then nc cycles counted
* at the mid-swing crossings of out2; run length and step follow from a frequency estimate (the band's
* previous point, which lies below; 250 MHz for the first, and never under 200 MHz, so a slow fault still
* counts), >= 60 steps a cycle, and a step of at most 27.8 ps.
* Figures: fmin_mhz (band 0 at vc_lo), fmax_mhz (band 7 at vc_hi), overlap_min_mhz (least
* f_b(vc_hi) - f_b+1(vc_lo)), fbound_mhz (band 7 with vctrl at vdd), kvco_mhz_per_v (slope at 1100 MHz in
* the band whose vc_mid frequency is nearest 1100 MHz, the band search's choice, from +-25 mV about the
* interpolated point), power_mw (vco_v2i + vco_ring at that point), kvco_slope_ratio_pct (worst band's
* largest over least local slope across 0.55-1.15 V, x100), and the swing and 20-80 % edges of out2 there.

.param vcf=0.4722 bb2=0 bb1=0 bb0=0

vsup vdd 0 {vdd}
vbsup vddb 0 {vdd}
ven en 0 {vdd}
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddb 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vvc vcs 0 {vcf*vdd}
rvc vcs vctrl 1k
vb2 b2s 0 {bb2*vdd}
vb1 b1s 0 {bb1*vdd}
vb0 b0s 0 {bb0*vdd}
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100

xvi vctrl ictl vbp vdd 0 vco_v2i
xring ictl band2 band1 band0 out1 out2 out3 vdd 0 vco_ring
cbuf1 out1 0 5f
cbuf2 out2 0 5f
cwi ictl 0 5f
cwv vctrl 0 5f

.ic v(out1)=0
.option method=trap

.control
set num_threads=1
set ns = 8
set nc = 16
set n2 = 24
let ns = 8
let nc = 16
let np = 7
let vf = vector(7)
let vf[0] = 0.2222
let vf[1] = 0.3056
let vf[2] = 0.3889
let vf[3] = 0.4722
let vf[4] = 0.5556
let vf[5] = 0.6389
let vf[6] = 0.7222
let fr = vector(56)*0
let pw = vector(56)*0
let ok = 1
let fest = 250e6
let vsupply = 0

* the window: the ladder's taps at this supply
op
let tap_lo = v(vc_lo)/v(vddb)
let tap_t1 = v(vc_t1)/v(vddb)
let tap_mid = v(vc_mid)/v(vddb)
let tap_t2 = v(vc_t2)/v(vddb)
let tap_hi = v(vc_hi)/v(vddb)
setplot const
let vf[0] = op1.tap_lo
let vf[2] = op1.tap_t1
let vf[3] = op1.tap_mid
let vf[4] = op1.tap_t2
let vf[6] = op1.tap_hi
let vf[1] = 0.5*(vf[0] + vf[2])
let vf[5] = 0.5*(vf[4] + vf[6])
echo "window as share of vdd: $&vf"
* one point: band bits bb2..bb0, vcf and fest set; leaves fx, px, swx, trx, tfx, vrx
set respl = $curplot

foreach b 0 1 2 3 4 5 6 7
  let bi = $b
  let b2 = floor(bi/4)
  let b1 = floor((bi - 4*b2)/2)
  let b0 = bi - 4*b2 - 2*b1
  alterparam bb2 = $&b2
  alterparam bb1 = $&b1
  alterparam bb0 = $&b0
  if bi > 0
    let fest = fr[np*(bi-1)]*1e6
  end
  let i = 0
  while i < np
    let x = vf[i]
    alterparam vcf = $&x
    reset
    if fest < 200e6
      let fest = 200e6
    end
    let tstop = (ns+nc+3)/fest
    let tmax = 1/(60*1.5*fest)
    if tmax > 27.8e-12
      let tmax = 27.8e-12
    end
    tran $&tmax $&tstop 0 $&tmax
    set tp = $curplot
    let th = 0.5*mean(v(ictl))
    let ta = -1
    let tb = -1
    let okx = 1
    meas tran ta when v(out2)=$&th rise=$ns > /dev/null
    meas tran tb when v(out2)=$&th rise=$n2 > /dev/null
    if (ta < 0) | (tb < 0)
      echo "error: band $b: fewer than $n2 rising edges"
      let okx = 0
      let fx = 0
      let px = 0
    else
      let fx = $nc/(tb-ta)
      meas tran isup avg i(vsup) from=$&ta to=$&tb > /dev/null
      let px = -isup*v(vdd)[0]
    end
    let vsx = v(vdd)[0]
    setplot $respl
    let vsupply = {$tp}.vsx
    let k = np*bi + i
    let fr[k] = {$tp}.fx/1e6
    let pw[k] = {$tp}.px*1e3
    let fest = fr[k]*1e6
    let ok = ok*{$tp}.okx
    destroy $tp
    let i = i + 1
  end
end

* bounded maximum: band 7, vctrl at vdd
alterparam bb2 = 1
alterparam bb1 = 1
alterparam bb0 = 1
alterparam vcf = 1.0
reset
let fest = fr[55]*1e6
if fest < 200e6
  let fest = 200e6
end
let tstop = (ns+nc+3)/fest
let tmax = 1/(60*1.5*fest)
if tmax > 27.8e-12
  let tmax = 27.8e-12
end
tran $&tmax $&tstop 0 $&tmax
set tp = $curplot
let th = 0.5*mean(v(ictl))
let ta = -1
let tb = -1
meas tran ta when v(out2)=$&th rise=$ns > /dev/null
meas tran tb when v(out2)=$&th rise=$n2 > /dev/null
let fb = 0
if (ta > 0) & (tb > 0)
  let fb = $nc/(tb-ta)/1e6
end
setplot $respl
let fbound = {$tp}.fb
destroy $tp
if fbound <= 0
  let ok = 0
end

* the band search's choice for 1100 MHz: nearest at vc_mid (index 3)
let fmin = fr[0]
let fmax = fr[55]
let ovl = 1e9
let bsel = -1
let dbest = 1e9
let bi = 0
while bi < 8
  let d = abs(fr[np*bi+3] - 1100)
  if d < dbest
    let dbest = d
    let bsel = bi
  end
  if bi < 7
    let o = fr[np*bi+6] - fr[np*(bi+1)]
    if o < ovl
      let ovl = o
    end
  end
  let bi = bi + 1
end

* worst local-slope ratio over 0.55-1.15 V (points 1..5)
let kr = 0
let bi = 0
while bi < 8
  let smax = 0
  let smin = 1e9
  let i = 1
  while i < 5
    let s = (fr[np*bi+i+1] - fr[np*bi+i])/(vf[i+1] - vf[i])
    if s > smax
      let smax = s
    end
    if s < smin
      let smin = s
    end
    let i = i + 1
  end
  if smin > 0
    if smax/smin > kr
      let kr = smax/smin
    end
  else
    let kr = 1e9
  end
  let bi = bi + 1
end

* the vctrl of 1100 MHz in the chosen band, interpolated; K from +-25 mV about it
let v11 = -1
let i = 0
while i < np - 1
  let fa = fr[np*bsel+i]
  let fc = fr[np*bsel+i+1]
  if (fa <= 1100) & (fc >= 1100)
    let v11 = (vf[i] + (1100 - fa)/(fc - fa)*(vf[i+1] - vf[i]))*vsupply
  end
  let i = i + 1
end
let kvco = 0
let pk = 0
if v11 > 0
  let b2 = floor(bsel/4)
  let b1 = floor((bsel - 4*b2)/2)
  let b0 = bsel - 4*b2 - 2*b1
  alterparam bb2 = $&b2
  alterparam bb1 = $&b1
  alterparam bb0 = $&b0
  let fk = vector(2)
  let pkk = vector(2)
  let sw = 0
  let tr = 0
  let tf = 0
  let vr = 0
  let j = 0
  while j < 2
    let x = (v11 + (2*j - 1)*0.025)/vsupply
    alterparam vcf = $&x
    reset
    let fest = 1000e6
    let tstop = (ns+nc+3)/fest
    let tmax = 1/(60*1.5*fest)
    tran $&tmax $&tstop 0 $&tmax
    set tp = $curplot
    let th = 0.5*mean(v(ictl))
    let ta = -1
    let tb = -1
    meas tran ta when v(out2)=$&th rise=$ns > /dev/null
    meas tran tb when v(out2)=$&th rise=$n2 > /dev/null
    let fx = 0
    let px = 0
    if (ta > 0) & (tb > 0)
      let fx = $nc/(tb-ta)/1e6
      meas tran isup avg i(vsup) from=$&ta to=$&tb > /dev/null
      let px = -isup*v(vdd)[0]*1e3
      meas tran vhi max v(out2) from=$&ta to=$&tb > /dev/null
      meas tran vlo min v(out2) from=$&ta to=$&tb > /dev/null
      let v20 = vlo + 0.2*(vhi - vlo)
      let v80 = vlo + 0.8*(vhi - vlo)
      let tdr = ta + 0.5*(tb - ta)/$nc
      meas tran trx trig v(out2) val=$&v20 td=$&tdr rise=1 targ v(out2) val=$&v80 td=$&tdr rise=1 > /dev/null
      meas tran tfx trig v(out2) val=$&v80 td=$&ta fall=1 targ v(out2) val=$&v20 td=$&ta fall=1 > /dev/null
      let swx = vhi - vlo
      meas tran vrx avg v(ictl) from=$&ta to=$&tb > /dev/null
    else
      let swx = 0
      let trx = 0
      let tfx = 0
      let vrx = 0
    end
    setplot $respl
    let fk[j] = {$tp}.fx
    let pkk[j] = {$tp}.px
    let sw = sw + {$tp}.swx/2
    let tr = tr + {$tp}.trx/2
    let tf = tf + {$tp}.tfx/2
    let vr = vr + {$tp}.vrx/2
    destroy $tp
    let j = j + 1
  end
  if (fk[0] > 0) & (fk[1] > 0)
    let kvco = (fk[1] - fk[0])/0.05
    let pk = (pkk[0] + pkk[1])/2
  end
end
let okk = 1
if kvco <= 0
  echo "no 1100 MHz point inside the window of band $&bsel: no kvco, power or edge figures"
  let okk = 0
end

* tuning table (no '=' on these lines: they are not figures)
echo "tuning, MHz; vctrl as fractions of vdd: 0.2222 0.3056 0.3889 0.4722 0.5556 0.6389 0.7222"
let bi = 0
while bi < 8
  let k = np*bi
  let t0 = fr[k]
  let t1 = fr[k+1]
  let t2 = fr[k+2]
  let t3 = fr[k+3]
  let t4 = fr[k+4]
  let t5 = fr[k+5]
  let t6 = fr[k+6]
  echo "band $&bi: $&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6"
  let bi = bi + 1
end
let p0 = pw[0]
let p3 = pw[3]
let p6 = pw[6]
echo "power, mW, band 0 at vc_lo vc_mid vc_hi: $&p0 $&p3 $&p6"
let vsel = v11
echo "1100 MHz: band $&bsel at vctrl $&vsel V"

if ok > 0
  let krp = kr*100
  let fbr = fbound/fmax*100
  let swmv = sw*1000
  let trps = tr*1e12
  let tfps = tf*1e12
  let vrmv = vr*1000
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "overlap_min_mhz = $&ovl"
  echo "fbound_mhz = $&fbound"
  echo "fbound_ratio_pct = $&fbr"
  echo "kvco_slope_ratio_pct = $&krp"
  if okk > 0
    echo "kvco_mhz_per_v = $&kvco"
    echo "power_mw = $&pk"
    echo "swing_out2_mv = $&swmv"
    echo "rise_out2_ps = $&trps"
    echo "fall_out2_ps = $&tfps"
    echo "ring_supply_mv = $&vrmv"
  end
else
  echo "error: a measurement failed; no figures"
end
.endc
.end
