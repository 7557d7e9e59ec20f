MAPID buffer bench: ring node out1 -> outbuf -> clkout (100 fF); duty over the range, power at 1.1 GHz
* DUT: outbuf, driven by the real oscillator (vco_v2i + vco_ring) at band 0 (lowest), band 4 (middle) and
* band 7 (highest), vctrl at the middle of the window (0.4722 vdd, the vc_mid tap) through 1 kohm.
* vbias is a test fixture until the bias block is used here: 10 uA into a diode-connected pfet_01v8 4/1
* at vdd (the bias block's vbp). Loads: ring1 and ring2 carry 2 fF of wire (as in pll/mapid_core.sp),
* ring2 also 5 fF for the divider buffer's input; clkout carries the 100 fF CLKOUT load.
* Each band is its own transient from the operating point (ring1 started at 0 V): ns cycles of settling
* (oscillator start and the ac coupling), then duty at the vdd/2 crossings of clkout over nm whole
* cycles, checked to agree between the two halves of the window. Run length from a low frequency
* estimate of the band (0.7 x typical), step from a high one (>= 50 steps a cycle).
* At tt, 20 cycles of settling put the duty within 0.003 % of 30, and 50 steps a cycle within 0.06 % of
* 200 (100 gave 0.014 %).
* Figures: duty_b{0,4,7}_pct, f_b{0,4,7}_mhz, duty_min_pct, duty_max_pct, and power_mw of outbuf (its
* own supply, the 100 fF load included) at 1100 MHz, linear in frequency between the two bands about it.

.param bb2=0 bb1=0 bb0=0

vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}
vfix vddx 0 {vdd}
ifix vbp 0 10u
xfix vbp vbp vddx vddx sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

vvc vcs 0 {0.4722*vdd}
rvc vcs vctrl 1k
vb2 b2s 0 {bb2*vdd}
vb1 b1s 0 {bb1*vdd}
vb0 b0s 0 {bb0*vdd}
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100

xvi vctrl ictl vbp vdd 0 vco_v2i
xring ictl band2 band1 band0 ring1 ring2 ring3 vdd 0 vco_ring
xdut ring1 clkout vddb 0 outbuf
cload clkout 0 100f
cw_ring1 ring1 0 2f
cw_ring2 ring2 0 2f
cdiv ring2 0 5f
cw_ictl ictl 0 5f
cw_vctrl vctrl 0 5f

.ic v(ring1)=0
.option method=trap

.control
set num_threads=1
let ns = 20
let nm = 10
let ok = 1
let dmin = 100
let dmax = 0
let bands = vector(3)
let bands[1] = 4
let bands[2] = 7
* typical frequency of each band at vc_mid (MHz), for run length and step only
let ftyp = vector(3)
let ftyp[0] = 600
let ftyp[1] = 900
let ftyp[2] = 1280
let fb = vector(3)
let pb = vector(3)
set respl = $curplot
let i = 0
while i < 3
  let bi = bands[i]
  let b2 = floor(bi/4)
  let b1 = floor((bi - 4*b2)/2)
  let b0 = bi - 4*b2 - 2*b1
  alterparam bb2 = $&b2
  alterparam bb1 = $&b1
  alterparam bb0 = $&b0
  reset
  let tstop = (ns+nm+4)/(0.7*ftyp[i]*1e6)
  let tmax = 1/(50*1.3*ftyp[i]*1e6)
  tran $&tmax $&tstop 0 $&tmax
  set tp = $curplot
  let th = v(vddb)[0]/2
  let okx = 1
  let ta = -1
  meas tran ta when v(clkout)=$&th rise=$&ns > /dev/null
  if ta < 0
    let okx = 0
  end
  let tc = ta
  let tmid = ta
  let hi1 = 0
  let hi2 = 0
  let j = 0
  while (j < nm) & (okx = 1)
    let tf = -1
    let tr = -1
    meas tran tf when v(clkout)=$&th fall=1 td=$&tc > /dev/null
    meas tran tr when v(clkout)=$&th rise=1 td=$&tf > /dev/null
    if (tf <= tc) | (tr <= tf)
      let okx = 0
    else
      if j < nm/2
        let hi1 = hi1 + tf - tc
        let tmid = tr
      else
        let hi2 = hi2 + tf - tc
      end
      let tc = tr
    end
    let j = j + 1
  end
  let dx = 0
  let fx = 0
  let px = 0
  let drift = 0
  if okx = 1
    let dx = 100*(hi1+hi2)/(tc-ta)
    let drift = abs(100*hi2/(tc-tmid) - 100*hi1/(tmid-ta))
    let fx = nm/(tc-ta)
    let ib = -i(vbuf)
    meas tran iavg avg ib from=$&ta to=$&tc > /dev/null
    let px = iavg*v(vddb)[0]
  end
  setplot $respl
  let okb = {$tp}.okx
  let dr = {$tp}.drift
  if okb = 0
    echo "error: band $&bi: clkout has fewer than ns+nm whole cycles"
    let ok = 0
  end
  if dr > 0.2
    echo "error: band $&bi: duty still moving after $&ns cycles"
    let ok = 0
  end
  let d = {$tp}.dx
  let fb[i] = {$tp}.fx
  let pb[i] = {$tp}.px
  destroy $tp
  if ok = 0
    break
  end
  let fmhz = fb[i]/1e6
  echo "duty_b{$&bi}_pct = $&d"
  echo "f_b{$&bi}_mhz = $&fmhz"
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  let i = i + 1
end
if ok = 1
  echo "duty_min_pct = $&dmin"
  echo "duty_max_pct = $&dmax"
  * power at 1100 MHz: linear between the two measured bands about it
  let i = 0
  while i < 2
    if (fb[i] <= 1100e6) & (fb[i+1] >= 1100e6)
      let p11 = 1e3*(pb[i] + (1100e6 - fb[i])*(pb[i+1] - pb[i])/(fb[i+1] - fb[i]))
      echo "power_mw = $&p11"
    end
    let i = i + 1
  end
end
.endc
.end
