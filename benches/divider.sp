* divider bench: divbuf + prescaler23 + pcounter from a ring-like source; N, speed, power, a code change (DR-9)
*
* Drive: a pulse of 0..1.3 V with 90 ps edges through 1 kohm into 20 fF (the drawn wiring at the ring's out2 tap),
* which gives the ring's 110-150 ps edges at 1.1 GHz. The leaves are wired as in pll/divider.sp, each on its own
* supply for the power split; fb carries the PFD's fb input and the logic's counter (15 fF). The codes come from
* sources through 1 kohm with 100 ps edges; on a code change the five pins move 10 ps apart (p3 first, s last).
*
* Runs (f, N, start state of the counter, set by .ic on its flop outputs qb3..qb0 and tcb; the prescaler starts
* as the DC solution leaves it). The first fb period after the start settles, the next three are counted:
*   1.1 GHz N = 14 from q = 2 with tc high (tc high off the reload state), N = 22 from q = 0 (wraps through 15):
*     every counted period must equal N; N = 22 also gives power, fb delay and input load
*   1.1 GHz N = 15 from q = 2: counted periods give ratio_n15, and its 5th fb rise times the change run
*   1.1 GHz N = 15 -> 16 (P 0111 -> 1000, S 1 -> 0), same start: the pins move 10 ns after the 5th fb rise, as
*     the logic moves them on the falling REF edge in lock (DR-9). Periods 2-7 must each be 15 or 16
*     (mixed_loads counts the others) and the last two 16 (code_taken)
*   1.1 x the ring's bounded maximum, N = 22 from q = 15 with tc high, N = 14 from q = 1 with tc high (the reload
*     state): bound_count_ok is 1 when both count right (DR-7)
* The bounded maximum is measured first, as the vco bench does: bias, vco_v2i and vco_ring on their own supply,
* band 7, vctrl at vdd through 1 kohm, out2 counted over 16 cycles after 8. The ring's supply is 0 V in the
* divider's runs and the divider's in the ring's run.
* Periods are counted in input edges: the source's rising edges (at td0 + k/fin) between two fb rising edges,
* and each period must also be that count of input periods to 0.1 of one (a clean, fixed-delay edge).

.param fin=1.1e9 vsw=1.3 trr=90p nold=22 nnew=22 tchg=1 iq=0 it=0 ringon=0
.param tp={1/fin} td0=0.2n tsk=10p tpin=100p
.param po={floor(nold/2)} so={nold-2*floor(nold/2)}
.param pn={floor(nnew/2)} sn={nnew-2*floor(nnew/2)}
.param b3o={floor(po/8)} b2o={floor(po/4)-2*floor(po/8)} b1o={floor(po/2)-2*floor(po/4)} b0o={po-2*floor(po/2)}
.param b3n={floor(pn/8)} b2n={floor(pn/4)-2*floor(pn/8)} b1n={floor(pn/2)-2*floor(pn/4)} b0n={pn-2*floor(pn/2)}
.param q3i={floor(iq/8)} q2i={floor(iq/4)-2*floor(iq/8)} q1i={floor(iq/2)-2*floor(iq/4)} q0i={iq-2*floor(iq/2)}

* supplies: one per leaf for the power split
vdb vdb 0 {vdd*(1-ringon)}
vps vps 0 {vdd*(1-ringon)}
vpc vpc 0 {vdd*(1-ringon)}

* the ring at its bound, as in the vco bench
vrs vrs 0 {vdd*ringon}
xrbias vrs rbn rbp riref rlo rt1 rmid rt2 rhi vrs 0 bias
xriref riref riref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
rrvc vrs rvc 1k
rrb vrs rband 100
xrvi rvc rictl rbp vrs 0 vco_v2i
xring rictl rband rband rband rout1 rout2 rout3 vrs 0 vco_ring
crout1 rout1 0 5f
crout2 rout2 0 5f
crictl rictl 0 5f
crvc rvc 0 5f
.ic v(rout1)=0

* ring-like drive into divbuf; vmeas senses the charge that divbuf draws from the node
vsrc src 0 pulse(0 {vsw} {td0} {trr} {trr} {tp/2-trr} {tp})
rsrc src ring 1k
cring ring 0 20f
vmeas ring ring_in 0

* the divider as in pll/divider.sp
xbuf ring_in clk vdb 0 divbuf
xpre clk mc pclk vps 0 prescaler23
xcnt pclk p3 p2 p1 p0 s mc fb vpc 0 pcounter
cw_clk clk 0 2f
cw_mc mc 0 2f
cw_pclk pclk 0 2f
cfb fb 0 15f

