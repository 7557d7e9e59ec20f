# Noise bench

The `noise` bench (`benches/noise.py`, a command bench on every leaf) estimates the locked loop's integrated
jitter, 10 kHz to 25 MHz, at one corner. Its figures are estimates from `.noise` and simulated sensitivities:
no noiseless transient is read as jitter, and nothing is taken from another bench.

| file | contents |
|---|---|
| `benches/noise.py` | the bench: decks, runs, the figures and the plot of phase noise by source |
| `benches/noise_measure.py` | kick responses and the ISF, the generators of a `.noise` run, leaves flattened so that every node can be held, crossings along an edge's path |
| `benches/noise_ring.sp` | the oscillator as in the loop, vctrl held (settling, fine and kick runs) |
| `benches/noise_points.sp` | the ring's noise at bias points of its cycle |
| `benches/noise_sources.sp` | the V-I with the bias block, the pump with both switches on, the loop filter |
| `benches/noise_edges.sp` | the switching nodes on the output and feedback paths, each at mid-swing |
| `benches/noise_prep.sp` | the bias block's operating point and each `res_xhigh_po`'s resistance |
| `model/phase_noise.py` | the equations below |
| `tests/unit/test_noise.py` | known answers, factor and sign, garbled inputs |

## What it runs

1. **Blocks.** The model's oscillator, pump and vctrl-load decks (`model/blocks.py`) give the band table, the
   pump currents, R, C1, C2 and the reset pulse. The controller takes its design values: boost is off in lock
   and the codes do not depend on it. The logic's band search and trim (`cosim.calibrate`, the SystemVerilog
   in Icarus) choose band and pump code for N = 14 (700 MHz) and N = 22 (1100 MHz), the two ends of the range,
   and each lock voltage comes from the band table. Steps 2 to 5 run for both lock points side by side, and
   `jitter_ps` is the larger of the two (the figures of each carry `_n14` and `_n22`).
2. **Oscillator (trap).** The V-I, the ring on that band, `outbuf` into 100 fF and the divider on ring2, with
   vctrl held at the lock voltage and `vbp` at the bias block's operating point (it reaches the V-I only
   through the 7.5 kHz base filter). 70 periods at 50 steps a period from the ring's start, then 10 to 30 at
   200 steps that end past a feedback edge and record every node of the edge paths.
3. **Kicks.** From that state, without the divider's counter (its clock load a 20 fF capacitor), 43 triangles
   of 10 ps at 200 steps a period: 12 phases on each ring node (5 fC), 6 on ictl (10 fC), signs alternating
   so that the edges stay within a few ps of the plan, and one that repeats the first with the other sign.
   Each kick is followed by 7 periods; ring1's rising edges, after 3 of them settle, are fitted by a line, and
   the kick's shift Δt is the step between the lines before and after it. The ISF is
   Γ = −2π Δt / (T q) in rad per C into the node.
4. **Bias points.** 24 points along one period of the fine run; at each, ring1, ring2, ring3 and ictl are held
   at their values there and `.noise` reads each generator's noise current into each of them.
5. **Stationary sources.** The V-I and the bias block, ictl held at its mean; the pump with up and dn on (its
   reset pulse), vctrl held; `lf` with boost off, vctrl held.
6. **Edges.** `outbuf`, `divbuf`, `prescaler23` and `pcounter` connected as in the loop with their wire loads,
   every net held at its value in the fine run at the instant that a path node crosses mid-swing: the node's
   capacitance (`.ac`) and its noise current. The paths are those of CLKOUT's rising edge (a, x1, x2, x3, out)
   and of the feedback edge (divbuf g, o1, o2, out; prescaler y1, a, ao, out; counter tcb, fb).

Every `.noise` run uses the sparse solver (KLU breaks `.noise`) and 5 points a decade from 1 kHz to 2 GHz.

## Equations

Spectra are one-sided, S_φ in rad²/Hz, L = S_φ/2.

