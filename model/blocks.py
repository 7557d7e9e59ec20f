"""Short block decks of the corner for the model's parameters: oscillator bands, pump, controller, and the
operating points and admittances (load on vctrl, loop filter, the V/I's bound and idle current) in one deck.

The operating points stay out of the transients: a V/I held at its bound or at zero input beside the controller
cost three times the controller's own transient there.

Each deck includes the corner's header and the leaf netlist and runs as its own one-thread ngspice in its own
folder, two side by side unless a bench asks for more. Every figure is read back and checked; a missing or failed
one stops the run.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from model import constants

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PARALLEL = 2
# the oscillator's bands, two to a deck: the longest of the block decks in four parts that can run side by side
VCO_BANDS = ("0 1", "2 3", "4 5", "6 7")
# a point whose frequency comes out this far above the estimate that set its time step is run again at the
# frequency found, so that every point has at least 72 of its 90 steps a period whichever band a deck starts from
VCO_RERUN_ABOVE = 1.25

# the kit's res_xhigh_po body expression overflows in the first Newton steps of the operating point;
# ngspice reports it and converges, so that message alone voids no run
OVERFLOW_NOTE = re.compile(r"^\s*Error: [-+0-9.eE]+, 2 out of range for \^")
PUMP_CODES = (0, 7, 15)
PUMP_PRESETS = ("lo", "mid", "hi")
PUMP_MIDDLE_CODE = 7
F_REF = constants.F_REF
T_REF = 1 / F_REF

# controller staircase: (error in ns, cycles); the latch differentials are read at the last strobe of each level
CONTROL_LEVELS = ((0.0, 5), (0.8, 6), (1.4, 5), (0.0, 4), (-0.8, 5), (-1.4, 5))
# boost_en rises this long after the reference edge that opens the first nonzero level
TURN_ON = 6e-9
RELEASE_CYCLES = 4
RESET_WIDTH = 0.14e-9
EDGE = 60e-12
T0 = 2e-9


class BlockError(RuntimeError):
    pass


# the bands in decks that run side by side (@BANDS@)
VCO_DECK = """MAPID model: f(vctrl) of bands @BANDS@ at the bias ladder's taps and midpoints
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
set ns = 8
set n2 = 24
let ns = 8
let nc = 16
let np = 7
let vf = vector(7)
op
let tap_lo = v(vc_lo)/v(vddb)
let tap_t1 = v(vc_t1)/v(vddb)
let tap_mid = v(vc_mid)/v(vddb)
let tap_t2 = v(vc_t2)/v(vddb)
let tap_hi = v(vc_hi)/v(vddb)
echo "taps $&tap_lo $&tap_t1 $&tap_mid $&tap_t2 $&tap_hi"
setplot const
let vf[0] = op1.tap_lo
let vf[2] = op1.tap_t1
let vf[3] = op1.tap_mid
let vf[4] = op1.tap_t2
let vf[6] = op1.tap_hi
let vf[1] = 0.5*(vf[0] + vf[2])
let vf[5] = 0.5*(vf[4] + vf[6])
let fest = 400e6
set respl = $curplot
foreach b @BANDS@
  let bi = $b
  let b2 = floor(bi/4)
  let b1 = floor((bi - 4*b2)/2)
  let b0 = bi - 4*b2 - 2*b1
  alterparam bb2 = $&b2
  alterparam bb1 = $&b1
  alterparam bb0 = $&b0
  let i = 0
  while i < np
    let x = vf[i]
    alterparam vcf = $&x
    reset
    if fest < 300e6
      let fest = 300e6
    end
    let tstop = (ns+nc+3)/fest
    let tmax = 1/(60*1.5*fest)
    tran $&tmax $&tstop 0 $&tmax
    set tp = $curplot
    let th = 0.5*mean(v(ictl))
    let ta = -1
    let tb = -1
    meas tran ta when v(out2)=$&th rise=$ns > /dev/null
    meas tran tb when v(out2)=$&th rise=$n2 > /dev/null
    let fx = -1
    if (ta > 0) & (tb > ta)
      let fx = nc/(tb-ta)
    end
    setplot $respl
    let fk = {$tp}.fx
    destroy $tp
    let again = 0
    if fk > @RERUN@*fest
      let again = 1
    end
    if fk > 0
      let fest = fk
    end
    if again < 1
      echo "band $b point $&i share $&x f $&fk"
      let i = i + 1
    end
  end
  let fest = 0.7*fest
