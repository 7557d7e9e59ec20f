# Sampled loop model

The model is the analog half of MAPID written as a plant of the logic: each call advances the loop by one
reference cycle from the outputs that `mapid_ctrl` holds in that cycle (band, pump code, kp, kd, window,
P and S, vcsel, cp_en, hold, boost_en) and returns the FBCLK edges of the cycle, the window comparator's
decision and the outputs of vcmon. The sequencer, the band search, the trim, the lock detector and the boost
FSM are not in the model. They run as the SystemVerilog itself in Icarus through `model/cosim.py`, so the
codes and the boost timing that the model sees are the logic's own.

| file | contents |
|---|---|
| `model/loop.py` | `Loop`, the plant: PFD, pump, loop filter, ring, divider and the gated controller |
| `model/parameters.py` | `Parameters` (JSON in and out), `Parameters.from_design(table)`, `measure(folder)` |
| `model/blocks.py` | the four block decks that `measure` runs at the corner and their readers |
| `model/response.py` | closed-loop transfer at a lock point: -3 dB bandwidth and peaking |
| `model/plot_response.py` | the figure below, from the model bench's run folders |
| `model/settling.py` | settling time and overshoot, the definition shared with the transistor loop |
| `benches/model_bench.py` | the `model` bench |
| `model/phase_noise.py` | phase noise by source through the closed loop and the integrated jitter (`doc/noise.md`) |

## Equations

Time runs from the rising REF edge of the cycle, t = 0, to T = 1/f_ref. The cycle is cut at every PFD edge,
at the end of the reset pulse, at the comparator's strobe and at the steering switch's delay, and into
steps of at most T/40 between them. Over each step the pump's state is constant, so its charge is exact.

**PFD.** REF sets UP at t = 0 and an FBCLK edge sets DN. Once both are set they clear together t_rst later,
so an aligned pair leaves two pulses of width t_rst. The delay from an input edge to UP or DN is the same on
both sides and moves no charge, so it is measured and reported but does not enter the loop.

**Pump.** With UP and DN as 0/1, the current into vctrl is

    i_cp = UP * I_up(code, v) - DN * I_dn(code, v) + I_leak

with I_up and I_dn measured for codes 0, 7 and 15 at VC_MID and for code 7 also at VC_LO and VC_HI, the other
codes following code 7's change with vctrl, since a code only scales the sources behind the same output
devices. Currents are interpolated linearly in code and vctrl, so each N's current is the one at its own lock
voltage. The pump is off (I_leak alone) while cp_en is low.

**Loop filter.** With v1 on C1 (behind R) and v2 = vctrl on C2, a constant current i over a step dt moves

    v_mean = (C1 v1 + C2 v2) / (C1 + C2)      by   i dt / (C1 + C2)
    d = v2 - v1                               to   d e^(-a dt) + i / (C2 a) (1 - e^(-a dt)),   a = 1/(R C1) + 1/(R C2)

which is the exact solution, so the charge of every pulse lands on C2 first and spreads to C1 through R.
C2 is all the capacitance on vctrl, not only `lf`'s shunt capacitor: the gate of the oscillator's V-I, the
pump's output and vcmon and vcforce add about 40 % to it, which lowers the pump's proportional step and the
loop's phase margin. While boost is on, `lf`'s shunt lowers R to the measured R_b(vctrl); its gates are slewed by the same RC as the
controller's steering switch, so the model moves R with the same state s (below): R = R + (R_b − R) s.
While vcsel selects a preset, vctrl is held at its tap and C1 follows it through R.