**Oscillator.** For a generator g, with A_j(τ_k, f) its noise current into held node j at bias point k and
σ_j its sign there (+ at the node where it is largest, − at the others: a channel's current leaves one
terminal and enters the other),

    E_k(f) = Σ_j σ_j Γ_j(τ_k) A_j(τ_k, f)
    S_φ,g(f) = [ (mean_k E_k(f))² + var_k E_k(f_osc) ] / (2π f)²

The mean carries the slow part of the noise (flicker and the low-frequency thermal noise, through the cycle's
mean of Γ); the variance carries the noise near the carrier's harmonics. The ring's devices are read at the
24 bias points; the V-I and the bias block are a stationary current into ictl. Their sum is the free-running
oscillator, scaled to 1100 MHz by (1100 MHz / f_osc)²; `l1m_dbc` is its L(1 MHz) and `flicker_corner_mhz`
the offset where the part from flicker generators meets the rest.

**Pump.** Its noise reaches vctrl only while up and dn are on, t_on = t_reset of each reference period
(duty d = t_on f_ref). The cycle means fold every band onto f:

    S_i(f) = d² Σ_n S_cp(n f_ref ± f) sinc²((n f_ref ± f) t_on)

so slow noise keeps d² of its density and white noise d of it (S_cp held at its 2 GHz value above 2 GHz).

**Filter.** `lf`'s noise as the current into held vctrl, continuous.

**Edges.** A charge q at a switching node moves its crossing by q / (C s), C the node's capacitance and s its
slope, over a transition of w = swing / s. Each edge gets (S_white/2) w / (C s)² of white variance, spread
over half the edge rate (CLKOUT's rising edges, or the reference rate for the feedback edge), and slow noise
moves it by i w / (C s).

**Reference** (an assumption of the plan): a crystal of −135 dBc/Hz at 10 kHz falling as 1/f² onto
−150 dBc/Hz.

**Loop.** H = L / (1 + L) from `model/response.open_loop` at each lock point after the logic's trim,
boost off, with that point's I_CP and K_VCO. At the output:

| source | S_φ at 1100 MHz |
|---|---|
| ring, V-I and bias | abs(1 − H)² S_φ |
| reference | N² abs(H)² S_φ,ref |
| pump, filter | N² abs(H)² (2π / I_CP)² S_i |
| divider (feedback edge) | (2π N f_ref)² abs(H)² S_t |
| output buffer | (2π N f_ref)² S_t |

and the jitter is sqrt(∫ S_φ df) / (2π · 1100 MHz) from 10 kHz to 25 MHz.

## What the kit's models leave out

- **The body of `res_xhigh_po` is silent in `.noise`.** Its resistance is an expression of node voltages, which
  ngspice's `.noise` gives no thermal noise; only its heads are noisy (a 3.4 kΩ resistor read 0.28 pA/√Hz
  against 2.2 pA/√Hz from 4kT/R). The bench flattens the leaves whose `res_xhigh_po` lie on a noise path (V-I,
  bias, output and divider buffers) and puts beside each a noisy resistor of its own resistance, read at the
  corner from a copy carrying 1 µA, and a noiseless negative one, so the circuit's conductance is unchanged.
  At tt the V-I's base filter resistor and its degeneration then give 0.92 and 0.56 ps of the jitter; without
  the twins they would be missing.
- **BSIM4's channel noise comes out as NaN** for a switch in deep triode (the bias block's ladder switch at
  −40 °C, 0.45 mV across it). ngspice leaves it out of its own total; the bench leaves it out as well and
  names it in the log.

## Not simulated

- The N inside the range in CI: the bench simulates the two ends, N = 14 and 22, at every corner, about 7
  CPU-minutes a corner; `make noise-sweep` simulates every N from 14 to 22 at tt outside CI (below).
- The PFD's own timing noise, the controller (off in lock, steered into its own dump), vcforce and vcmon on
  vctrl, and the pump with its switches steered to vdum.
- The correlation of the bias block's noise in the V-I and in the pump (each is added as power), and the
  aliasing of the oscillator's noise by the sampled loop (H is taken below f_ref / 2).

## Results