* codes: old value until tchg, then the new one, bit by bit tsk apart, through 1 kohm
vp3 p3s 0 pwl(0 {vdd*b3o} {tchg} {vdd*b3o} {tchg+tpin} {vdd*b3n})
vp2 p2s 0 pwl(0 {vdd*b2o} {tchg+tsk} {vdd*b2o} {tchg+tsk+tpin} {vdd*b2n})
vp1 p1s 0 pwl(0 {vdd*b1o} {tchg+2*tsk} {vdd*b1o} {tchg+2*tsk+tpin} {vdd*b1n})
vp0 p0s 0 pwl(0 {vdd*b0o} {tchg+3*tsk} {vdd*b0o} {tchg+3*tsk+tpin} {vdd*b0n})
vs ss 0 pwl(0 {vdd*so} {tchg+4*tsk} {vdd*so} {tchg+4*tsk+tpin} {vdd*sn})
rp3 p3s p3 1k
rp2 p2s p2 1k
rp1 p1s p1 1k
rp0 p0s p0 1k
rs ss s 1k

* start state of the counter: its flop outputs are qb = not q and tcb = not tc
.ic v(xcnt.qb3)={vdd*(1-q3i)} v(xcnt.qb2)={vdd*(1-q2i)} v(xcnt.qb1)={vdd*(1-q1i)} v(xcnt.qb0)={vdd*(1-q0i)}
.ic v(xcnt.tcb)={vdd*(1-it)}

.option method=trap
.control
set num_threads=1

* bounded maximum of the ring: band 7, vctrl at vdd
alterparam ringon = 1
alterparam iq = 15
alterparam it = 1
reset
let tstep = 1/(90*1e9)
tran $&tstep 27n 0 $&tstep
set tp = $curplot
let th = 0.5*mean(v(rictl))
let ta = -1
let tb = -1
meas tran ta when v(rout2)=$&th rise=8 > /dev/null
meas tran tb when v(rout2)=$&th rise=24 > /dev/null
let fb = 0
if (ta > 0) & (tb > 0)
  let fb = 16/(tb - ta)
end
setplot const
let fbound = {$tp}.fb
destroy $tp
let fhi = 1.1*fbound
alterparam ringon = 0
if fbound <= 0
  echo "divider: the ring gave fewer than 24 edges at its bound; no figures"
  quit 1
end

* run table: input frequency (fhi: 1.1 x the bound), N before the change (16 after it, for kind 5), kind
* (1 ratio at 1.1 GHz, 2 speed, 4 reference for the change, 5 change), start state q and tc
compose rf values 1.1e9 1.1e9 1.1e9 1.1e9 1 1
let rf[4] = fhi
let rf[5] = fhi
compose rn values 14 22 15 15 22 14
compose rk values 1 1 4 5 2 2
compose rq values 2 0 2 2 15 1
compose rt values 1 0 0 0 1 1
let nrun = 6

let tfb = vector(12)
let cnt = vector(12)
let wrong = 0
let ratio14 = 0
let ratio15 = 0
let ratio22 = 0
let fast_ok = 1
let mixed = 0
let taken = 0
let tref = -1
let dchg = 0
let ok_meas = 1
* results set inside the loop live here, in the base plot (each tran makes a new plot)
let ptot = 0
let pdb = 0
let pps = 0
let ppc = 0
let dfb = 0
let dbuf = 0
let dpre = 0
let dcnt = 0
let cin = 0