**Ring and divider.** Each band's f(vctrl) is a monotone cubic through the seven measured points over the
window, continued straight beyond it. The divider's phase advances by the integral of f over each step
(Simpson's rule on the exact v2), and an FBCLK edge follows t_div after the phase reaches N. The counter
takes P and S for the next period just after that edge. The logic moves P and S on the falling REF edge, so
an edge in the first half of a cycle opens a period of that cycle's ratio and an edge in the second half one
of the next cycle's. In lock the edge sits at the rising REF edge, so an NDIV write divides by the new N from
the first edge after the falling REF edge that moved P and S, as the transistor divider does. K_VCO at any N
is the slope of the cubic at that N's lock voltage.

**Controller.** x is the OTA filter's output in seconds of mean phase error. Its transconductor is a pump of
I_max into R_F || C_F, so during a PFD pulse it slews at full current and the cycle mean of x is the mean
phase error:

    tau_ota dx/dt = T (UP - DN) - x          (x = 0 while hold is high)
    tau_d   dz/dt = x - z,   y = x - z       (lossy derivative)
    I_c = I_ref ((k_p x + k_d y) / T + i_0(vctrl)),  bounded to [-L_sink I_ref, L_src I_ref]
    i_vctrl = s I_c,   tau_s ds/dt = b - s,   b = boost_en delayed by t_on when it rises and by t_sd when it falls

where I_ref is the trimmed pump current at VC_MID (the controller's currents are copies of it). i_0 is the
V/I's output current at zero error in units of I_ref. Its output mirrors see vctrl on their drains, so i_0
falls as vctrl rises, through zero near VC_MID (about +0.09 at VC_LO and -0.08 at VC_HI at tt). Far from
VC_MID the boosted loop therefore settles with a small phase error that balances i_0, and the release takes
i_0 out of vctrl as well. Removing s takes I_c out of vctrl, whose voltage then steps by about I_c R: the
hand-over bump. The steering switch's gates are slewed by an RC, and the current changes path when they
cross, so the turn-on waits t_on (about 50 ns, 2.5 reference cycles) while the release starts after a few
ns. The shunt of `lf` has gates slewed the same way and follows the same s. The kp and kd codes add pairs of
3, 2 and 4 units, so codes 0 to 3 give 3/5, 1, 7/5 and 9/5 of the gain measured at code 1.

**Window comparator.** The latch input w follows k_p x + k_d y with the preamplifier's lag tau_w and is
read at the strobe t_s after REF. Its thresholds are the measured steady phase errors at which each latch
changes sign, mapped through the same x, y and w so that a steady error exactly at an edge reads at the edge;
window codes scale them by 0.75, 1, 1.5 and 2. vcmon reads vctrl against VC_LO and VC_HI at the cycle's end.

**Closed-loop response.** For bandwidth and peaking the loop is linearised at each N's lock point (I_cp and
K_VCO taken there) and sampled once a reference cycle: the pump's charge I_cp T e / 2 pi lands at the start of
the cycle and the filter and ring run free until the next sample,

    L(z) = (I_cp T / 2 pi) c (zI - Phi)^-1 Phi b,   Phi = e^(A T),   H(z) = L / (1 + L)

with state (v1, v2, feedback phase) and A from the filter and the ring. Bandwidth is the frequency at which
|H| falls to -3 dB and peaking is the largest |H| in dB, boost off.

## Parameters

Every figure below comes from the corner's own decks, run inside the bench that uses it (`measure(folder)`
writes them under `folder/model_blocks`, four one-thread ngspice runs, two side by side: about 27 s for the
controller, 75 s for the oscillator, 25 s for the pump and 4 s for the load deck (load on vctrl, loop filter and
the V/I's operating points) at tt on a machine shared with other runs, 2026-12-23). Nothing is cached or shared
between benches.

| parameter | deck | how |
|---|---|---|
| f(vctrl) of 8 bands, 7 points | `vco`: bias, V-I and ring | 16 periods counted at each of VC_LO, VC_T1, VC_MID, VC_T2, VC_HI and two midpoints, taps from the bias ladder's operating point |
| I_up, I_dn (codes 0, 7, 15 at VC_MID; code 7 at VC_LO and VC_HI) | `pump`: bias, PFD and pump | plateau of 5 ns pulses, vctrl held at the tap, iref from the bias block |
| I_ref of the controller | `pump` | icopy into an equal 4/1 device, times 4 |
| I_leak | `pump` | mean current with cp_en low, worst of codes and taps |
| t_rst, PFD delay | `pump` | widths of UP and DN at aligned edges; REF to UP |
| R, C1 | `load`: lf | admittance at 1 kHz and 100 MHz |
| C2 | `load` and `pump` | lf's shunt capacitor at 100 MHz, plus the pump's output, the oscillator's V-I, vcmon and vcforce on vctrl at VC_MID (0.33 pF beside lf's 0.87 pF at tt) |
| R_b at VC_LO, VC_MID, VC_HI | `load`: lf with boost_en high | admittance at 100 MHz, straight between the taps |
| k_p, k_d, tau_ota, tau_d, tau_s, t_sd, t_on | `control`: filter, PD, V-I, comparator | cycle means of the V-I current over a staircase of steady errors (0, ±0.8, ±1.4 ns), with boost_en rising 6 ns into the first nonzero level and falling at the end, fitted by the model's own equations |
| i_0 at VC_LO, VC_MID, VC_HI | `load` and `control` | the V-I alone with vpd at vcm and its output held at each tap (operating point, `load`), taken relative to VC_MID and added to the fit's offset at zero error (`control`) |
| window edges | `control` | strobed latch inputs over the staircase, fitted as a lag of a straight line in the error; each edge is that line's zero |
| tau_w | `control` | the same strobed inputs fitted as a lag of the model's own k_p x + k_d y, so that the OTA filter's lag is not counted twice |
| t_s | `control` | the latch clock's rise after REF |
| L_src, L_sink | `load` | the V-I with vpd at VDD and at 0 V (operating point) |
| t_div | design value, 0.6 ns | not measured yet; a fixed delay of the feedback edge shifts the static phase, not the dynamics |

`Parameters.from_design(table)` builds the same object from a band table of `tests/cases/band_tables` and the
design values of every other block (the code law of the pump with no mismatch or leakage, the drawn R, C1 and
C2, the planned controller gains, poles and windows); the `sources` field of the JSON says which values are
design values.

## Settling and overshoot

One definition serves the model bench and the agreement between model and transistors (`model/settling.py`).

- Frequency step (a one-step N change): each feedback period gives N/T_fb, N being the ratio the divider
  counted in it. Of the periods that open after the step, settling ends with the last one outside 500 kHz of
  N f_ref. Overshoot is the largest excursion beyond N f_ref, away from the start, in % of the step.
- Phase step: each cycle gives the offset of the FBCLK edge from its REF edge. Settling ends with the last
  cycle outside 2 % of the step around the final offset, and overshoot is the largest excursion beyond the
  final offset in % of the step.

The frequency criterion is the specification's own lock condition, and N/T_fb is what both the transistor
bench and the logic can observe cycle by cycle. A phase step leaves the frequency inside 500 kHz almost at
once, so it is judged on the phase it moves, against its own size, so that a step of half the smallest
window edge is resolved. Overshoot in % of each step makes the two steps comparable with each other and
across corners.

## Results

Runs of 2026-12-22 (16:16 to 16:35), `signoff sim signoff/mapid.toml model --corner CORNER` on the schematic
blocks, 4.3 to 4.6 minutes a corner, 18 co-simulations of the logic of them. These runs measured the pump at
all three taps for every code (3.4 minutes of one core for the decks); the tt run of 16:37 with the shorter
pump deck above gives the same figures.

These runs predate the last controller and ring changes. The clean-clone CI run of commit ea2d4f4 on the same
day, with those changes, gave as worst figures bandwidth 2.16 to 3.07 MHz (ff_cold, N = 14, missed), peaking
2.58 dB, lock 1.42 µs (ss_hot) and a speed-up of 0.80 to 0.84 (missed); the README's table holds them.

| corner | bw_min_mhz | bw_max_mhz | peaking_max_db | lock_time_us | lock_time_boost_off_us | lock_speedup |
|---|---|---|---|---|---|---|
| tt | 2.308 | 2.402 | 2.080 | 1.120 | 0.920 | 0.803 |
| ss_hot | 2.160 | 2.637 | 1.733 | 1.420 | 1.160 | 0.817 |
| ff_cold | 2.437 | 3.058 | 2.564 | 0.900 | 1.120 | 0.809 |
| ff_hot | 2.483 | 2.567 | 2.354 | 0.900 | 1.220 | 0.841 |

Bandwidth at ff_cold misses the specification's 2.8 MHz at N = 14, where the loop locks at 0.72 V on the
bottom band with code 6 (an earlier run of the same day, before the oscillator's V-I changed, locked there at
0.48 V and missed the 3 dB peaking instead, 3.03 dB). The lock speed-up misses 1.5 at every corner: the
boosted loop is slower than the plain loop (below).

![closed-loop response](model_response.png)

The figure shows each corner's widest and narrowest N after the logic's trim, from the runs above.

Runs of 2026-12-23 (04:27 to 04:52), the same command with the large-signal model of the next section (the
divider's reload, the steering switch's turn-on, the V/I's idle current and the load on vctrl), on the
schematic blocks and logic of commit 76aeaad, 4.6 to 6.6 minutes a corner on a shared machine:

| corner | bw_min_mhz | bw_max_mhz | peaking_max_db | lock_time_us | lock_time_boost_off_us | lock_speedup |
|---|---|---|---|---|---|---|
| tt | 2.231 | 2.430 | 2.283 | 1.020 | 0.880 | 0.843 |
| ss_hot | 2.181 | 2.720 | 1.863 | 0.960 | 1.120 | 1.167 |
| ff_cold | 2.411 | 3.069 | 2.745 | 0.980 | 1.120 | 1.125 |
| ff_hot | 2.393 | 2.501 | 2.580 | 1.160 | 1.220 | 0.800 |

The CI run of 76aeaad gave speed-ups of 1.59, 1.63, 1.33 and 0.86 with the model before those changes. The
corrected model agrees with the transistors' N step within 12 % (next section), and the transistors' boosted
N step at tt, 1.03 µs, is itself slower than the model's plain loop, 0.86 µs at N = 22. The boosted locks
spread widely over N at one corner (0.58 to 0.96 µs at ss_hot) while the plain ones do not (1.10 to 1.12 µs).

## Agreement with the transistor loop

The loop bench runs the transistor loop started in lock through a reference phase step (boost off) and a
one-step N change, 22 to 21, whose NDIV write forces boost on, and compares them with the same steps of the
model. Against the transistor runs of the clean-clone CI run of commit 76aeaad (the tt N step from a
rerun of its deck 1.76 µs long, since the CI run ended 0.96 µs after the step, still outside 500 kHz), the
model before and after the changes below gives the table that follows. The model's figures come from the
loop bench's own step functions on parameters that `measure` took from each corner's decks on 2026-12-23,
with the logic of commit 76aeaad through cocotb. The transistors' phase step at tt is read from the CI run's
started-in-lock run by the bench's own definitions.

| corner | step | transistors | model before | model after |
|---|---|---|---|---|
| tt | phase | 0.750 µs, 22.9 % | 0.810 µs, 21.6 % | 0.810 µs, 22.9 % |
| tt | N | 1.030 µs, 28.6 % | 0.570 µs, 21.7 % | 1.030 µs, 25.8 % |
| ss_hot | phase | 1.050 µs, 21.2 % | 0.990 µs, 18.1 % | 0.970 µs, 19.4 % |
| ss_hot | N | 0.850 µs, 24.4 % | 0.650 µs, 19.6 % | 0.950 µs, 26.5 % |
| ff_cold | phase | 0.650 µs, 27.6 % | 0.670 µs, 25.3 % | 0.670 µs, 26.6 % |
| ff_cold | N | 0.850 µs, 30.9 % | 0.770 µs, 26.0 % | 0.850 µs, 32.4 % |
| ff_hot | phase | 0.690 µs, 27.2 % | 0.690 µs, 23.6 % | 0.690 µs, 25.0 % |
| ff_hot | N | 0.930 µs, 32.9 % | 0.850 µs, 27.0 % | 0.910 µs, 27.9 % |

The worst settling difference is now 11.8 % (ss_hot) and the worst overshoot difference 15.2 % (ff_hot).
In the loop bench of the clean-clone CI run of commit c5525cd (trim on the nearest pair, so ff_hot takes pump
code 9 for 10) the rows read at most 11.8 % (settling, ss_hot) and 15.7 % (overshoot, ff_hot); the transistors'
tt N step settles in 1.030 µs there, the model's in 1.030 µs.
Four effects, each missing from the model before, account for the change:

- The model's divider took the new ratio one period late. It read P and S at the phase crossing, 0.6 ns
  before the FBCLK edge, from the cycle that was still showing the old ratio, so the model's step began
  0.95 ns of phase (one output cycle) smaller than the transistors'.
- The steering switch turns on about 50 ns after boost_en rises (t_on), not after the release's few ns, so
  the controller adds nothing for the first two to three cycles after the NDIV write and the phase error
  grows further (3.2 ns at tt against 2.3 ns).
- The V/I's idle current i_0 follows vctrl. After a step down vctrl sits 0.25 to 0.35 V below VC_MID and the
  V/I sources about 2 µA with no error, which the boosted loop balances with a standing phase error and
  which leaves vctrl at the release. That is the dip of 2 to 3 MHz two cycles after the release.
- C2 is 40 % larger than `lf`'s capacitor alone, which deepens the undershoot and slows the tail.

Two differences remain. The transistors' undershoot is still 1 to 3 MHz deeper at tt and ff_hot. A rerun of
the tt N step that records `lf`'s internal nodes shows its shunt taking 60 to 120 ns after boost_en rises to
lower R (7.9 kΩ to 1.6 kΩ for the half it shunts), later and more gradually than the steering switch, and
the steering switch's own turn-on spreads over two cycles where the model's takes one. The model's boost is
also released two to four cycles after the transistors' (tt and ss_hot). The comparator's staircase never
returns a latch input from a large fb-leading error, and a controller deck driven by the tt loop's own error
sequence fits a lag of 57 ns where the staircase gives 65 ns, and the transistors' latch trips two cycles
before the model's on that sequence. A staircase that also returns from -1.4 ns fails its own fit at ss_hot (misfit 26 mV), so it was not
kept. The N step's settling is also fragile at tt, where both tails approach the 500 kHz edge slowly. A
0.3 MHz change of the model's tail moved its settling between 0.75 and 1.03 µs while these effects were
added one at a time.

The transistors' phase step at ff_cold later settled 38.5 % slower than the model's (CI runs of 1fa693c and
84f4a86). The cause was the transistor deck, not the model: at its 18.2 ps time step the pump's charge a cycle
was a sawtooth in the phase error (the feedback edge falls anywhere between two time points), flat where the
step's tail sat (`doc/failures.md`). With time points every 8 ps over −64 to +440 ps about each reference edge in
the started-in-lock run and the N step, the clean-clone CI run of 945736f read 2.9 to 6.1 % of settling
difference and 4.9 to 19.6 % of overshoot difference at the four corners, the model unchanged.

## Boosted lock

On a step of N (22 to 21 at tt) the boost cuts the undershoot from 28 to 19 MHz, but the boosted loop then
approaches the target on a tail of about 250 ns, close to R C1 = 270 ns, and is released after 23 cycles still
about 4 MHz low. Removing I_c then steps vctrl by about I_c R (the hand-over bump), and the plain loop needs
another 35 cycles for the last 4 to 5 MHz. The boost's proportional current enters the same node as the
pump's, so it scales the loop gain as a larger pump would: omega_n grows 1.49 times but zeta grows with it,
from 0.80 to 1.19, and the derivative adds damping. One closed-loop pole then lies near the filter's zero at
1/(R C1), and its residue is the slow tail. The kp and kd codes and the hold length hardly move the lock time,
since they leave that pole in place.

Runs of the model with the logic through cocotb, N = 22 to 21, on the block parameters of the tt run of
15:51 (the controller's reference then taken from the pump current, not from its copy), lock with boost and
without:

| change | boosted lock | speed-up |
|---|---|---|
| none (kp = 1, kd = 1, hold 16, switch 7 ns) | 1.08 us | 0.82 |
| kp = 0, kd = 0 | 1.04 us | 0.85 |
| kp = 3, kd = 3 | 1.06 us | 0.83 |
| hold 4, 8 or 32 cycles | 1.06 to 1.08 us | 0.82 to 0.83 |
| release slewed over 300 ns | 0.76 us | 1.16 |
| R shunted to 0.67 R while boost is on | 0.58 us | 1.52 |
| R shunted to 0.5 R, kp = 3 | 0.48 us | 1.83 |
| R shunted to 0.5 R, kp = 3, release slewed over 300 ns | 0.44 us | 2.00 |

Lowering R while the boost is on moves the filter's zero, and with it the slow pole, up in frequency, as the
gear shift of a charge-pump loop does, and kp = 3 restores the damping (zeta about 0.72 at omega_n x 1.8).
Over N = 14 to 22, on each corner's parameters of the same day, the last row gives boosted locks of 0.44 to 0.64 us at tt, 0.56 to 0.58 us at ss_hot, 0.48 to
0.60 us at ff_cold and 0.68 to 0.78 us at ff_hot, and speed-ups of at least 1.44, 2.00, 1.46 and 1.06. The plain
loop at ff_hot settles in 0.74 to 0.76 us at five of the nine N, so a ratio of 1.5 there needs a boosted lock
near 0.5 us.

A kp code above 1 raises vpd and so narrows the comparator's window in ns, which the model's thresholds (held
at the measured window in ns for every code) do not follow; the design raises the V/I's gain instead (26 kΩ
degeneration for 41 kΩ, 1.4 times kp and kd at the V/I, with vpd and the window unchanged) and shunts R to
about 0.6 R while boost is on (`lf`). Model runs of N = 14…22 with the logic through cocotb, on the blocks of
the tt and ss_hot runs of 21:42 to 22:05 (V/I at 1.4 times, R_b set in the parameters), worst speed-up over N:

| R_b / R | tt | ss_hot | what limits it |
|---|---|---|---|
| 0.65 | 1.23 (N = 19) | 1.30 (N = 21) | a slow tail, then the release bump crosses 500 kHz |
| 0.55 | 1.07 (N = 22) | 1.63 | the release bump |
| 0.60 | 1.53 | 1.61 | |

`lf` is drawn for 0.60 (9.4 to 9.6 kΩ of 15.7 kΩ at tt over the window). The same runs with the shunt at 0.65
gave 1.33 at ff_cold and 0.86 at ff_hot, where ctrl_pd's gain is 32 % low. A ctrl_pd whose gain tracked the
corners gave 1.61, 1.63, 1.35 and 1.29 at tt, ss_hot, ff_cold and ff_hot in the model bench of the CI run of
commit 815102e, but the transistor loop limit-cycled with it (`doc/failures.md`), a large-signal effect that the
model's small-step fit of the controller does not hold; it was taken back.