end
.endc
.end
"""


LOAD_DECK = """MAPID model: capacitance on vctrl beyond the loop filter and the pump, the loop filter, the V/I's bound and idle current
* the oscillator's V-I with the ring's supply node held, vcmon and vcforce with no preset selected, at VC_MID
* lf alone on its own supply, boost off at VC_MID and boost on at VC_LO, VC_MID and VC_HI
* the controller's V/I at the ends of vpd (its bound) and at zero input with its output held at VC_LO, VC_MID
* and VC_HI (its idle current against vctrl), icopy from I_CP/4 of code 7 into the pump's 4/1 diode
vbsup vddb 0 {vdd}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vref ref 0 0
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddb 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xvi vctrl ictl vbp vdd 0 vco_v2i
vring ictl 0 1.2
xmon vctrl vc_lo vc_hi ref monlo monhi vdd 0 vcmon
xforce 0 0 0 vc_lo vc_t1 vc_mid vc_t2 vc_hi vctrl vdd 0 vcforce
vc vctrl 0 dc {@MID@*vdd} ac 1
vlfsup vlfsup 0 {vdd}
xlf vlf 0 vlfsup 0 lf
vlf vlf 0 dc {0.4722*vdd} ac 1
xlfb1 vlfb1 vlfsup vlfsup 0 lf
vlfb1 vlfb1 0 dc {@LO@*vdd} ac 1
xlfb2 vlfb2 vlfsup vlfsup 0 lf
vlfb2 vlfb2 0 dc {@MID@*vdd} ac 1
xlfb3 vlfb3 vlfsup vlfsup 0 lf
vlfb3 vlfb3 0 dc {@HI@*vdd} ac 1
vvcm vcm 0 {0.4722*vdd}
ibias vdd icopy {9e-6*vdd/1.8}
xmd icopy icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlo lo 0 0
vhi hi 0 {vdd}
xvh hi vcm hi icopy vch vdd 0 ctrl_vi
vch vch 0 {0.4722*vdd}
xvl lo vcm hi icopy vcl vdd 0 ctrl_vi
vcl vcl 0 {0.4722*vdd}
xvi1 vcm vcm hi icopy vi1 vdd 0 ctrl_vi
vi1 vi1 0 {@LO@*vdd}
xvi2 vcm vcm hi icopy vi2 vdd 0 ctrl_vi
vi2 vi2 0 {@MID@*vdd}
xvi3 vcm vcm hi icopy vi3 vdd 0 ctrl_vi
vi3 vi3 0 {@HI@*vdd}
.control
op
let ihi = i(vch)
let ilo = i(vcl)
echo "bound hi $&ihi lo $&ilo"
let idle1 = i(vi1)
let idle2 = i(vi2)
let idle3 = i(vi3)
echo "idle @LO@ $&idle1 @MID@ $&idle2 @HI@ $&idle3"
ac dec 1 1meg 100meg
let n = length(frequency) - 1
let cl = imag(-i(vc)[n])/(2*pi*real(frequency[n]))
let cl1 = imag(-i(vc)[0])/(2*pi*real(frequency[0]))
echo "load c $&cl low $&cl1"
ac dec 1 1k 100meg
let ylf = -i(vlf)
let flf = frequency
let nlf = length(flf) - 1
let c2 = imag(ylf[nlf])/(2*pi*real(flf[nlf]))
let r = 1/real(ylf[nlf])
let c12 = imag(ylf[0])/(2*pi*real(flf[0]))
echo "filter r $&r c12 $&c12 c2 $&c2"
let rb1 = 1/real(-i(vlfb1)[nlf])
let rb2 = 1/real(-i(vlfb2)[nlf])
let rb3 = 1/real(-i(vlfb3)[nlf])
echo "filter boost @LO@ $&rb1 @MID@ $&rb2 @HI@ $&rb3"
.endc
.end
"""


# one pump run and its measures, for each code and for each side of the window
PUMP_RUN = """  reset
  tran 40p $&tstop 0 40p
  let vh = 0.5*v(vpfd)[0]
  let iup = -1
  let idn = 1
  let ilk = 1
  let u1 = t0 + 2*per + 1e-9
  let u2 = t0 + 2*per + 4.5e-9
  let d1 = t0 + 3*per - 4e-9
  let d2 = t0 + 3*per - 0.5e-9
  let l1 = t0 + 5*per - 15e-9
  let l2 = t0 + 5*per + 5e-9
  meas tran iup avg i(vc) from=$&u1 to=$&u2 > /dev/null
  meas tran idn avg i(vc) from=$&d1 to=$&d2 > /dev/null
  meas tran ilk avg i(vc) from=$&l1 to=$&l2 > /dev/null
  let a1 = t0 + per - 2e-9
  let a2 = t0 + 2*per - 2e-9
  let icy = 1
  meas tran icy avg i(vicd) from=$&a1 to=$&a2 > /dev/null
  let wup = -1
  let wdn = -1
  let dly = -1
  meas tran wup trig v(up) val=$&vh rise=2 targ v(up) val=$&vh fall=2 > /dev/null
  meas tran wdn trig v(dn) val=$&vh rise=2 targ v(dn) val=$&vh fall=2 > /dev/null
  meas tran dly trig v(ref) val=$&vh rise=2 targ v(up) val=$&vh rise=2 > /dev/null
  echo "pump code $c share $r up $&iup dn $&idn leak $&ilk wup $&wup wdn $&wdn delay $&dly icopy $&icy"
  destroy all