Runs of 2026-12-23, `signoff sim signoff/mapid.toml noise --corner CORNER -j 2` on the schematic blocks of
commit 95552f6, one corner after the other on a shared machine. Jitter in ps rms, 10 kHz to 25 MHz, at N = 22;
each source's share of the variance in brackets.

| corner | band, code | f_osc | total | ring | V-I and bias | pump | filter | divider | output buffer | reference |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6, 6 | 1098.4 MHz | **2.73** | 0.72 (7 %) | 2.33 (73 %) | 0.68 (6 %) | 0.94 (12 %) | 0.20 (1 %) | 0.20 (1 %) | 0.28 (1 %) |
| ss_hot | 7, 12 | 1097.1 MHz | **2.52** | 0.84 (11 %) | 2.01 (64 %) | 0.73 (8 %) | 0.94 (14 %) | 0.27 (1 %) | 0.19 (1 %) | 0.27 (1 %) |
| ff_cold | 4, 3 | 1100.5 MHz | **2.59** | 0.58 (5 %) | 2.25 (75 %) | 0.61 (6 %) | 0.88 (12 %) | 0.21 (1 %) | 0.22 (1 %) | 0.29 (1 %) |
| ff_hot | 4, 9 | 1100.8 MHz | **2.23** | 0.80 (13 %) | 1.74 (60 %) | 0.61 (7 %) | 0.85 (14 %) | 0.28 (2 %) | 0.29 (2 %) | 0.29 (2 %) |

| corner | L(1 MHz), oscillator | ring alone | flicker corner | ISF linearity | CPU | wall |
|---|---|---|---|---|---|---|
| tt | −101.0 dBc/Hz | −110.2 dBc/Hz | 0.41 MHz | 0.7 % | 3.9 min | 3.2 min |
| ss_hot | −101.9 | −109.0 | 0.26 | 1.0 % | 3.7 | 3.0 |
| ff_cold | −100.9 | −111.8 | 0.59 | 0.6 % | 4.5 | 3.5 |
| ff_hot | −102.3 | −109.2 | 0.36 | 1.0 % | 3.5 | 2.9 |

The row `jitter` (12 ps) and the stretch row (9 ps) are met at every corner, with tt the worst at 2.73 ps.
The oscillator meets DR-15's L(1 MHz) ≤ −97 dBc/Hz and flicker corner ≤ 3 MHz at every corner. Against the
plan's split, the ring with its V-I takes 1.9 to 2.4 ps of its 10, the filter 0.85 to 0.94 of its 1, the
divider and the output buffer 0.29 to 0.40 together of their 1.5 and the reference 0.27 to 0.29 of its 0.5;
the pump's 0.61 to 0.73 ps is over its 0.5; its largest generators at tt are the replica branch's XMRNF,
XMRN2 and XMRPS and the down mirror's XMDNF, mostly flicker, gated by the reset pulse.

The V-I and the bias block give 60 to 75 % of the variance, most of it below 1 MHz, where it rises towards
10 kHz (figure): the flicker of the bias block's XM4 and XM6, which reaches the base mirror through its 7.5 kHz
filter, the flicker of the V-I's base source XM4 and mirror diode XM2, and the thermal noise of the base
filter's resistor XR3 and of the degeneration XR1 (0.9 and 0.5 ps at tt, through their noisy twins). The
ring's own devices give −109 to −112 dBc/Hz at 1 MHz; the largest of them, the NMOS of each stage, gives
0.27 to 0.39 ps in the loop. The ISF of a ring node has a cycle mean of 1.0 to 1.7 rad/pC and ictl's 1.9 to
3.0 rad/pC: charge put into a stage ends up on ictl, the ring's supply.

### Both ends of the range, and every N at tt

