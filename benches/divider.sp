* divider bench: divbuf + prescaler23 + pcounter from a ring-like source; N, speed, power, code changes (DR-9)
*
* Drive: a pulse of 0..vsw with trr edges through 1 kohm into 20 fF (the drawn wiring at the ring's out2 tap),
* which gives the ring's 110-150 ps edges at 1.1 GHz. The leaves are wired as in pll/divider.sp, each on its own
* supply for the power split; fb carries the PFD's fb input and the logic's counter (15 fF). The codes come from
* sources through 1 kohm with 100 ps edges; on a code change the five pins move 10 ps apart (p3 first, s last).
*
* Runs (each from power-up; the code registers start holding the first code, the counter as the DC solution
* leaves it; the first fb period settles, the next three are counted):
*   1.1 GHz, N = 14 15 21 22: every counted period equals N; N = 22 also gives power, fb delay, input load
*   2.0 GHz, N = 14 21 22, and 2.5 GHz, N = 21 (the divide by 3 runs once a period): fmax_ok_mhz is the
*   highest rung passed with the one below it
*   0.5 GHz, N = 21, with a 1.0 V swing and 200 ps edges (the slow, low end of the ring): fmin_ok_mhz
*   1.1 GHz, code 15 -> 16 (P 0111 -> 1000, S 1 -> 0) at six instants over one fb period, three of them
*   across the instant where the code register samples the pins (mixed_captures counts the runs in which it
*   caught a mixed code): every period must be 15 or 16 (mixed_loads counts the others) and 16 must be
*   running in the last two counted periods (code_taken counts the runs where it is).
* Periods are counted in input edges: the source's rising edges (at td0 + k/fin) between two fb rising edges,
* and each period must also be that count of input periods to 0.1 of one (a clean, fixed-delay edge).

.param fin=1.1e9 vsw=1.3 trr=90p nold=22 nnew=22 tchg=1
.param tp={1/fin} td0=0.2n tsk=10p tpin=100p
.param po={floor(nold/2)} so={nold-2*floor(nold/2)}
.param pn={floor(nnew/2)} sn={nnew-2*floor(nnew/2)}
.param b3o={floor(po/8)} b2o={floor(po/4)-2*floor(po/8)} b1o={floor(po/2)-2*floor(po/4)} b0o={po-2*floor(po/2)}
.param b3n={floor(pn/8)} b2n={floor(pn/4)-2*floor(pn/8)} b1n={floor(pn/2)-2*floor(pn/4)} b0n={pn-2*floor(pn/2)}

* supplies: one per leaf for the power split
vdb vdb 0 {vdd}
vps vps 0 {vdd}
vpc vpc 0 {vdd}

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

* the code registers start holding the first code (A = B = C = code; the counter itself starts as the DC
* solution leaves it): m1 is each flop's master node (= Q), s1 its slave node (= not Q)
.ic v(xcnt.fa_p3_m1)={vdd*b3o} v(xcnt.fa_p3_s1)={vdd*(1-b3o)}
.ic v(xcnt.fa_p2_m1)={vdd*b2o} v(xcnt.fa_p2_s1)={vdd*(1-b2o)}
.ic v(xcnt.fa_p1_m1)={vdd*b1o} v(xcnt.fa_p1_s1)={vdd*(1-b1o)}
.ic v(xcnt.fa_p0_m1)={vdd*b0o} v(xcnt.fa_p0_s1)={vdd*(1-b0o)}
.ic v(xcnt.fa_s_m1)={vdd*so} v(xcnt.fa_s_s1)={vdd*(1-so)}
.ic v(xcnt.fb_p3_m1)={vdd*b3o} v(xcnt.fb_p3_s1)={vdd*(1-b3o)}
.ic v(xcnt.fb_p2_m1)={vdd*b2o} v(xcnt.fb_p2_s1)={vdd*(1-b2o)}
.ic v(xcnt.fb_p1_m1)={vdd*b1o} v(xcnt.fb_p1_s1)={vdd*(1-b1o)}
.ic v(xcnt.fb_p0_m1)={vdd*b0o} v(xcnt.fb_p0_s1)={vdd*(1-b0o)}
.ic v(xcnt.fb_s_m1)={vdd*so} v(xcnt.fb_s_s1)={vdd*(1-so)}
.ic v(xcnt.fc_p3_m1)={vdd*b3o} v(xcnt.fc_p3_s1)={vdd*(1-b3o)}
.ic v(xcnt.fc_p2_m1)={vdd*b2o} v(xcnt.fc_p2_s1)={vdd*(1-b2o)}
.ic v(xcnt.fc_p1_m1)={vdd*b1o} v(xcnt.fc_p1_s1)={vdd*(1-b1o)}
.ic v(xcnt.fc_p0_m1)={vdd*b0o} v(xcnt.fc_p0_s1)={vdd*(1-b0o)}
.ic v(xcnt.fc_s_m1)={vdd*so} v(xcnt.fc_s_s1)={vdd*(1-so)}

.option method=trap
.control
set num_threads=1

* run table: input frequency, N before the change (after it 16, for kind 5), kind: 1 ratio at 1.1 GHz,
* 2 speed ladder, 3 low end, 4 code-change reference, 5 code change. For kind 5 the pins start to move at
* rb = 1: ts + rx, ts being where the reference run's code register samples the pins after fb rise 2
*         (its clock cckb falls); -190 to -110 ps puts the five pins' crossings across that sampling, where a
*         plain register would catch a mixed code
* rb = 2: fb rise 2 + rx: 1 ns (DR-9's arrival), half and three quarters of an fb period
* (rx is stored in ps plus 1000, so that no value is negative)
compose rf values 1.1e9 1.1e9 1.1e9 1.1e9 2.0e9 2.0e9 2.0e9 2.5e9 0.5e9 1.1e9 1.1e9 1.1e9 1.1e9 1.1e9 1.1e9
compose rn values 14 21 22 15 14 21 22 21 21 15 15 15 15 15 15
compose rk values 1 1 1 4 2 2 2 2 3 5 5 5 5 5 5
compose rb values 0 0 0 0 0 0 0 0 0 1 1 1 2 2 2
compose rx values 1000 1000 1000 1000 1000 1000 1000 1000 1000 810 850 890 2000 7818 11227
let nrun = 15

let tfb = vector(12)
let cnt = vector(12)
let wrong_1g1 = 0
let ratio14 = 0
let ratio15 = 0
let ratio21 = 0
let ratio22 = 0
let okrung = vector(2)
compose okrung values 1 1
let fmin_ok = 0
let mixed = 0
let taken = 0
let nchg = 0
let mixcap = 0
let tref = -1
let ts = -1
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
let dts = 0

let i = 0
while i < nrun
  let f = rf[i]
  let n = rn[i]
  let kind = rk[i]
  let nn = n
  let sw = 1.3
  let er = 90e-12
  let tc = 1
  if kind = 3
    let sw = 1.0
    let er = 200e-12
  end
  if kind = 5
    let nn = 16
    let base = rb[i]
    let x = (rx[i] - 1000)*1e-12
    if base = 1
      let tc = ts + x
    else
      let tc = tref + x
    end
  end
  alterparam fin = $&f
  alterparam nold = $&n
  alterparam nnew = $&nn
  alterparam tchg = $&tc
  alterparam vsw = $&sw
  alterparam trr = $&er
  reset
  let tstep = 1/f/50
  if kind = 5
    let kmax = 7
    let tstop = (56 + 6*16)/f
  else
    let kmax = 5
    let tstop = (48 + 4.2*n)/f
  end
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

  * input edges between fb rises k and k+1, for k = 2 .. kmax-1 (the counter settles in the first period)
  let cnt = vector(12)*0
  let t0 = 0.2e-9 + er/2
  let nbad = 0
  let n_o = 0
  let n_n = 0
  let nmix = 0
  let k = 2
  while k < kmax
    let ta = tfb[k]
    let tb = tfb[k+1]
    let c = floor((tb - t0)*f) - floor((ta - t0)*f)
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
  if kmax = 7
    echo "divider: run $&i f $&f N $&n -> $&nn: periods $&c2 $&c3 $&c4 $&c5 $&c6 ($&n_o old, $&n_n new, $&nmix other, $&nbad unclean)"
  else
    echo "divider: run $&i f $&f N $&n: periods $&c2 $&c3 $&c4 ($&n_o right, $&nmix other, $&nbad unclean)"
  end

  if kind = 1
    let wrong_1g1 = wrong_1g1 + nmix + nbad
    let r = (c2 + c3 + c4)/3
    if n = 14
      let ratio14 = r
    end
    if n = 21
      let ratio21 = r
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
      * fb delay: walk back from fb rise 4 through the counter clock, pclk and clk to the ring's falling edge
      let tw = tfb[4] - 1.5e-9
      let tcc = -1
      meas tran tcc when v(xcnt.ck)=0.9 rise=1 td=$&tw > /dev/null
      let tw = tcc - 1.5e-9
      let tpc = -1
      meas tran tpc when v(pclk)=0.9 rise=1 td=$&tw > /dev/null
      let tw = tpc - 0.8e-9
      let tck = -1
      meas tran tck when v(clk)=0.9 rise=1 td=$&tw > /dev/null
      let tw = tck - 0.8e-9
      let tin = -1
      meas tran tin when v(ring)=0.65 fall=1 td=$&tw > /dev/null
      let dfb = (tfb[4] - tin)*1e12
      let dbuf = (tck - tin)*1e12
      let dpre = (tpc - tck)*1e12
      let dcnt = (tfb[4] - tpc)*1e12
      if tin < 0
        let ok_meas = 0
      end
      if tin > tfb[4]
        let ok_meas = 0
      end
      * input load: charge drawn from 10 ps before a rising edge of the source to 150 ps after it ends, over the swing
      let tq0 = 0.2e-9 + 30/f - 10e-12
      let tq1 = tq0 + er + 160e-12
      meas tran qin integ i(vmeas) from=$&tq0 to=$&tq1 > /dev/null
      let cin = qin/1.3*1e15
    end
  end
  if kind = 4
    let ratio15 = (c2 + c3 + c4)/3
    if nmix + nbad > 0
      let wrong_1g1 = wrong_1g1 + nmix + nbad
    end
    * reference for the changes: fb rise 2 and the code register's clock after it
    let tref = tfb[2]
    let tw = tref - 1e-9
    let ts = -1
    meas tran ts when v(xcnt.cckb)=0.9 fall=1 td=$&tw > /dev/null
    let dts = (ts - tref)*1e12
    if ts < 0
      let ok_meas = 0
    end
  end
  if kind = 2
    let bad = nmix + nbad
    if f < 2.2e9
      if bad > 0
        let okrung[0] = 0
      end
    else
      if bad > 0
        let okrung[1] = 0
      end
    end
  end
  if kind = 3
    if nmix + nbad = 0
      let fmin_ok = f/1e6
    end
  end
  if kind = 5
    let nchg = nchg + 1
    let mixed = mixed + nmix + nbad
    if c5 = 16
      if c6 = 16
        let taken = taken + 1
      end
    end
    * what the first code register holds just after the sampling instant nearest the change
    let tw = ts + 400e-12
    meas tran a3 find v(xcnt.a_p3) at=$&tw > /dev/null
    meas tran a2 find v(xcnt.a_p2) at=$&tw > /dev/null
    meas tran a1 find v(xcnt.a_p1) at=$&tw > /dev/null
    meas tran a0 find v(xcnt.a_p0) at=$&tw > /dev/null
    meas tran a4 find v(xcnt.a_s) at=$&tw > /dev/null
    let code = 16*floor(a3/vdd + 0.5) + 8*floor(a2/vdd + 0.5) + 4*floor(a1/vdd + 0.5) + 2*floor(a0/vdd + 0.5) + floor(a4/vdd + 0.5)
    let dtc = (tc - tref)*1e12
    echo "divider: change at fb + $&dtc ps; register A just after ts holds code $&code (15: old, 16: new)"
    if code <> 15
      if code <> 16
        let mixcap = mixcap + 1
      end
    end
  end
  let i = i + 1
end

* speed ladder: 2.0 and 2.5 GHz, a rung counted only with the one below it
let fmax_ok = 0
let r0 = okrung[0]
let r1 = okrung[1]
if r0 = 1
  let fmax_ok = 2000
  if r1 = 1
    let fmax_ok = 2500
  end
end

if ok_meas = 1
  echo "ratio_n14 = $&ratio14"
  echo "ratio_n15 = $&ratio15"
  echo "ratio_n21 = $&ratio21"
  echo "ratio_n22 = $&ratio22"
  echo "wrong_periods = $&wrong_1g1"
  echo "fmax_ok_mhz = $&fmax_ok"
  echo "fmin_ok_mhz = $&fmin_ok"
  echo "power_mw = $&ptot"
  echo "power_divbuf_mw = $&pdb"
  echo "power_prescaler_mw = $&pps"
  echo "power_counter_mw = $&ppc"
  echo "fb_delay_ps = $&dfb"
  echo "divbuf_delay_ps = $&dbuf"
  echo "prescaler_delay_ps = $&dpre"
  echo "counter_delay_ps = $&dcnt"
  echo "cin_ff = $&cin"
  echo "code_sample_after_fb_ps = $&dts"
  echo "code_changes = $&nchg"
  echo "code_taken = $&taken"
  echo "mixed_captures = $&mixcap"
  echo "mixed_loads = $&mixed"
else
  echo "divider: a measure found nothing; no figures"
end
.endc
.end