"""

PUMP_DECK = """MAPID model: pump currents, mismatch, leakage, PFD reset width and delay, the pump's output capacitance
* ref and fb through 300 ohm with 80 ps edges; cycles 0-1 aligned, 2 ref leads 5 ns, 3 fb leads 5 ns,
* 4-5 aligned with cp_en low; vctrl held at a share of vdd; iref from the bias block; each code at VC_MID,
* the middle code also at VC_LO and VC_HI; each run ends with the leakage window
.param code=7 vcr=0.4722
.param b3 = {floor(code/8)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
vpfd vpfd 0 {vdd}
vcp vcp 0 {vdd}
vbsup vddb 0 {vdd}
ven en 0 {vdd}
xbias en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vddb 0 bias
cwi iref 0 5f
vref refs 0 pulse(0 {vdd} @T0@ 80p 80p {@TREF@/2-80p} @TREF@)
vfb fbs 0 pwl(@FBPWL@)
rref refs ref 300
rfb fbs fb 300
ven2 ens 0 pwl(0 {vdd} @TOFF@ {vdd} {@TOFF@+80p} 0)
ren ens cp_en 300
vb3 icp3 0 {b3*vdd}
vb2 icp2 0 {b2*vdd}
vb1 icp1 0 {b1*vdd}
vb0 icp0 0 {b0*vdd}
xpfd ref fb up upb dn dnb vpfd 0 pfd
cup up 0 10f
cdn dn 0 10f
xcp up upb dn dnb icp3 icp2 icp1 icp0 iref cp_en vc vdum icopy vcp 0 cp
vc vc 0 dc {vcr*vdd} ac 1
xmc icd icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
+ sa=0 sb=0 sd=0 mult=1 m=1
vicd icd 0 {0.5*vdd}
.option method=trap
.control
let per = @TREF@
let t0 = @T0@
let tstop = t0 + 5*per + 6e-9
set r = @MID@
alterparam vcr = @MID@
foreach c @CODES@
  alterparam code = $c
@PUMP_RUN@end
set c = @CODE@
alterparam code = @CODE@
foreach r @SIDES@
  alterparam vcr = $r
@PUMP_RUN@end
reset
ac dec 1 1k 100meg
let nlf = length(frequency) - 1
let cpump = imag(-i(vc)[nlf])/(2*pi*real(frequency[nlf]))
echo "filter pump output $&cpump"
.endc
.end
"""


CONTROL_DECK = """MAPID model: controller gains, poles, steering and window thresholds at kp = kd = win = 1
* up and dn as the pfd gives them for a staircase of steady phase errors (300 ohm, 60 ps edges); vctrl held at
* vcm by a source, which reads the V/I's current; icopy from I_CP/4 of code 7 into the pump's 4/1 diode
* (the V/I's bound and idle current are operating points, read in the load deck)
vdd vdd 0 {vdd}
vvcm vcm 0 {0.4722*vdd}
ibias vdd icopy {9e-6*vdd/1.8}
xmd icopy icopy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhold hold 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vref sref 0 pulse(0 {vdd} @T0@ 60p 60p {@TREF@/2-60p} @TREF@)
rref sref ref 300
vup sup 0 pwl(@UPPWL@)
vdn sdn 0 pwl(@DNPWL@)
vbo sbo 0 pwl(0 0 @TON@ 0 {@TON@+100p} {vdd} @TOFF@ {vdd} {@TOFF@+100p} 0)
rup sup up 300
rdn sdn dn 300
rbo sbo boost_en 300
xf up dn hold icopy vcm vf vfr vdd 0 ctrl_filter
xp vf vfr lo hi lo hi icopy vpd vdd 0 ctrl_pd
xv vpd vcm boost_en icopy vc vdd 0 ctrl_vi
vc vc 0 {0.4722*vdd}
xw vpd vcm lo hi ref comp icopy vdd 0 ctrl_wincomp
cc comp 0 10f
cwf vf 0 2f
cwr vfr 0 2f
cwp vpd 0 5f
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p @TSTOP@ 0 100p
let dh = v(xw.ohb) - v(xw.oha)
let dl = v(xw.ola) - v(xw.olb)
let ic = i(vc)
let clk = v(xw.clks)
wrdata @DATA@ ic dh dl clk v(ref)
.endc
.end
"""


def _pwl(points):
    words = [f"{t:.6g} {v}" for t, v in points]
    return "\n+ ".join(" ".join(words[k:k + 8]) for k in range(0, len(words), 8))


def control_waveforms(vdd_word="{vdd}"):
    """up, dn and boost_en stimulus of the controller deck: boost turned on at the first nonzero level of a
    staircase of steady errors, then released."""
    up = [(0.0, 0)]
    dn = [(0.0, 0)]
    errors = []
    for error_ns, cycles in CONTROL_LEVELS:
        errors += [error_ns * 1e-9] * cycles
    errors += [errors[-1]] * RELEASE_CYCLES
    for k, error in enumerate(errors):
        ref = T0 + k * T_REF
        fb = ref + error
        stop = max(ref, fb) + RESET_WIDTH
        for wave, start in ((up, ref), (dn, fb)):
            wave += [(start, 0), (start + EDGE, vdd_word), (stop, vdd_word), (stop + EDGE, 0)]
    t_off = T0 + (len(errors) - RELEASE_CYCLES) * T_REF + 6e-9
    t_on = T0 + CONTROL_LEVELS[0][1] * T_REF + TURN_ON
    return _pwl(up), _pwl(dn), errors, t_on, t_off


def pump_fb_pwl():
    errors = [0, 0, 5e-9, -5e-9, 0, 0]
    points = [(0.0, 0)]
    for k, error in enumerate(errors):
        start = T0 + k * T_REF + error
        points += [(start, 0), (start + 80e-12, "{vdd}"), (start + 5e-9, "{vdd}"), (start + 5e-9 + 80e-12, 0)]
    return _pwl(points)


def write_deck(folder, text, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = text.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run_decks(folders, parallel=PARALLEL):
    """ngspice in each folder, parallel at a time in the order given, one thread each; any error fails them
    all."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    waiting = list(folders)
    running = []
    while waiting or running:
        while waiting and len(running) < parallel:
            folder = waiting.pop(0)
            log = open(folder / "run.log", "w")
            running.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                          stderr=subprocess.STDOUT, env=env)))
        time.sleep(0.5)
        for item in list(running):
            folder, log, job = item
            if job.poll() is None:
                continue
            log.close()
            running.remove(item)
            text = (folder / "run.log").read_text(errors="replace")
            errors = [line for line in text.splitlines()
                      if line.lstrip().lower().startswith("error") and not OVERFLOW_NOTE.search(line)]
            if job.returncode != 0 or errors:
                for _, _, other in running:
                    other.kill()
                raise BlockError(f"ngspice failed in {folder}: {errors[:2] or job.returncode}")
    return [(folder / "run.log").read_text(errors="replace") for folder in folders]