With both lock points (commit 7f45672 on a branch, 2026-12-24, `signoff sim signoff/mapid.toml noise --corner
CORNER`, one corner at a time on a shared machine): tt 2.777 ps at N = 14 (band 2, code 5) against 2.585 ps at
N = 22, ss_hot 2.899 ps at N = 14 (band 4, code 8); 7.05 and 6.86 CPU-minutes, 2.7 minutes of wall time alone.
The one-point bench of commit 8a9a522, run alone at tt just after from an export of that commit with the same
`build/` (`--out /work/tmp/n/base_tt`), read 2.585 ps, 5.12 CPU-minutes and 2.56 minutes of wall time: the
second lock point adds 1.9 CPU-minutes and 0.13 minutes of wall time. Each lock point's figures carry `_n14`
or `_n22`; `l1m_dbc`, `l1m_ring_dbc` and `flicker_corner_mhz` are N = 22's (1100 MHz), `isf_linearity_pct`
and `jitter_ps` the worst of the two, and `worst_ndiv` names the lock point of `jitter_ps`; the plot of
phase noise by source is drawn there.

`make noise-sweep` at tt (same commit and day, 20.4 CPU-minutes, 6.3 minutes of wall time), jitter in ps rms,
10 kHz to 25 MHz; the table is the bench's `build/noise_sweep_tt.md`:

| N | f_out (MHz) | band | code | vctrl (V) | total | ring | V-I and bias | pump | filter | divider | buffer | reference |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 14 | 700 | 2 | 5 | 0.8217 | 2.777 | 0.699 | 2.350 | 0.687 | 0.992 | 0.234 | 0.335 | 0.278 |
| 15 | 750 | 3 | 5 | 0.7511 | 2.818 | 0.715 | 2.396 | 0.687 | 0.995 | 0.231 | 0.314 | 0.278 |
| 16 | 800 | 3 | 5 | 0.9282 | 2.705 | 0.708 | 2.281 | 0.679 | 0.973 | 0.222 | 0.286 | 0.274 |
| 17 | 850 | 4 | 5 | 0.7905 | 2.771 | 0.707 | 2.351 | 0.685 | 0.989 | 0.221 | 0.271 | 0.277 |
| 18 | 900 | 4 | 6 | 0.9504 | 2.562 | 0.679 | 2.148 | 0.661 | 0.930 | 0.218 | 0.251 | 0.280 |
| 19 | 950 | 5 | 5 | 0.7807 | 2.761 | 0.713 | 2.345 | 0.683 | 0.984 | 0.215 | 0.241 | 0.277 |
| 20 | 1000 | 5 | 6 | 0.9250 | 2.557 | 0.685 | 2.144 | 0.660 | 0.930 | 0.214 | 0.224 | 0.279 |
| 21 | 1050 | 6 | 5 | 0.6860 | 2.828 | 0.724 | 2.430 | 0.675 | 0.973 | 0.211 | 0.216 | 0.274 |
| 22 | 1100 | 6 | 6 | 0.8173 | 2.585 | 0.680 | 2.177 | 0.663 | 0.937 | 0.212 | 0.204 | 0.281 |

The worst N at tt is not an end of the range: N = 21 reads 2.828 ps, 1.8 % over N = 14's 2.777 ps, which CI
reads. The jitter follows the trim's pump code more than the frequency: the N whose trim takes code 5 read 2.71
to 2.83 ps and those at code 6 read 2.56 to 2.59 ps, since a lower pump current narrows the loop and lets more of
the V-I's flicker through (the V-I and bias give 2.14 to 2.43 ps). The other corners' inner N are not simulated;
the row (12 ps) stands 4.2 times over the worst figure read.

![phase noise by source](phase_noise_tt.png)

The figure is the worst corner's run (tt) of the clean-clone CI run of 945736f: each source at the output and
their total, and the oscillator alone before the loop.

A corner costs 5.2 to 6.1 CPU-minutes in that CI run and took 4.9 to 5.1 of its 10 minutes there (`cpu_min` and
`wall_min` in each corner's log). Its longest chain is the oscillator's block decks, then the logic's codes, the
ring's start, and the kick run: the model's seven block decks run side by side (the oscillator's bands two to a
deck), about 45 s alone at tt (`signoff sim signoff/mapid.toml noise --corner tt`, commit fcc9929), the logic's calibration about 10 s, the oscillator's settling and fine runs 25 s,
the kicks 60 to 70 s beside the `.noise` runs (together about 15 s).