let i = 0
while i < nrun
  let f = rf[i]
  let n = rn[i]
  let kind = rk[i]
  let q0 = rq[i]
  let t0 = rt[i]
  let nn = n
  let tc = 1
  let kmax = 5
  if kind = 5
    let nn = 16
    let kmax = 8
    let tc = tref + 10e-9
  end
  alterparam fin = $&f
  alterparam nold = $&n
  alterparam nnew = $&nn
  alterparam tchg = $&tc
  alterparam iq = $&q0
  alterparam it = $&t0
  reset
  * up to 16 prescaler cycles (36 input cycles) to the first fb rise from any start, then kmax - 1 periods
  let tstep = 1/f/50
  let tstop = (36 + (kmax - 0.8)*nn)/f
  tran $&tstep $&tstop
  meas tran vsup avg v(vdb) from=0 to=$&tstep > /dev/null
  let vdd = vsup

  * fb rising edges 1..kmax
  let tfb = vector(12)*0 - 1
  let k = 1
  let nfb = 0
  while k <= kmax
    let tk = -1
    meas tran tk when v(fb)=0.9 rise=$&k > /dev/null
    if tk > 0
      let tfb[k] = tk
      let nfb = k
    end
    let k = k + 1
  end
  if nfb < kmax
    echo "divider: run $&i (f $&f, N $&n) found $&nfb of $&kmax fb edges"
    if kind = 1
      let ok_meas = 0
    end
    if kind = 4
      let ok_meas = 0
    end
  end

  * input edges between fb rises k and k+1, for k = 2 .. kmax-1 (the first period settles)
  let cnt = vector(12)*0
  let ts0 = 0.2e-9 + 45e-12
  let nbad = 0
  let n_o = 0
  let n_n = 0
  let nmix = 0
  let k = 2
  while k < kmax
    let ta = tfb[k]
    let tb = tfb[k+1]
    let c = floor((tb - ts0)*f) - floor((ta - ts0)*f)
    let fr = (tb - ta)*f - c
    if ta < 0
      let c = 0
      let fr = 0
    end
    if tb < 0
      let c = 0
      let fr = 0
    end
    let cnt[k] = c
    if abs(fr) > 0.1
      let nbad = nbad + 1
    end
    if c = n
      let n_o = n_o + 1
    else
      if c = nn
        let n_n = n_n + 1
      else
        let nmix = nmix + 1
      end
    end
    let k = k + 1
  end
  let c2 = cnt[2]
  let c3 = cnt[3]
  let c4 = cnt[4]
  let c5 = cnt[5]
  let c6 = cnt[6]
  let c7 = cnt[7]
  let t1ns = tfb[1]*1e9
  if kind = 5
    echo "divider: run $&i f $&f N $&n -> $&nn from q $&q0 tc $&t0: periods $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 ($&n_o old, $&n_n new, $&nmix other, $&nbad unclean)"
  else
    echo "divider: run $&i f $&f N $&n from q $&q0 tc $&t0: first fb at $&t1ns ns, periods $&c2 $&c3 $&c4 ($&n_o right, $&nmix other, $&nbad unclean)"
  end

  if kind = 1
    let wrong = wrong + nmix + nbad
    let r = (c2 + c3 + c4)/3
    if n = 14
      let ratio14 = r
    end
    if n = 22
      let ratio22 = r
      * power over two fb periods, split by leaf
      let ta = tfb[2]
      let tb = tfb[4]
      meas tran idb avg i(vdb) from=$&ta to=$&tb > /dev/null
      meas tran ips avg i(vps) from=$&ta to=$&tb > /dev/null
      meas tran ipc avg i(vpc) from=$&ta to=$&tb > /dev/null
      let pdb = -idb*vdd*1e3
      let pps = -ips*vdd*1e3
      let ppc = -ipc*vdd*1e3
      let ptot = pdb + pps + ppc
      * fb delay: walk back from fb rise 4 through pclk and clk to the ring's falling edge
      let tw = tfb[4] - 1.0e-9
      let tpc = -1
      meas tran tpc when v(pclk)=0.9 rise=1 td=$&tw > /dev/null
      let tw = tpc - 0.6e-9
      let tck = -1
      meas tran tck when v(clk)=0.9 rise=1 td=$&tw > /dev/null
      let tw = tck - 0.6e-9
      let tin = -1
      meas tran tin when v(ring)=0.65 fall=1 td=$&tw > /dev/null
      let dfb = (tfb[4] - tin)*1e12
      let dbuf = (tck - tin)*1e12
      let dpre = (tpc - tck)*1e12
      let dcnt = (tfb[4] - tpc)*1e12
      if tin < 0
        let ok_meas = 0
      end
      if tpc > tfb[4]
        let ok_meas = 0
      end
      if tin > tck
        let ok_meas = 0
      end
      * input load: charge drawn from 10 ps before a rising edge of the source to 150 ps after it ends, over the swing
      let tq0 = 0.2e-9 + 30/f - 10e-12
      let tq1 = tq0 + 250e-12
      meas tran qin integ i(vmeas) from=$&tq0 to=$&tq1 > /dev/null
      let cin = qin/1.3*1e15
    end
  end
  if kind = 4
    let ratio15 = (c2 + c3 + c4)/3
    let wrong = wrong + nmix + nbad
    let tref = tfb[5]
  end
  if kind = 5
    let mixed = mixed + nmix + nbad
    if c6 = 16
      if c7 = 16
        let taken = 1
      end
    end
    let dchg = (tc - tfb[5])*1e9
    if tfb[5] < 0
      let ok_meas = 0
    end
  end
  if kind = 2
    if nmix + nbad > 0
      let fast_ok = 0
    end
  end
  let i = i + 1
end

let fmax_ok = 0
if fast_ok = 1
  let fmax_ok = fhi/1e6
end
let fbound_mhz = fbound/1e6

if ok_meas = 1
  echo "ratio_n14 = $&ratio14"
  echo "ratio_n15 = $&ratio15"
  echo "ratio_n22 = $&ratio22"
  echo "wrong_periods = $&wrong"
  echo "fbound_mhz = $&fbound_mhz"
  echo "fmax_ok_mhz = $&fmax_ok"
  echo "bound_count_ok = $&fast_ok"
  echo "power_mw = $&ptot"
  echo "power_divbuf_mw = $&pdb"
  echo "power_prescaler_mw = $&pps"
  echo "power_counter_mw = $&ppc"
  echo "fb_delay_ps = $&dfb"
  echo "divbuf_delay_ps = $&dbuf"
  echo "prescaler_delay_ps = $&dpre"
  echo "counter_delay_ps = $&dcnt"
  echo "cin_ff = $&cin"
  echo "code_change_after_fb_ns = $&dchg"
  echo "code_taken = $&taken"
  echo "mixed_loads = $&mixed"
else
  echo "divider: a measure found nothing; no figures"
end
.endc
.end