def write_all(folder, header, netlist):
    folder = Path(folder)
    pump = PUMP_DECK.replace("@PUMP_RUN@", PUMP_RUN)
    for key, value in (("@T0@", f"{T0:.6g}"), ("@TREF@", f"{T_REF:.6g}"), ("@FBPWL@", pump_fb_pwl()),
                       ("@TOFF@", f"{T0 + 4 * T_REF - 5e-9:.6g}"), ("@CODES@", " ".join(map(str, PUMP_CODES))),
                       ("@MID@", f"{constants.TAPS['mid']}"), ("@CODE@", str(PUMP_MIDDLE_CODE)),
                       ("@SIDES@", f"{constants.TAPS['lo']} {constants.TAPS['hi']}"),
                       ("@LO@", f"{constants.TAPS['lo']}"), ("@HI@", f"{constants.TAPS['hi']}")):
        pump = pump.replace(key, value)
    up, dn, errors, t_on, t_off = control_waveforms()
    control = CONTROL_DECK
    for key, value in (("@T0@", f"{T0:.6g}"), ("@TREF@", f"{T_REF:.6g}"), ("@UPPWL@", up), ("@DNPWL@", dn),
                       ("@TON@", f"{t_on:.6g}"), ("@TOFF@", f"{t_off:.6g}"),
                       ("@LO@", f"{constants.TAPS['lo']}"), ("@MID@", f"{constants.TAPS['mid']}"),
                       ("@HI@", f"{constants.TAPS['hi']}"), ("@TSTOP@", f"{T0 + len(errors) * T_REF:.6g}"),
                       ("@DATA@", "control.txt")):
        control = control.replace(key, value)
    load = LOAD_DECK
    for key, value in (("@LO@", f"{constants.TAPS['lo']}"), ("@MID@", f"{constants.TAPS['mid']}"),
                       ("@HI@", f"{constants.TAPS['hi']}")):
        load = load.replace(key, value)
    vco = VCO_DECK.replace("@RERUN@", f"{VCO_RERUN_ABOVE}")
    return {"control": write_deck(folder / "control", control, header, netlist),
            "vco": [write_deck(folder / f"vco_{bands.replace(' ', '')}", vco.replace("@BANDS@", bands), header,
                               netlist) for bands in VCO_BANDS],
            "pump": write_deck(folder / "pump", pump, header, netlist),
            "load": write_deck(folder / "load", load, header, netlist)}


NUMBER = r"([-+0-9.eE]+)"


def parse_vco(text, vdd):
    taps = re.search(r"^taps " + " ".join([NUMBER] * 5) + r"\s*$", text, re.M)
    if not taps:
        raise BlockError("vco deck: no ladder taps")
    table = np.full((constants.BANDS, 7), np.nan)
    shares = np.full(7, np.nan)
    for band, point, share, f in re.findall(rf"^band (\d) point (\d) share {NUMBER} f {NUMBER}\s*$", text, re.M):
        table[int(band), int(point)] = float(f)
        shares[int(point)] = float(share)
    if np.any(~np.isfinite(table)) or np.any(table <= 0) or np.any(~np.isfinite(shares)):
        raise BlockError("vco deck: a band point is missing or did not oscillate")
    tap_values = [float(x) for x in taps.groups()]
    return dict(zip(constants.PRESETS, tap_values)), list(shares * vdd), table.tolist()


def parse_pump(text):
    """Pump tables over PUMP_CODES x PUMP_PRESETS. Every code is measured at VC_MID and the middle code also at
    VC_LO and VC_HI; the other codes take the middle code's change with vctrl, since the code only scales the
    sources behind the same output devices."""
    rows = re.findall(rf"^pump code (\d+) share {NUMBER} up {NUMBER} dn {NUMBER} leak {NUMBER} wup {NUMBER} "
                      rf"wdn {NUMBER} delay {NUMBER} icopy {NUMBER}\s*$", text, re.M)
    shares = [constants.TAPS[name] for name in PUMP_PRESETS]
    middle = PUMP_PRESETS.index("mid")
    expected = {(code, middle) for code in PUMP_CODES} | {(PUMP_MIDDLE_CODE, k) for k in range(len(shares))}
    up = np.full((len(PUMP_CODES), len(shares)), np.nan)
    dn = np.full_like(up, np.nan)
    icopy = np.zeros(len(PUMP_CODES))
    leak, widths, delays, seen = [], [], [], set()
    for code, share, i_up, i_dn, i_leak, w_up, w_dn, delay, i_copy in rows:
        if int(code) not in PUMP_CODES:
            raise BlockError(f"pump deck: code {code} was not asked for")
        c = PUMP_CODES.index(int(code))
        k = int(np.argmin([abs(float(share) - s) for s in shares]))
        i_up, i_dn = float(i_up), -float(i_dn)
        if i_up <= 0 or i_dn <= 0 or float(i_leak) == 1 or min(float(w_up), float(w_dn), float(delay)) <= 0:
            raise BlockError(f"pump deck: a measure failed at code {code}, share {share}")
        up[c, k], dn[c, k] = i_up, i_dn
        seen.add((int(code), k))
        if k == middle:
            icopy[c] = -float(i_copy)
            if icopy[c] <= 0:
                raise BlockError(f"pump deck: no icopy current at code {code}")
        leak.append(float(i_leak))
        widths += [float(w_up), float(w_dn)]
        delays.append(float(delay))
    if seen != expected:
        raise BlockError(f"pump deck: points {sorted(seen)} measured, {sorted(expected)} expected")
    reference = PUMP_CODES.index(PUMP_MIDDLE_CODE)
    for table in (up, dn):
        shape = table[reference] / table[reference, middle]
        for c in range(len(PUMP_CODES)):
            if c != reference:
                table[c] = table[c, middle] * shape
    found = re.search(rf"^filter r {NUMBER} c12 {NUMBER} c2 {NUMBER}\s*$", text, re.M)
    if not found:
        raise BlockError("pump deck: no loop filter figures")
    r, c12, c2 = (float(x) for x in found.groups())
    if min(r, c12, c2) <= 0 or c12 <= c2:
        raise BlockError(f"pump deck: filter r {r}, c1 + c2 {c12}, c2 {c2} do not make sense")
    found = re.search(rf"^filter boost {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*$", text, re.M)
    if not found:
        raise BlockError("pump deck: no loop filter figures with boost on")
    shares_boost = [float(x) for x in found.groups()[0::2]]
    r_boost = [float(x) for x in found.groups()[1::2]]
    if any(np.diff(shares_boost) <= 0) or not all(0 < x < r for x in r_boost):
        raise BlockError(f"pump deck: filter R with boost on {r_boost} at {shares_boost} of vdd, R {r}")
    found = re.search(rf"^filter pump output {NUMBER}\s*$", text, re.M)
    if not found or not 0 < float(found.group(1)) < c2:
        raise BlockError(f"pump deck: no pump output capacitance below C2 ({found and found.group(1)})")
    c_pump = float(found.group(1))
    worst_leak = max(leak, key=abs)
    return {"up": up, "dn": dn, "icopy": icopy, "leak": worst_leak, "t_reset": float(np.mean(widths)),
            "t_pfd": float(np.mean(delays)), "r": r, "c1": c12 - c2, "c2": c2, "c_pump": c_pump,
            "r_boost_shares": shares_boost, "r_boost": r_boost}


def parse_load(text):
    """Capacitance of the other blocks on vctrl: the same at 1 and 100 MHz, since they are gates and junctions."""
    found = re.search(rf"^load c {NUMBER} low {NUMBER}\s*$", text, re.M)
    if not found:
        raise BlockError("load deck: no vctrl capacitance")
    high, low = float(found.group(1)), float(found.group(2))
    if not 0 < high < 5e-12 or abs(low - high) > 0.2 * high:
        raise BlockError(f"load deck: vctrl capacitance {high:.3g} F at 100 MHz, {low:.3g} F at 1 MHz")
    return high


def controller_current(times, errors, params):
    """The model's V/I current on a time grid for a train of steady errors (one a cycle from T0).

    params: (offset A, kp, kd, tau_ota, tau_d, tau_steer, release delay, turn-on delay, I_CP, t_on, t_off), currents
    per I_CP/T of mean error; boost_en rises at t_on and falls at t_off, and the switch follows each after its delay.
    """
    offset, kp, kd, tau_o, tau_d, tau_s, delay, delay_on, reference, t_on, t_off = params
    drive = controller_drive(times, errors, kp, kd, tau_o, tau_d)
    out = np.empty(times.size)
    for k, t in enumerate(times):
        if t < t_on + delay_on:
            steer = 0.0
        elif t < t_off + delay:
            steer = 1.0 - np.exp(-(t - t_on - delay_on) / tau_s)
        else:
            steer = (1.0 - np.exp(-(t_off + delay - t_on - delay_on) / tau_s)) * np.exp(-(t - t_off - delay) / tau_s)
        out[k] = steer * (offset + reference * drive[k] / T_REF)
    return out


def controller_drive(times, errors, kp, kd, tau_o, tau_d):
    """k_p x + k_d y of the model's OTA filter and derivative on a time grid, for one steady error a cycle."""
    if abs(tau_o - tau_d) < 1e-3 * tau_d:
        tau_o = 1.001 * tau_d
    x = z = 0.0
    out = np.empty(times.size)
    previous = times[0]
    for k, t in enumerate(times):
        dt = t - previous
        previous = t
        cycle = int(np.floor((t - T0) / T_REF))
        drive = 0.0
        if 0 <= cycle < len(errors):
            within = t - (T0 + cycle * T_REF)
            if within < abs(errors[cycle]):
                drive = np.copysign(T_REF, errors[cycle])
        eo = np.exp(-dt / tau_o)
        ed = np.exp(-dt / tau_d)
        gain = (x - drive) * tau_o / (tau_o - tau_d)
        z = drive + gain * eo + (z - drive - gain) * ed
        x = drive + (x - drive) * eo
        out[k] = kp * x + kd * (x - z)
    return out


def parse_idle(text, vdd, reference):
    """The V/I's output current at zero input against its output voltage, as (V, A relative to VC_MID): the
    fit's offset holds at VC_MID, where the staircase runs."""
    found = re.search(rf"^idle {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*$", text, re.M)
    if not found:
        raise BlockError("load deck: no V/I idle current")
    shares = [float(x) for x in found.groups()[0::2]]
    idle = [float(x) for x in found.groups()[1::2]]
    if np.any(np.diff(shares) <= 0) or max(abs(x) for x in idle) >= 0.5 * reference:
        raise BlockError(f"load deck: V/I idle current {idle} A at {shares} of vdd")
    middle = int(np.argmin([abs(share - constants.TAPS["mid"]) for share in shares]))
    if abs(shares[middle] - constants.TAPS["mid"]) > 1e-3:
        raise BlockError(f"load deck: no V/I idle current at VC_MID among {shares}")
    return [share * vdd for share in shares], [x - idle[middle] for x in idle]


def _cycle_index(level):
    """Index of the last cycle of a level in the staircase."""
    return sum(cycles for _, cycles in CONTROL_LEVELS[:level + 1]) - 1


def parse_control(text, data_path, vdd):
    from scipy.optimize import least_squares

    bound = re.search(rf"^bound hi {NUMBER} lo {NUMBER}\s*$", text, re.M)
    if not bound:
        raise BlockError("load deck: no V/I bound")
    reference = 4 * 9e-6 * vdd / 1.8
    limit = float(bound.group(1)) / reference
    limit_sink = -float(bound.group(2)) / reference
    if limit <= 0 or limit_sink <= 0:
        raise BlockError(f"load deck: the V/I bound has the wrong sign ({limit:.3g}, {-limit_sink:.3g} I_CP)")

    idle_vctrl, idle = parse_idle(text, vdd, reference)

    try:
        data = np.loadtxt(data_path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockError(f"controller deck: no waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] < 6:
        raise BlockError("controller deck: waveform columns missing")
    t, current, high, low, clock, ref = data[:, :6].T
    _, _, errors, t_on, t_off = control_waveforms()
    if t[-1] < T0 + (len(errors) - 0.5) * T_REF:
        raise BlockError("controller deck: the run stopped early")

    # strobe instants after each reference edge
    half = 0.5 * vdd
    rising = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    strobes = t[rising] + (half - clock[rising]) / (clock[rising + 1] - clock[rising]) * (t[rising + 1] - t[rising])
    ref_edges = T0 + np.arange(len(errors)) * T_REF
    delays = []
    for edge in ref_edges[1:]:
        after = strobes[(strobes > edge) & (strobes < edge + 0.5 * T_REF)]
        if after.size:
            delays.append(after[0] - edge)
    if len(delays) < len(errors) - 2:
        raise BlockError(f"controller deck: {len(delays)} strobes for {len(errors)} cycles")
    t_strobe = float(np.median(delays))

    def strobed(vector, cycle):
        return float(np.interp(ref_edges[cycle] + t_strobe, t, vector))

    def mean_current(cycle):
        window = (t >= ref_edges[cycle]) & (t < ref_edges[cycle] + T_REF)
        return float(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]))

    # steady levels: 0, +0.8, +1.4, 0, -0.8, -1.4 ns
    level_error = [level for level, _ in CONTROL_LEVELS]
    steady = [mean_current(_cycle_index(k)) for k in range(len(CONTROL_LEVELS))]
    slope = (steady[1] - steady[4]) / (level_error[1] - level_error[4]) / 1e-9
    kp_steady = slope * T_REF / reference
    if kp_steady <= 0:
        raise BlockError(f"controller deck: the V/I current falls with the phase error (kp {kp_steady:.3g})")

    # window thresholds: each latch's strobed input follows a first-order lag of a straight line in the error,
    # fitted over the whole staircase, so levels shorter than the comparator's settling still serve
    steps = len(errors) - RELEASE_CYCLES
    cycle_errors = np.asarray(errors[:steps])

    def lagged(tau):
        out = np.empty(steps)
        mean = cycle_errors[0]
        keep = np.exp(-T_REF / tau)
        for k in range(steps):
            mean = cycle_errors[k] + (mean - cycle_errors[k]) * keep
            out[k] = mean
        return out

    def threshold(vector, sign):
        samples = np.array([strobed(vector, k) for k in range(steps)])

        def misfit(x):
            a, b, tau = x
            return a + b * lagged(tau * 1e-9) * 1e9 - samples

        scale = max(np.ptp(samples), 1e-3)
        fit = least_squares(misfit, (samples[0], sign * scale, 40.0), bounds=([-5, -10, 1], [5, 10, 500]))
        a, b, tau = fit.x
        rms = np.sqrt(np.mean(fit.fun ** 2))
        if not fit.success or rms > 0.05 * scale:
            raise BlockError(f"controller deck: the latch input does not follow the error (misfit {rms:.3g} V)")
        if b * sign <= 0:
            raise BlockError("controller deck: a latch input moves against the error")
        edge = -a / b * 1e-9
        if edge * sign <= 0:
            raise BlockError(f"controller deck: a window edge at {edge * 1e9:.3g} ns lies on the wrong side")
        return abs(edge), tau * 1e-9

    window_hi, tau_hi = threshold(high, 1.0)
    window_lo, tau_lo = threshold(low, -1.0)

    # dynamics: the V/I current's cycle means against the model's, over the staircase and the release
    grid = np.arange(T0, T0 + len(errors) * T_REF, 0.1e-9)
    cycle_of = np.minimum(((grid - T0) // T_REF).astype(int), len(errors) - 1)
    counts = np.bincount(cycle_of, minlength=len(errors))
    measured = np.array([mean_current(k) for k in range(len(errors))])

    def residual(x):
        offset, kp, kd, tau_o, tau_d, tau_s, delay, delay_on = x
        model = controller_current(grid, errors, (offset, kp, kd, tau_o * 1e-9, tau_d * 1e-9, tau_s * 1e-9,
                                                  delay * 1e-9, delay_on * 1e-9, reference, t_on, t_off))
        return (np.bincount(cycle_of, weights=model, minlength=len(errors)) / counts - measured) / reference

    start = (steady[0], kp_steady, 2.0, 15.0, 10.0, 20.0, 20.0, 40.0)
    fit = least_squares(residual, start, bounds=([-reference, 0, 0, 1, 1, 1, 0, 0],
                                                 [reference, 20, 50, 200, 200, 500, 100, 150]),
                        x_scale=(reference, 1, 1, 10, 10, 10, 10, 10), max_nfev=400)
    if not fit.success:
        raise BlockError(f"controller deck: the fit did not converge ({fit.message})")
    offset, kp, kd, tau_o, tau_d, tau_s, delay, delay_on = fit.x
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))

    # the model lags the latch input behind its own k_p x + k_d y, so the lag is fitted against that drive:
    # the lag against the error above also holds the OTA filter's and would count it twice
    from scipy.signal import lfilter

    drive = controller_drive(grid, errors, kp, kd, tau_o * 1e-9, tau_d * 1e-9)
    strobe_index = np.searchsorted(grid, ref_edges[:steps] + t_strobe)

    def lag_strobed(tau):
        keep = np.exp(-(grid[1] - grid[0]) / tau)
        lagged_drive, _ = lfilter([1 - keep], [1, -keep], drive, zi=[keep * drive[0]])
        return lagged_drive[strobe_index]

    def latch_lag(vector, sign):
        samples = np.array([strobed(vector, k) for k in range(steps)])
        scale = max(np.ptp(samples), 1e-3)

        def misfit(x):
            a, b, tau = x
            return a + b * lag_strobed(tau * 1e-9) * 1e9 - samples

        fit = least_squares(misfit, (samples[0], sign * scale, 40.0), bounds=([-5, -10, 1], [5, 10, 500]))
        lag_rms = np.sqrt(np.mean(fit.fun ** 2))
        if not fit.success or lag_rms > 0.05 * scale or fit.x[1] * sign <= 0:
            raise BlockError(f"controller deck: the latch input does not follow k_p x + k_d y (misfit {lag_rms:.3g} V)")
        return fit.x[2] * 1e-9

    tau_hi = latch_lag(high, 1.0)
    tau_lo = latch_lag(low, -1.0)
    return {"kp": float(kp), "kd": float(kd), "tau_ota": tau_o * 1e-9, "tau_d": tau_d * 1e-9,
            "tau_steer": tau_s * 1e-9, "steer_delay": delay * 1e-9, "steer_on_delay": delay_on * 1e-9,
            "idle_vctrl": idle_vctrl, "idle": [float(offset + current) / reference for current in idle], "limit": limit, "limit_sink": limit_sink, "window_hi": window_hi, "window_lo": window_lo,
            "t_strobe": t_strobe, "tau_window": 0.5 * (tau_hi + tau_lo), "kp_steady": float(kp_steady), "offset_a": float(offset), "fit_rms": rms}
