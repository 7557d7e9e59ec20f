# Design failures

Each note gives what failed, the cause and the fix, block by block, in the order met.

## Behavioural loop

- **A cycle slip at the start.** The loop first pulled vctrl down to −0.3 V although the feedback lagged. The
  feedback started high, so the DN flop took the first instant of the run as a rising edge, and the XSPICE flops
  added 1 ns to every output. The run now starts with the feedback low, and the flops' output delays are set.

## Oscillator (`vco_v2i`, `vco_ring`)

- **Starved stages too slow for their power.** Per-stage starved inverters ran at 700 MHz on 2.3 mW. Full-swing
  stages need wide inverters, and the two starving branches burned current that never reached a node. `ictl`
  became the ring's supply node, fed with the whole V-I current: 1.1 GHz on 2.7 mW.
- **Base mirror unfiltered.** The 120-fold copy of `vbp` passed the bias line's noise to the ring, about
  −88 dBc/Hz at 1 MHz. A 2 MΩ and 8 pF filter (7.5 kHz) on the base mirror's gate brought the V-I noise to
  18.6 pA/√Hz.
- **Mirror pole in the loop.** A 60/3 V-I mirror put a 13 MHz pole in K_VCO, 7° of lag at the crossover. The mirror
  is 40/2, with its pole at 31 MHz at lock.
- **Bench ran away.** A run-length estimate read in MHz was used as Hz, giving a 51 ms transient. The estimate is
  converted and floored, so a wrong estimate fails a measure instead of running on.
- **Negative rise time.** The two crossings of a rise belonged to different edges because the ring starts between
  the levels. Both crossings are now taken after a counted mid-swing rise.
- **Top band not raised to 15 % over 1100 MHz at ss_hot with the drawn ring (RV-4; attempt of 2026-12-23,
  open).** With the extracted ring the top band reads 1189.9 MHz at ss_hot (vco bench; ring bench 1189.5 MHz) and
  the bottom band 660.2 MHz at ff_hot, against the 1265 MHz wanted and the 700 MHz limit. Two V-Is were simulated
  on copies of commit 3b828b9, `cells/vco_v2i.sch` alone changed:
  - A steeper V-I (R1 9.6 µm to 5.8 µm long, 3.4 kΩ to 2.0 kΩ) read 1269.1 MHz at ss_hot (ring bench 1268.7 MHz),
    665.7 MHz at ff_hot and 119.4 MHz of overlap, but K_VCO rose about 50 % (444 and 457 MHz/V at 1100 MHz, ss_hot
    and ff_hot): ff_cold's trim fell from codes 2–3 to code 0 at every N and its bandwidth reached 3.08 MHz at
    N = 14 (model bench; 2.50 MHz before, limit 2.8), and with `faults/bank_step_wide.patch` the overlap at ss_hot
    read 78.2 MHz instead of 18.05 MHz, so band_overlap no longer catches that fault at any corner.
  - Base and slope raised together by 4 % (M4 44 µm to 45.76 µm wide, R1 9.23 µm long) read 1210.0 MHz at ss_hot,
    673.3 MHz at ff_hot and 19.1 MHz with the fault.

  Cause: the fault is caught only at ss_hot, between bands 6 and 7 (1.95 MHz under the limit), so the top band's
  ratio f(vc_hi)/f(vc_lo) at ss_hot can hardly grow; its top can then rise only with its bottom, whose current is the base, the beta
  multiplier's copy, 1.28 times higher at ff_hot than at ss_hot, and at ff_hot that base sets fmin. Scaled as a
  whole, the V-I gains 1.5 MHz at the top of ss_hot for each MHz of fmin at ff_hot, so 1265 MHz would put fmin
  near 709 MHz. A tuning current that copies the beta current (the earlier proposed mend) raises ss_hot's slope
  against its base as the steeper V-I does and loses the fault in the same way; a Vgs-over-resistor current
  (lvt or standard nfet over xhigh_po or high_po, DC decks outside the benches) is 1.30 to 1.35 times higher at
  ff_hot, worse than the beta current. No fix within the V-I, so the circuit stays as it was. Closing the row
  needs a ring current, base and tuning alike, whose ss_hot share of its ff_hot value is about 0.85 rather than
  0.78, or another row that catches bank_step_wide. Runs: `signoff sim signoff/mapid.toml vco --corner ss_hot`
  and `--corner ff_hot`, `signoff sim signoff/vco_ring.toml ring --corner ss_hot`, `signoff sim
  signoff/mapid.toml model --corner ff_cold`, and the vco bench at ss_hot on a copy after `make layout` with the
  fault's patch applied.
- **Top band at ss_hot, second and third attempts (RV-4; 2026-12-24, open).** Both on copies of commit fcc9929, the
  V-I alone changed, the drawn ring not. The vco bench of that commit reads 1189.9 MHz at ss_hot, fmin 660.2 MHz at
  ff_hot and 618.8 MHz at ff_cold, and 18.05 MHz of overlap at ss_hot with bank_step_wide. DC decks (bias and V-I
  into a held ring supply; the extracted ring on an ideal current) gave the bounds: band 7 at ss_hot needs 1.91 mA
  for 1265 MHz, band 0 reaches 700 MHz at 1.74 mA at ff_hot and at 1.52 mA at ff_cold, and the V-I gives 1.20, 1.58
  and 1.27 mA at vc_lo (ss_hot, ff_hot, ff_cold). With ss_hot's tuning ratio held by the fault, the ring current at
  vc_lo must be at least 0.80 of ff_hot's and 0.90 of ff_cold's; it is 0.76 and 0.95, the beta copy alone 0.79 and
  0.95, the lvt input adds 26 µA at ss_hot against 73 µA at ff_hot, and the 100 kΩ bleed (x4) 40 against 67 µA.
  - Attempt 2: a pfet-lvt Vsg over xhigh_po (22 kΩ, XMa 15/1 at 2 µA/µm, a pass device and an nfet mirror with a 1.5
    MΩ start-up) sinking 25–40 µA from x in place of the bleed (1.05 times higher at ff_hot than at ss_hot, where
    the beta copy is 1.28 times higher), a standard-vt input (off at vc_lo), R1 7.05 µm long (2.5 kΩ) and 123 base
    fingers. Read (`signoff sim signoff/mapid.toml vco`): 1265.9 MHz at ss_hot, fmin 697.8 MHz at ff_hot and 692.4
    MHz at ff_cold, overlap 71.8, 167.1 and 228.1 MHz; with bank_step_wide 19.12 MHz and with bank_top_step_wide
    −30.61 MHz at ss_hot (both caught). It fails the model bench at ff_cold: peaking 3.931 dB (limit 3) at N = 14,
    band 0, vctrl 0.557 V, trim code 13: the standard input turns on across the window's bottom (band 0 at ff_cold
    692.4, 702.0, 744.8 MHz at its first three points; K_VCO's slope ratio 138 % at ff_cold and 125 % at ss_hot
    against 109 % before), so the trim reads a flat count step and the lock point sits where the gain is low. K_VCO
    at 1100 MHz rose 15 % at ff_cold (499 MHz/V) and fbound there to 2128 MHz; tt, the model bench at ss_hot and the
    divider bench were not run.
  - Attempt 3: the same Vsg sink with the lvt input kept at a quarter of its width (30/1), R1 7.0 µm and 121 base
    fingers. Read: 1257.8 MHz at ss_hot, fmin 695.4 MHz at ff_hot and 686.7 MHz at ff_cold, 18.44 MHz with
    bank_step_wide at ss_hot, K_VCO's slope ratio 116 % at ss_hot; the model bench at ff_cold read 3.198 dB of
    peaking at N = 14 (band 0, vctrl 0.525 V, trim code 6; the other N 2.57 to 2.70 dB), so the narrow input softens
    the window's bottom too. ss_hot's top is 7 MHz short in any case.

  Cause: three bounds meet near 1260 MHz. The Vsg term tracks the ring between ss_hot and ff_hot but rises 1.46
  times from ss_hot to ff_cold (Vsg grows as the temperature falls, over a flat resistor), so it pushes ff_cold's
  bottom band up as fast as it relieves ff_hot's; DC decks of about thirty variants (input type and width, base
  fingers, R1, the sink's size), checked against the vco bench, put 1265 MHz at ss_hot only with ff_hot's fmin
  within 2 MHz of 700 and the fault within 1 MHz of 20, and an input that is off at vc_lo, which is what frees
  ff_hot's bottom band, flattens the gain at the window's bottom that the trim and the loop need. Neither change is
  taken; the circuit stays as it was. A base that adds a PTAT current (ΔVgs over xhigh_po, 0.59 of its ff_hot value
  at ff_cold) to the Vsg term would, by a linear estimate from the same DC figures (not simulated), meet 0.80 and
  0.90 with about 2 % to spare and leave the lvt input as it is; not built. Runs: `signoff sim signoff/mapid.toml
  vco --corner ss_hot`, `ff_hot` and `ff_cold`, and `model --corner ff_cold`, on copies in /work/tmp/hc/ with each
  V-I, and the vco bench at ss_hot on copies after `make layout` with each fault's patch applied (bank_top_step_wide
  for attempt 2 only); DC decks in /work/tmp/hc/char.

## Output buffer (`outbuf`)

- **Duty differed by 1.5 % between a private deck and the bench.** The private deck ran without `ngbehavior=hsa`,
  on which the kit symbols' junction expressions rely. Every deck now runs with the same spiceinit as the
  sign-off runs, the loop bench's own decks included.
- **Mismatch of 1 % (sigma) with a small first stage.** A 0.5 µm nfet mismatches by 46 mV. The first inverter is
  2/4 µm, and the coupling capacitor was cut to 7.2 fF to keep the ring's load under 5 fF: sigma 0.3 %.
- **Stand-in drive faster than the ring.** The pulse stand-in hid the ring node's 140–430 ps edges and 1.2 V swing.
  The bench drives the buffer from the ring itself.
- **Results lost after the first band.** ngspice's `if` cannot read `{plot}.vector`. Each result is copied to a
  vector with `let` before it is tested.

## References (`bias`, `vcforce`, `vcmon`)

- **Start-up crawled after a supply ramp.** A diode from `vbp` to `vbn` left the beta multiplier at 0.1 µA for
  microseconds, because the pfet threshold near 1 V made it conduct weakly. A one-shot pulls `vbp` down until a
  copy of the `vbp` diode charges a node, and then draws nothing.
- **17 µA drawn while disabled.** The lvt input pair's bodies sat on the tail, so a drain junction forward-biased
  when the amplifier's output was pulled to vdd. The bodies are at vdd: 0.4 nA disabled.
- **iref 2 % low.** A 5T amplifier with a gain near 30 left 8 mV of offset on 0.4 V. The pair and loads are L = 4
  (gain near 100) and the mirror gate sits at the load diode's voltage.
- **12 mV of hysteresis in `vcmon`.** The set-reset latch loaded the StrongARM outputs unequally, depending on its
  state. An inverter on each output gives equal loads.
- **3.4 mV of hysteresis in `vcmon`.** Large latch inputs kicked the preamp outputs by 0.6 V each edge. The latch
  inputs are 1/0.15 and the preamps are cascoded.
- **Standard transmission gates near mid-rail.** With the pfet threshold near 1 V a 1/0.15 gate is 18 kΩ at 1.0 V.
  The switches in `vcforce` are lvt.
- **iref/VDD 3.5 % high at ff, 1.98 V, 125 °C.** The mirror gate follows VDD less a pfet Vsg, while the amplifier's
  tail sat at vc_lo plus an lvt Vsg. At ff_hot the lvt input device had 0.12 V across it against 0.21 V of
  saturation voltage, so the offset grew from 7 to 33 mV over the supply. The amplifier compares with the
  ladder's VDD/3 node over six resistor units: 0.22 % at ff_hot, iref at tt −0.09 % (bias bench, four corners).
- **vcmon chatter at ss, −40 °C.** The preamps ran on 0.5 µA from a gate-grounded pfet, so their outputs sat
  within 0.2 V of the rail at a gain of 1 to 5, and the latch input pairs, in triode, decided against inputs of
  up to ±30 mV. A 510 kΩ xhigh_po sets the preamp current, so the load drop is a resistor ratio (0.27–0.36 V,
  gain 3–9): one change each way at the four corners and the four crossings (bias bench).
- **vc_low changes three times on a fine ramp.** On a ramp of 0.32 mV a cycle (ten times finer than the bias
  bench's), vc_low changes three times within 0.8 mV of its threshold at tt and ff_hot; the latch keeps about
  2–3 mV of error from its last decision.
  *Cause, found on a deck of one bias and two vcmon at ff_hot:* the preamp's output difference, read at each
  strobe, is a straight line in vctrl (3.2 mV per mV) with no trace of the last decision, while the latch
  decided "above" at +0.7 mV of it and "below" at −1.4 mV. The latch's reset nodes, which the on switches
  should hold at the rails, sat 5 mV off them and differed by 1 mV with the stored state (`lx1`, `lx2`, and
  `lsb` 2 mV above vdd through an on pfet): the trapezoidal rule's undamped ringing on the latch's small nodes,
  not a stored charge. The same deck with `method=gear` changes once each way at ff_hot with no other change,
  and a TMAX ten times shorter under trap does not help. Whatever its source, a comparator with no hysteresis
  has no defined answer within a fraction of a millivolt, and a real one's noise does the same.
  *Fix:* a defined hysteresis of 0.0014·VDD (2.5 mV), a resistor ratio: while a flag is set a switch opens an
  80 kΩ (`vc_low`) or 96 kΩ (`vc_high`) piece of its divider, so the flag is released nearer the tap than it
  is set. A first try with 63 kΩ and 77 kΩ (2 mV) changed once each way at tt and ff_hot, but its hysteresis
  read 1.4 mV at ff_hot, the ringing taking 0.6 mV of it; the larger pieces leave more margin. The bias
  bench now ramps two more vcmon (on the monitor copy's taps through a buffer) at 0.32 mV a cycle across each
  threshold and back (17 s more at tt, 1.73 CPU-min in all), row `vcmon_fine_ramp`: 2 changes of each output at the four corners; hysteresis 2.72 mV on the coarse ramp
  (5.12 at ff_hot, within its 2.4 mV steps), thresholds 28.6 mV (26.2 at ss_hot) outside the taps in the least
  direction.
- **iref's output resistance read from switching taps.** With the hysteresis the comparators step the load on
  their taps by 30 nA, and the monitor copy's iref ran into the compliance ramp: its output resistance, 0.1 V
  over about 0.2 nA of iref, read −162 MΩ at tt. The compliance ramp has a copy of the bias of its own with
  nothing on its taps; the figure, which no row bounds, still moves with the time points (585 MΩ before the
  change, 274 to 306 MΩ after), since 0.2 nA is near the transient's current tolerance.
- **Comparator offset under mismatch twice the estimate.** The vcmon bench (one bias and two vcmon at 1 mV a
  cycle, ten mismatch samples a corner) moves the switching points with σ ≈ 10 mV (lo 10.8, hi 7.4 at tt),
  against the 17 mV at 3σ that the bias bench's 20 mV row was set by. A dc balance of the preamp alone in the
  same samples moves only 1 to 4 mV: the latch's own offset, divided by a preamp gain of 3 to 9, gives the
  rest (in sample 9 at tt the preamp balances 26.7 mV below vc_lo and the comparator switches 12.1 mV below
  it). The thresholds still hold the 5 mV that the logic needs in every sample at every corner (row
  `vcmon_mismatch`; least 11.05 mV at tt, 8.58 at ss_hot, 13.49 at ff_cold, 10.52 at ff_hot), but 3σ is about
  the whole 30 mV margin. A larger margin in a population wants a preamp gain that is not capped by the low
  side's cascode, which already sits near triode at ff_hot (0.04 V across it), or a larger latch pair with its
  kick into the preamp measured again.
  *Attempt, not taken:* latch input pairs of 2/0.5 in place of 1/0.15 (both comparators) brought σ at tt to
  9.3 mV (lo) and 3.4 mV (hi), and the least distance to 14.1 mV at tt and 12.6 at ss_hot (vcmon bench, ten
  samples). But in the bias bench vc_low changed four times on the fine ramp at ff_cold, the kick on vctrl
  rose from 0.36 to 1.24 mV at ff_hot and the delay at tt from 0.88 to 1.83 ns; the larger pair kicks its
  preamp's 306 kΩ outputs harder. Enlarging the cross-coupled pairs as well (2/0.5 and 4/0.5) made vc_high
  change four times on the 1 mV ramp in five of five samples at tt. The 1/0.15 pairs stay.

## Controller (`ctrl_filter`, `ctrl_pd`, `ctrl_vi`, `ctrl_wincomp`)

- **Filter offset from 200 ps pulses.** Slow gate drive cut off the pfet and nfet steering pairs at different
  points of each edge (−0.13 ns). Faster drive brought it to −0.08 ns.
- **Proportional gain at 0.48 of plan.** The lvt pairs' 2/gm was as large as the degeneration. R_S was lowered and
  R_L raised; the gain still depends on gm for about 40 % and moves with temperature.
- **Slow pole on `vpd`.** The common-mode Miller capacitors loaded the signal. They now take the midpoint of the
  two load resistors only.
- **V/I offset of −1.4 µA.** The ×4 mirrors ran at other drain voltages than their diodes. The mirrors are L = 2
  and the nfet output is 2 % narrower.
- **Window servo could not reach `vcm`.** A standard pfet diode left no headroom. The diode and mirror are lvt and
  the follower native.
- **Latch decided against its input.** Unequal loads on the two StrongARM outputs outweighed 15 mV. Both outputs
  drive equal inverters.
- **Raw `vpd` read 2.1 to 2.4 times its mean at the strobe.** The derivative amplifies the 50 MHz ripple. A 5 MHz
  low-pass before the preamps brings the sample to 0.92–1.04 of the mean for both signs (DR-2).
- **Latch decisions inverted near the window edge.** Preamp outputs near 1.4 V drove the latch's input pair so hard
  that both internal nodes fell before the outputs moved. The preamp loads were lowered and the latch tail made
  weaker, so the pair integrates before the latch regenerates.
- **Proportional gain 10 % low in the whole chain.** The V/I degeneration went from 46 kΩ to 41 kΩ.

## Divider (`divbuf`, `prescaler23`, `pcounter`)

- **Small self-biased input stage lost the clock at 3 GHz.** 0.4 V of swing about the trip point drove a
  0.42/0.84 µm inverter too weakly. The first inverter is 0.64/1.28 µm behind 8 fF.
- **DC-coupled input stage had no margin on the ring's level.** The ring's nodes swing from 0 V to its supply node
  (1.11 to 1.35 V at tt). The input is AC-coupled into an inverter held at its own trip point.
- **TSPC output glitch.** The prescaler's output dipped to 0.73 V at each evaluation and divide-by-3 failed above
  2.5 GHz. The stage-2 nfets and the output pfet are 2 µm.
- **Static counter of 678 transistors.** The first counter (static master-slave flops, registered terminal count
  and a three-register code voter) met every figure but held half of the loop's transistors, and the loop deck's
  time per point grows with them. It was redrawn with five TSPC flops: 112 transistors, the code taken at the reload.
- **Six pfets in series missed the clock-low half.** With each bit's whole toggle function in its TSPC first stage,
  a 1000 to 0111 step had to pull up through six pfets in the 0.5 ns clock-low half at 2 GHz. Static borrow gates
  leave three groups and the clock pfet in series.
- **Borrow ripple too late at 2.6 GHz.** A two-gate borrow chain left bit 3's first stage at 0.6–0.8 V. A single
  NAND3 of the lower bits counts to 2.9 GHz.
- **Faster terminal-count pull-down let its output dip.** 0.84 µm clocked nfets let `tcb` dip to 1.17 V at every
  edge, near the fb inverter's trip point. They are 0.64 µm: the dip stops at 1.41 V.

## Whole loop

- **Transistor loop at 2.6 s of CPU per ns.** The first assembly of every leaf took 38 ms a time point. The FSM's
  bridges made ngspice cut trtol to 1, which added 20 % of rejected points, and the counter alone held 678 of the
  loop's 1,290 transistors. The loop decks set `xtrtol=7` (the analog default), and the counter was redrawn
  with TSPC flops.
- **Lowest band too high at ff_hot.** The first `signoff run` over the four corners (CI, 2026-12-22) read the
  lowest band at 791.6 MHz at VC_LO at ff_hot (row range_low, at most 700 MHz); tt reads 540.8 MHz. The V-I's base
  current copies the β-multiplier, whose current goes as 1/(μR²): with res_high_po low at ff and the mobility low
  at hot it rose 58 % over tt, and the base carries 60 % of the ring's current at VC_LO. The β resistor is n+
  diffusion (its +1600 ppm/K offsets the mobility: +24 % at ff_hot), a 1.5 MΩ bleed from `vbp` starts it at every
  corner, the base mirror has 110 fingers, the degeneration is res_xhigh_po and the bank unit is 8 % larger.
  ff_hot now reads 670.9 MHz (vco bench).
- **Started in lock, read on a transient.** At ss_hot the feedback started 220 ps from the reference, undershot to
  −160 ps and still moved 20 ps across the measuring window. The lock point was taken from one slope step, which
  left the pump-off oscillator about 1 MHz off (150 ps of phase transient a MHz), and the reference was placed on
  the feedback's edge at its source, 61 ps before its crossing at the PFD. The lock point is now found to 20 kHz
  (a parabola through three runs, then slope steps), the reference's path delay is measured in the same run, and
  the bench prints the phase drift across its window and fails above 5 ps.
- **The oscillator drifts for microseconds from its operating point.** With the pump off, the output rose
  0.2 MHz a cycle at first and was still rising after 12 cycles (ss_hot, band 7). The bank's bottom plates behind
  off switches float on the switch's drain junction, which rectifies their swing and pumps them up by 50 mV in
  8 cycles; the loop then tracks the drift. A least-size pfet from `ictl`, gated by the switch's enable, holds
  each off plate near the ring supply (τ at most 7 ns): the drift from the third 20 ns window on is at most
  8.6 kHz a window at ss_hot and 10.3 kHz at tt (`benches/vco_startup.sp`), and the reversed junction raises the
  top band at ss_hot by 19 MHz. The bank switches are folded into two fingers, which halves the drain on the
  plate (9.6 MHz more).
- **The feedback started 820 ps from the reference it was aligned to.** The ring started from its balanced
  operating point, and the time it took to leave it followed every small difference of the run, the reference's
  edges among them, so a run with the reference moved put the feedback elsewhere. The ring starts from a set state
  (`.ic` on its three nodes): two runs with the reference 8.7 ns apart put the feedback within 0.3 ps.
- **The doubled bank unit is no longer caught.** With the plate keepers and folded switches the least overlap
  with every bank capacitor doubled reads 22.0 MHz at ss_hot, above the 20 MHz limit, so the planted fault
  bank_step_wide escapes band_overlap. It stays in and is listed; a second fault, the 4C capacitor made 6C
  (bank_top_step_wide), fails band_overlap at −26.2 MHz.
- **Boost slows the lock it should speed up.** With boost the model locked in 1.08 µs after N 22 to 21 at tt and in
  0.88 µs without (transistors from the lock deck: 1.113 and 0.913 µs). The boost's proportional current enters
  vctrl like more pump current, so ω_n rose 1.49 times but ζ rose from 0.80 to 1.19 with it, and the derivative
  added more: one closed-loop pole sat near the filter zero 1/(R·C1) (270 ns), the loop crept on that tail and
  was released about 4 MHz low. Mend: while boost_en is high a pass gate with a 1.5 kΩ resistor shunts one half
  of R (`lf`, R falls to 0.60 R, slewed like the steering switch), and the V/I's degeneration is 26 kΩ instead
  of 41 kΩ (1.4 times the gain). Three settings were recorded in the model over N = 14…22 (CI run's blocks, then
  the new blocks at tt and ss_hot): R at 0.65 R gave 1.23 (tt, N = 19) and 1.30 (ss_hot, N = 21) as worst speed-up,
  0.55 R gave 1.07 (tt, N = 22), 0.60 R gave 1.53 to 1.90 at both corners. What limits it is the release: the
  controller's current leaves I_c·R on vctrl when it is steered away, and where that bump crosses 500 kHz the
  lock time restarts. A slewed release of 100 to 300 ns did not help in the model.
- **Loop bench hung in a folder with capitals in its path.** A CI run in a clone under `/tmp/ciclone.uRm2` left
  two of eight counting runs at each corner asleep for 20 minutes, and the other six ran to the end without the
  boost FSM. ngspice lower-cases the path given to d_cosim, so Icarus could not open the compiled FSM, and
  ngspice then either waited for ever or ran on. Each run folder now holds its own copy under a lower-case name,
  and the bench stops every run as soon as a log reports that the FSM could not be opened.
- **The model's N step settled in 0.57 us at tt where the transistors took 1.03 us** (ss_hot missed settling
  agreement by 23.5 %, CI run of 76aeaad; the tt transistor step from a rerun of that deck for 1.76 us). Cause:
  the model's divider took the new N one period late, it turned the steering switch on in 3 ns where its slewed
  gates take about 50 ns, it had no V/I idle current following vctrl (+0.090, +0.002, -0.082 of I_ref at VC_LO,
  VC_MID, VC_HI at tt), its C2 left out 0.33 pF of the other blocks on vctrl, and the window's lag was fitted
  against an error that already held the OTA filter's lag. Fix: each is in the model, measured by the control
  deck (turn-on fit, idle operating points), the pump deck and a new load deck; against the CI run's transistor
  traces both steps agree within 11.8 % in settling and 15.2 % in overshoot at the four corners (11.8 and
  15.7 % in the loop bench of the CI run of c5525cd). Still off: the
  model releases boost 2 to 4 cycles after the transistors, and undershoots 1 to 3 MHz less at tt and ff_hot; a
  control-deck staircase that returns from -1.4 ns failed its lag fit at ss_hot (misfit 26 mV) and was dropped.
- **The boost does not speed up an N step.** With the model above, lock_speedup reads 0.84 (tt), 1.16 (ss_hot),
  1.14 (ff_cold) and 1.04 (ff_hot) (model bench, 2026-12-23), and the transistors agree: their tt N step
  settles in 1.03 us, the plain loop in 0.86 us. The V/I's idle current follows vctrl through its output pair's
  drain conductance, so while boost is on it pushes the filter off the lock point, and its loss at the release
  dips the output 2 to 3 MHz. In the model at tt a flat idle current gives 1.57 to 1.63 over N = 15, 19, 22, half
  of today's slope 1.29 to 1.30, a quarter 1.42 to 1.43 (the steering's 50 ns turn-on made at most 0.3 of that
  difference); at ff_hot a flat idle current gives only 1.09 to 1.16, where ctrl_pd's low gain holds it. Mend
  proposed, not built: a V/I output with at least five times the output resistance over 0.4 to 1.3 V (regulated
  cascodes, since plain ones have no headroom at VC_HI and ss_hot), and a ctrl_pd whose gain tracks at ff_hot.
- **The model's reference phase step settled 21 cycles before the transistors' at ff_cold** (loop bench on a
  clean clone of f9c5e86, 2026-12-24: 0.670 against 1.090 µs, 38.5 % against the 20 % bound; band 4, pump code
  3). Both overshoot 26 %; from the offset before the step the transistors then undershoot to −12.2 ps (2.9 % of
  the 419 ps step) and the model to −7.8 ps (1.9 %), and the 2 % band is 8.4 ps wide, so the model leaves the
  band 21 cycles sooner. One attempt, read from that run's records (settle/run.raw, parameters.json) with short
  decks of the record's cells at ff_cold and no new loop run:
  - Not the pump's gain at small errors. A deck built like the model's pump deck (code 3, vctrl held at the lock
    point 0.98547 V, two cycles at each error) gives a charge per cycle straight over −60…+60 ps: 37.4 µA·e
    below zero, 37.7 µA·e above, 40 µA within ±10 ps, +0.125 fC with aligned edges. The model's code-3 current,
    straight between codes 0 and 7, is 35.2 µA. The gain does not fall at small errors: it is 6.5 % above the
    model's, and with it the model settles in 0.650 µs (further off).
  - Not a slow state in the pump. The same deck through the transistors' own errors after the step (−425 to
    +101 ps, then −4 ps), and through a −9 mV step of vctrl 200 ns long, gives the charge of before the step
    again within a cycle.
  - Not the oscillator's drift. At a fixed vctrl the ring's frequency rises about 85 kHz/µs through the whole
    run, before and after the step alike; the loop tracks it with 1.5 ps of phase, and the model with that drift
    added still settles in 0.670 µs.
  - Not one scaled parameter. R, C1, C2, I_CP or K_VCO scaled by 0.8 to 1.25 one at a time moves the model's
    settling between 0.61 and 1.17 µs, but fits the transistors' 64 cycles worse than the measured set (rms
    6.7 ps).
  - What the record shows. The charge that the filter gets each cycle, read from vctrl's relaxation between
    pulses (C1 + C2 of the parameters), equals the pump deck's at the same error within 0.03 fC before the step.
    After the step it is 0.20 to 0.26 fC a cycle more (about +11 nA into vctrl, 6.7 ps of pump charge),
    through the whole tail and still 0.21 fC at the record's end, 63 cycles later. The model with 8 nA added from
    the step on (rising over 10 cycles) settles in 1.090 µs, undershoots to −12.3 ps and overshoots 25.9 %
    (transistors 1.090 µs, −12.2 ps, 25.5 %). That gives the size of the missing charge; it does not fix the model.
  - Cause not found. Each block on vctrl was replayed alone with the record's vctrl (every 0.1 ns) and the
    record's reference and feedback edges (20 ps steps): the pump's charge per cycle falls by 0.33 fC from
    before the step to the tail (0.25 fC with vctrl held), as its errors require; the controller with boost off
    gives under 0.005 fC a cycle; vcforce, vcmon and the oscillator's V-I with the ring give under 0.003 fC a
    cycle in the tail. None gives the extra charge, so it is in the filter itself, between the blocks, or in the
    reading of charge from vctrl. Nothing was changed in the model. Next: replay the filter (`lf`) with the
    pump's replayed current, and the whole core with vctrl free, to find where the 0.2 fC a cycle arises.
- **Second attempt: the extra charge is the loop deck's time step, not the filter** (2026-12-24, from the records
  of the same run, no new loop bench run). Decks in /work/tmp/hb, the record's cells at ff_cold:
  - The whole core with vctrl free. The settle deck continued from its own state at 0.681 µs (the start of the
    measuring window) with a 0 V source on each block's vctrl pin reproduces the record (peak 100.56 against
    100.54 ps, least −17.55 against −17.56 ps). The filter's charge each cycle (its ammeter, and C1·Δv(nc) +
    C2·Δv(vctrl)) equals the pump's within 0.01 fC once vctrl moves slowly; controller, vcforce, vcmon and the V-I
    give under 0.01 fC a cycle in the tail (from 1.75 µs), and before it the V-I's gate takes up to 0.13 fC a
    cycle as vctrl moves (capacitance that the model's C2 holds). The pump's bias nodes (iref, vbp, vcn, vcp) hold
    within 15 µV in the tail, and its replica node and vdum within 0.1 mV of where they sat against vctrl before
    the step. So the charge is the pump's own, through its pulses: −0.056 fC a cycle at −5.74 ps before the step;
    in the tail −0.10 fC nearly flat from −7.5 to −12.7 ps, then 45 µA·e down to −0.325 fC at −17.55 ps; through
    the tail q = 0.33 fC + 36 µA·e, 0.26 fC above the pump deck's 0.125 fC + 40 µA·e.
  - The pump on the loop's time grid. PFD, pump (code 3) and bias at ff_cold, vctrl held at 0.98533 V, the
    reference as in the loop (PWL, 100 ps edges, 200 Ω), the feedback from a source without corners, errors −20 to
    +6 ps: at the loop's 18.18 ps step (50 a 1.1 GHz period, every step at that bound) the charge a cycle is a
    sawtooth in the error, −1.226 fC at −19.8 ps, −1.119 at −16.9, −1.222 at −8.9, −0.351 at +2.3, −0.398 at +6.0:
    it rises over 11 and falls over 8 of every 19 ps, −0.30 to +0.23 fC about the straight line. At a 3 ps step it
    is straight (38.0 µA, −1.405 to −0.418 fC, rms 0.002 fC), at 6 ps within ±0.02 fC of it. The reference's
    corners are breakpoints and the feedback edge is not, so the charge follows where the feedback edge falls
    between two time points. The loop settled on such a stretch: its tail sat on the flat part and returned
    slowly.
  - Cause: the transistor loop deck's time step, not the filter, the pump or the model. Fix in the bench: a PWL
    source whose corners put time points every 5 ps over −100 to +500 ps about each reference edge (the feedback
    edge, both pulses and the reset within about 30 ps of lock), `benches/loop.py` GRID_STEP and GRID_WINDOW. The
    pump deck above with those corners at the 18.18 ps step is within 0.003 fC of the 3 ps run's line (4 ps over
    −200 to +600 ps: 0.002 fC; 8 ps over −64 to +440 ps: −0.016 to +0.010 fC), at 1623 points a cycle against 1118
    (+45 %; 8 ps: 1383, +24 %). The model is unchanged.
  - Replay with the fix: the settle deck of the record with those corners, continued from the record's state at
    0.681 µs (`ngspice -b`, to 2.05 µs, 1640 points a cycle against 1138): the phase step settles in 0.650 µs
    against the model's 0.670 µs (3.1 %, bound 20 %), overshoots 27.4 % (model 26.7 %) and undershoots −6.3 ps
    (model −7.0 ps). Its offset before the step moves from −5.7 towards −10 ps (−2.74 ps across the window), since
    the state came from a run without the corners. The same deck run from 0 s with the corners (`ngspice -b`, to
    2.05 µs, 1637 points a cycle): offset before the step −9.10 ps (−5.76 without the corners), 0.32 ps across the
    window (0.08 before, limit 5), settling 0.650 µs (3.1 % off the model's), overshoot 27.1 % (1.5 % off),
    undershoot −7.3 ps. Time a cycle on this machine: 0.29 min with the corners (both runs) against 0.24 min for
    the same deck without them (the two ammeter replays), about +20 % for +44 % of points. The loop bench itself
    was not run: its settle runs (31 to 35 min in the CI run of 84f4a86) would take about 37 to 42 min, which
    leaves ci_time little room; the 8 ps grid is the cheaper choice. Pending model_settling_agreement stays until
    the loop bench shows it met.
  - Taken into the loop bench: 8 ps over −64 to +440 ps (within 0.016 fC of the 3 ps line, 1376 points a cycle
    against 1126 in the pump deck), in the started-in-lock run with its phase step and in the N step only; the
    lock run and the lock-point runs keep TMAX alone. A window of −60 to +95 ps at 5 ps left 0.33 fC (the pulses'
    ends at the reset count as much as their starts). Checked with the pump deck above, and with the loop bench
    at ff_cold (`signoff sim signoff/mapid.toml loop --corner ff_cold`, commit 948de5a, 25.8 minutes alone, 47
    CPU-minutes): the phase step settles in 0.630 µs against the model's 0.650 µs (3.2 %, was 38.5 %), the N step
    in 0.750 against 0.730 µs, overshoot agreement 12.8 %, in-lock drift 0.32 ps (was 4.23 ps), static phase
    error 9.0 ps.
- **The grid puts a numerical spur at the reference frequency.** In the same run the spur read −62.1 dBc at
  ff_cold against −86.4 dBc without the grid (CI run of 84f4a86). The clock edges' crossings read with a cubic
  in place of a straight line give −61.5 dBc, so it is not the reading of the edges: trap's period error of the
  ring is about 1.3·10⁻³ at 50 steps a period and about 2.6·10⁻⁴ at 8 ps steps, so the 0.5 ns of fine steps in
  every reference cycle move the ring's phase by about 0.5 ps once a cycle, a phase modulation of about −61 dBc.
  The spur row (at most −32 dBc) is met with it; the figure is the simulation's, not the circuit's, until the
  spur is read without the modulation (pending spur_reading). Mend: the loop bench also reads the spur through
  the control path alone, `spur_control_dbc` (row spur_control_path, at most −32 dBc): vctrl's component at
  f_ref over the measuring window, integrated exactly as the straight pieces between time points (a trapezoid
  sum over the uneven points gave the mean a component at f_ref of its own, 7 dB off in a unit test), through
  the band's measured gain at the window's mean vctrl. Reread on the settled run of the CI run of 945736f at tt:
  −76.5 to −77.8 dBc over three 20-cycle windows, where the output's edges read −62.1 to −63.6 dBc; at
  ff_hot_low −80.2 dBc against −62.1 (loop bench of commit 250b48c, doc/crossings.md). It leaves out what
  reaches the ring other than through vctrl (its supply, the divider's load), which the edges' figure holds.

- **The loop started in lock drifts at ff 1.71 V 125 °C.** At the crossing ff_hot_low (loop bench, clean clone of
  a10c6b4, 2026-12-24) the phase still moved 6.62 ps across the measuring window (limit 5) after 30 settling
  cycles, and the phase step settled 26.8 % slower than the model's; the four sign-off corners read 0.40 to
  2.70 ps. The cause is not found: it may be the same slow extra charge on the filter that the phase step at
  ff_cold shows (the note just above; pending corner_crossings). Not mended yet. The second attempt there found
  the loop deck's 18.18 ps time step making the pump's charge a sawtooth in the phase error, the likely cause of
  this drift too. Mended by the time points about each reference edge: at ff_hot_low the drift reads 0.12 ps and
  the phase step's settling 3 % off the model's (`make crossings CROSS_RUNS=loop@ff_hot_low`, commit 250b48c,
  2026-12-24).

## Controller, corners

- **Window off centre, +1.19/−0.88 ns at tt.** The filter's dn switch was driven through the inverter and up's
  through the pass gate, so dn's tail opened a gap at every pulse start (about 80 ps of extra dn charge a cycle),
  and the threshold amplifier's native follower unbalanced its mirror (up to 8 mV at ff_hot). Both filter
  switches are driven through the pass gate, the threshold amplifier has two stages, and its tail and ladder run on
  I_CP/8 from `icopy`: +0.998/−0.986 ns at tt, centred within 0.025 ns at every corner.
- **Window 1.5 ns at ff_hot.** ctrl_pd's gain falls 32 % from tt to ff_hot: 2/gm is about half of R_S while
  res_xhigh_po holds its value hot and gm falls, and the 2/1 inputs have a low output resistance there. A ctrl_pd
  with lvt 8/2 inputs, larger R_S and R_L, 3/1 tails at twice the current (gm·R_S near 6), 76/2 sinks and C_F cut
  to 0.63 pF held the edges at 0.95 to 1.04 ns at the four corners (controller bench), kp +4 % at tt and +41 % at
  ff_hot. In the clean-clone CI run of commit 815102e (2026-12-22, 22:40 to 23:55) the transistor loop with that
  ctrl_pd, the V/I at 1.4 times and the R shunt limit-cycled with boost on at tt, ff_cold and ff_hot (±40 MHz at
  about 7 MHz, boost never released, no lock), while the same loop with the earlier ctrl_pd had locked at tt in
  0.713 µs (loop bench, 22:36). Its derivative pairs clip four times later, so the boost's large-signal current
  changed though its small-signal gains did not; the model, fitted on small steps, did not show it. The earlier
  ctrl_pd and ctrl_filter are back, and the window at ff_hot (1.49/1.51 ns, CI run of 76aeaad) stands missed.
- **Start failure at ff, 1.71 V, 125 °C ("trouble with node kd0").** res_xhigh_po's model turns negative across
  a very large voltage, and the derivative resistor was the only DC path of its node, so the operating point found
  a false solution (1.8·10⁹ V). The resistor is res_high_po of the same value; the same loop deck runs (889 MHz
  at VC_LO).
- **Controller bench voided at ff_hot.** res_xhigh_po's out-of-range error in the first operating-point step.
  The controller decks set `noopiter`.
- **comp_hi high at lock under mismatch.** Against a ±17 mV window at vpd the offsets are 21.5 mV rms from
  ctrl_pd (its tails about 16 mV, its sinks 6.5 mV), about 9.5 mV from the common-mode path and 7.6 mV from the
  threshold amplifier (DC sensitivity over ten seeds at tt). Three attempts: larger tails or sinks moved it less
  than 30 %; the sizes of the window mend above left nine of ten seeds high (reads 0 to 6, controller_lock bench);
  16 times the area of every ctrl_pd device leaves 8.3 mV, degeneration 18 mV, and a larger threshold amplifier is
  kicked by the latch. Not mended: comparing vf with vfr (the filter's matched followers) in ctrl_wincomp
  removed the ctrl_pd part in a DC run and is the proposed mend.
- **Window 1.5 ns at ff_hot: where the gain goes, and wider inputs (R3-3, not mended).** ctrl_pd alone (AC gain
  at 1 MHz from operating-point decks of ctrl_pd, 2026-12-24, not signoff runs): the proportional gain at kp = 1
  reads 0.850 tt, 0.849 ss_hot, 0.845 ff_cold and 0.700 ff_hot, the derivative gain 9.79, 13.17, 6.91 and 5.94
  (its RC is absolute and spreads with the corner whatever the ratios). The input pairs are barely degenerated:
  6.6 µA with gm 57 µS at tt and 49 µS at ff_hot give gm·R_S/2 near 1.2, so the gain follows gm·R_S, least at
  ff_hot; the output resistance at `vpd` falls 13 % too. Shorter inputs (L 0.5 or 0.35 µm) loaded `vpd` and read
  less (0.68 tt, 0.55 ff_hot). Wider inputs at the same length and tail currents (all twelve lvt input devices W
  2 → 8 µm at L 1 µm, no device added, R_S, R_L, the tails and so the pairs' largest current unchanged), the
  controller bench's own deck with only ctrl_pd changed: kp 12.90 µA/rad at tt and 11.62 at ff_hot (0.90 of tt,
  against 0.68), window edges 0.793/0.810 ns at tt and 0.895/0.923 ns at ff_hot (W 16: 0.873/0.916 ns at ff_hot),
  so tt falls under 0.8 ns. Not run: ss_hot, ff_cold, R_L scaled by about 0.8 to centre tt (estimated near 1.0 ns
  at tt and 1.12 ns at ff_hot, which would also scale the derivative gain and the window-offset step), the loop
  bench with boost. ctrl_pd's gain accounts for about two thirds of the window's fall at ff_hot; the rest (the
  filter's followers are the likely place) was not measured. Design unchanged.
- **The window-offset search is slow because the comparator's preamp is (R3-1).** Code steps in a transient deck of
  the window path (16 → 17 → 21 → 13 → 12 → 16 at tt, ss_hot and ff_hot, 2026-12-24): `vpd` settles within 0.11
  of a code by the first strobe after a one-code step (4.6 ns after the reference edge), but the preamp's outputs
  settle with a time constant of about three reference cycles (0.98, 0.75, 0.53, 0.35 and 0.23 codes off at
  strobes 1 to 5 at tt, slower at ss_hot; the kit's `tau_window_s` reads 63.5 ns at tt). With comp_hi saying only
  "outside the window", each code costs one read of 3 to 4 cycles, so a coarse scan below the window's width and
  walks to both edges would still read 18 to 22 codes, 70 to 100 cycles against the 142 of branch hd's search
  (estimated, not built), 15 to 22 core-minutes a corner for the lock bench. A faster preamp or a lock bench
  that ends once both searches are done is wanted; neither was built. The window-offset code stays on branch hd.
- **The V/I's idle current follows vctrl (R3-2, designed in a deck, not in the schematic).** ctrl_vi alone, vpd at
  vcm, boost on, the output held at 11 points over VC_LO to VC_HI (operating points, 2026-12-24): the net current
  into vctrl reads +8.97 to −8.20 % of I_CP at tt, +8.57 to −6.83 at ss_hot, +9.52 to −10.35 at ff_cold and +7.18
  to −8.48 at ff_hot. Three candidates in patched netlists of ctrl_vi: (1) a replica output stage at vctrl with a
  weak-inversion transconductor into the sink's diode node (+7 devices) left 0.98, 1.12, 0.83 and 1.53 %: its
  loop gain of 15 to 30 lets the replica's node sit 44 to −76 mV from vctrl; (2) the amplifier driving an added
  pfet into that node (+8 devices, 3.2 pF) failed above half the supply (4.5 to 10.5 % at VC_HI; the replica's node
  160 to 360 mV above vctrl, cause not found); (3) a quarter-size replica (lvt 16/2 source, 11.75/2 sink) held at
  vctrl by a native pair (4/0.9, tail 0.56 µA from icopy) with an lvt 1/0.5 mirror whose output trims the sink
  through an added lvt 4/1 pfet, the sink's base current 10 % lower, a 20×20 µm MIM on the amplifier's output (+8
  transistors, one capacitor, no res_xhigh_po): 0.19 to 0.26 % at tt, 0.20 to 0.32 at ss_hot, 0.17 to 0.24 at
  ff_cold and 0.29 to 0.48 at ff_hot, the bounds +2.08/−3.00 I_CP at tt as before and the leak with boost off
  unchanged; a step of vctrl 0.6 → 1.2 → 0.6 V at tt settles in about 0.5 µs without ringing on. Not yet in
  `cells/ctrl_vi.sch`: the controller, model and loop benches and the row vi_idle_max_pct were not run with it.
- **V/I weaker at ff_hot with a high_po degeneration.** Moving the controller's res_xhigh_po to res_high_po
  (a plain resistor, cheaper in the loop deck) at the xhigh_po values of tt left every figure at tt as it was,
  but with RG in `ctrl_vi` also moved, kp fell from 1.193 to 1.127, the V/I's source bound from 2.76 to
  2.64 I_CP, and the model's lock_speedup from 1.043 to 1.021 at ff_hot (model bench). ngspice applies no
  temperature coefficient to the kit's xhigh_po, whose body is an expression (ff_cold and ff_hot read the same
  value), while high_po rises 9 % from −40 to 125 °C. The V/I's gain is R_F (high_po) over RG, so the flat RG
  had raised it at hot. Sizing RG for ff_hot instead raises kp by 5.5 % and the bound by 4.4 % at tt. Fix: RG stays
  xhigh_po. The other 19 are high_po at W = 0.35 µm, which keeps their substrate capacitance near the old one.
  The slewing RCs count the new resistor's own 4 fF. The controller, dump and model rows read as before at the
  four corners (window centring 0.15 ps wider at ff_cold, the ff_hot window 1.47/1.49 ns for 1.49/1.51), and the
  controller's model deck takes 25 s instead of 48 s at tt. The mismatch draws of controller_lock differ with the
  new devices, so its samples are other dies: 27 of 40 high against 35 before.
- **vcmon thresholds on the presets (R2-2).** The comparators compared vctrl with the taps themselves. Ratiometric
  dividers put each threshold 0.017·VDD outside its tap (28.6 to 31.0 mV at the four corners).

## Benches

- **Coarser charge steps in the pump bench.** A 25 ps step moved the offset from 6 to 25 ps and the gain from 1.06
  to 0.81. The net charge is a few percent of two 250 ps pulses, so the charge run keeps 5 ps steps and the bench
  is shorter by fewer points instead.
- **Bias bench compliance search empty at ff.** The ramp started above the pin voltage minus 50 mV; it starts at
  0.3·VDD.
- **Bias forcing read 12.8 mV off at ff, 1.71 V, 125 °C.** The reference was the tap before the switch closed,
  while open switches leaked about 3 µA into it; the reference is the tap at the end of the run.
- **Divider checked at a fixed 2.0 GHz.** The ff_cold bound plus 10 % is 2.1 GHz. The bench measures the ring's
  bound at its corner and divides at 1.1 times that.
- **Model bench failed at every corner after a port change.** `ctrl_wincomp` gained `icopy` and the model's
  controller deck kept the old instance.
- **Model's comparator thresholds.** The latch inputs had not settled within five-cycle levels (a 60 to 130 ns
  lag of the preamp). The strobed inputs are fitted as a first-order lag of a straight line in the error over the
  whole staircase.
- **Bandwidth 3.07 MHz at ff_cold, N = 14.** The loop locks near 0.72 V on the bottom band, where the trim's two
  presets misjudge the gain at the lock point. Not mended yet.

- **The filter's R with boost on read 14.8 kΩ at VC_LO (0.95 R) in the model's pump deck.** The deck has no node
  named vdd (its supplies are vpfd, vcp and vddb), so the new `lf` pins on vdd floated and the shunt was half off;
  a deck of `lf` alone read 10.2 kΩ. The pump deck and the pump bench give `lf` a supply of their own (vlfsup).

## Logic (`mapid_ctrl`)

- **Boost on for one cycle after a relock.** `boost_fsm` takes `counting` one edge late, so boost_en stayed high
  for the first cycle of a new search. `mapid_ctrl` gates boost_en with the counting condition of the same cycle
  (cocotb case boost_low_counting).
- **Trim code on the model one above the arithmetic.** The model's open-loop path stored an FBCLK edge that the
  divider delay pushed past the cycle's end as an absolute time and deferred it again on every later cycle, so
  about 3 % of counts were lost and N = 14 at tt took band 2 and code 7 where the table gives band 1 and code 5.
  Pending edges are kept relative to the next cycle, as in the closed-loop path (cocotb case trim_code_loop).
- **Trim on the last two presets.** A lock point just past VC_T1 or VC_T2 took the outer pair of presets, which
  spans the gain's bend towards the end of the window (the gain at VC_LO is about 0.5 of its peak at tt and
  ff_cold, 0.8 at VC_HI at ss_hot and ff_hot): tt N = 19 read 276 MHz/V against 340 at its lock point and took
  code 10 for 6 (2.81 MHz), ff_cold N = 14 read 3.06 MHz, and ss_hot took codes 14 and 15 (model bench, CI run of
  76aeaad). The trim now takes the pair nearest the lock point from the share f of the last step that lies past
  the inner preset (the inner pair below 1/3, VC_MID to the end preset below 1/2, the outer pair beyond), and
  I_0 is 36 uA for 37, which centres the codes in 2 to 13: bandwidth 2.04 to 2.53 MHz at the four corners (model
  bench, 2026-12-23; cocotb case trim_pairs).
- **The loop closed one cycle before the trimmed code loaded.** `seq` registered `icp_load`, so `regs` took the
  code one edge after `cp_en` rose and the pump ran a cycle on the previous code. It stayed hidden while the
  trimmed code equalled the reset code 7; trim_code_loop caught it once I_0 moved. `icp_load` is now
  combinational with the state change that closes the loop.

## Logic flow (`logic/flow`)

- **Trim path 1.96 ns short at the slow corner.** The flow maps adders onto the kit's full and half adder cells
  (ADDER_MAP_FILE), which made the trim's step, comparison and product arithmetic ripple chains: 22.7 ns from
  `count_last` to `product` at ss_100C_1v60 against 20 ns, after every repair. Without that map ABC builds the
  adders from gates: +0.52 ns.
- **A clock buffer with 17 loads.** With ABC's area mapping the tree builder clustered the reference's 253 sinks
  under clkbuf_16 buffers and gave one of them 17 loads, its dummy loads included, against the SDC's fanout of 16;
  the builder does not see that limit. With clkbuf_4 and clkbuf_8 the clusters are smaller and the most loads on a
  tree buffer is 13.
- **Flow too long for CI.** The first run took 11.3 min of wall time and 19.6 min of processor time on two cores,
  7 min of it in detailed routing (pin access three times, four iterations from about 1,000 violations). One core
  each, speed mapping routed the whole flow in 12.5 min, area mapping in 9.4 and area mapping with the smaller
  clock buffers in 7.5; 25 % and 50 % utilisation routed slower than 35 %. The flow now takes 5.7 min of wall
  time and 9.3 min of processor time on two cores (6.2 and 10.7 with both DRC decks).
- **The FBCLK side's reset release was not timed.** `rst_n` comes released on REF, and it cleared and released
  the FBCLK flops of `count` and `refmon` directly, so its release fell anywhere in an FBCLK cycle: the flops'
  recovery and removal were checked against nothing, since the SDC's asynchronous clock groups cut the path from
  the REF-timed input to the FBCLK pins. `reset_sync` now asserts the FBCLK domain's reset with `rst_n` and
  releases it on the second FBCLK edge; only its own two flops see `rst_n`. The flow times the 34 other FBCLK
  flops' recovery and removal against `fbclk` (worst 4.87 ns and 0.10 ns), and `final.tcl` fails a corner that
  has none. With FBCLK stopped at reset the domain stays in reset until FBCLK runs (case reset_fbclk_stopped).

## Output buffer, corners

- **Duty at 52.99 % at ff_hot, 53.56 % under mismatch there.** Each edge of the three-stage buffer passed two
  nfet edges and one pfet edge or the reverse, so its skew grew at hot, and the ring's slow-rise, fast-fall
  waveform added a term that grew with frequency. The buffer has four stages, and a 2.1 MΩ pull on the midpoint of
  the split feedback resistor cancels the waveform's share: 49.2–50.5 % at every corner, 48.6–51.1 % under
  mismatch at tt and ff_hot.
- **Wide bank step not caught by the overlap figure.** The vco bench's first run length assumed at least 355 MHz,
  so the planted fault voided the run instead of failing band_overlap. The first estimate is 250 MHz with a
  200 MHz floor.

## Charge pump, corners (`cp`)

- **Aligned-edge offset 23.9 ps at ss_hot, code 15, VC_LO.** The 4-unit switches dropped 0.22 V (up at VC_HI) and
  left the dn cascode in triode at VC_LO (Vds 0.10 V against Vdsat 0.19 V). The charge the sink drew during each
  switching gap then sat on the DAC drain (about 270 fF, τ near 400 ps) and was repaid from vdum after the
  pulse: the dn side gave 287 ps of charge for a 318 ps pulse. PFD skew (1 ps), current mismatch (−0.5 %), vdum
  (under 0.7 ps) and switch injection (3–6 ps) were minor. The switches are 8 units (replica 2) and the vcn diode
  is 0.65/4, so the DAC drain sits at 0.13–0.18 V: 15.95 ps at ss_hot, at most 8.9 ps elsewhere (pump bench, four
  corners), code law within 0.73 % of before at tt. Drivers resized so that the new switch turns on before the
  old one turns off were tried and dropped: they moved code 0 at VC_HI to −22 ps at tt. In the CI run of commit
  815102e the loop started in lock drifted 8.3 ps across its window at tt (2.3 ps before, limit 5) with this pump
  and the revised ctrl_pd; the two were not separated, so the earlier pump is back and pump_offset stands missed.
  Separated on 2026-12-23: that pump alone, with today's controller, read 15.95 ps at ss_hot and at most 8.9 ps
  elsewhere in the pump bench, but the loop started in lock at tt sat at -23.3 ps (-15.5 ps with the earlier
  pump) and moved 5.13 ps across its window (limit 5; `signoff sim signoff/mapid.toml loop --corner tt` on a
  copy of commit 7bdffdf with that `cp`), so the pump's aligned-edge offset does not predict the loop's static
  phase error and the earlier pump stays. Second attempt recorded.
- **Third attempt: the two changes of the second separated.** A deck outside the pump bench (the pump alone, vctrl
  held by a source, aligned edges as in its run A; codes 4 to 13, vctrl 0.35 to 0.6 of VDD, tt) put the second
  attempt's move on its switches: the 8-unit switches alone added 2.3 to 3.5 ps of net up charge across the middle
  of the window (their channel charge and the larger switched nodes), the 0.65/4 vcn diode alone 0.1 to 0.15 ps. At
  the loop's tt lock point (code 6, vctrl 0.82 V) the earlier pump gave +3.24 ps, the second attempt +6.21 ps and
  the vcn diode alone +3.40 ps; with fb 17 or 34 ps ahead, as in lock, the differences held (gain 1.08). So the
  switches moved the loop, and the stiff source accounts for 3.0 of the loop's 7.8 ps; the rest (vctrl on the
  filter rather than on a source, and the loop started in lock travelling further to its offset) was not separated.
  The fix at the cause: the switches stay at 4 units (replica 1) and only the vcn diode is 0.65/4, which lowers the
  DAC drain (0.14 to 0.23 V over codes at tt and ss_hot) and gives the dn cascode 0.15 V at VC_LO (ss_hot, code 15;
  0.11 V before). Pump bench (`signoff sim signoff/mapid.toml pump --corner X`): offset 8.09, 18.93, 5.78 and 8.51
  ps at tt, ss_hot, ff_cold and ff_hot, the ss_hot figure now set by code 15 at VC_HI (−18.93 ps, −19.13 before;
  VC_LO reads 17.95 ps); code law within 3.22 %, mismatch within 1.94 %, leakage under 0.65 nA; pump_dump_error
  2.18, 1.66, 2.39 and 4.05 mV (dump bench). The loop started in lock at tt (`signoff sim signoff/mapid.toml loop
  --corner tt`, on top of commit 3b828b9) sits at −17.9 ps (−17.0 ps before) and moves 2.84 ps across its window
  (2.33 ps before, limit 5); spur −83.7 dBc (−87.0 before), lock 0.573 µs (unchanged), every loop row met.
  pump_offset is met.
- **Trim codes one inside the range's end (`pump_trim_range`).** With I_CP = (11 + code)·2 µA the trim's codes
  spanned 2 to 14 over the four corners (model bench of commit 269c6f0: ss_hot N = 20 took code 14, ff_cold N = 14
  and 17 code 2) against the 2 to 13 wanted. The counts ask for about 25 to 50 µA over the corners, 2 to 1, and
  16 codes of 2 µA span 22 to 52 µA, 2.4 to 1, so two codes kept free at each end leave no current to spare. Mend:
  the law is (8 + code)·2.5 µA, 20 to 57.5 µA (2.9 to 1; steps of 12.5 % of current at code 0, 4.3 % at 15). The
  reference diode is 16 devices, so a unit of 4 is iref/4, and 8 units are always on (32 devices; replica and dac
  copy 8). The legs fed from iref keep their currents: the vpb diode is 2.5/2 at 2.5 µA (2 µA a 2/2 device, as
  before), the vcp diode 0.625/2 at 2.5 µA (the density of 0.5/2 at 2 µA), the nmos tails 3 and 10 units (1.9 and
  6.25 µA for 2 and 6), and the dump amplifier's output 30 × 2/2 (60 µA, above code 15's 57.5 µA) with a 4.3/0.5
  sink. The first pump bench at ss_hot (`signoff sim signoff/mapid.toml pump --corner ss_hot`) missed pump_offset:
  at code 15 and VC_HI the up side gave 51.4 µA against 53.6 µA down (−4.19 %) and −25.0 ps (limit 23). Its path
  was resistive there, 0.475 V across the up source (0.17 V), its cascode (0.07 V) and the switch (0.23 V). A deck
  of that one point (run B of the pump bench): 0.55 µm switch units gave −1.16 %, a source of 16 fingers −2.38 %,
  of 20 fingers −1.53 %, 20 fingers with 8 µm cascodes −0.67 %. The switches keep their 0.42 µm (their size moved
  the loop's static phase in the second attempt above), the up source is 20 fingers of 4/1, and the replica
  source, the vbp diode and the icopy source 5 fingers each, still 1/4 of it. Pump bench at tt, ss_hot, ff_cold
  and ff_hot: mismatch 0.80, 1.78, 0.95 and 0.88 %, code law 2.94, 3.58, 3.57 and 3.24 %, leakage 0.155, 0.669,
  0.144 and 0.164 nA, offset 8.67, 18.93, 6.19 and 9.25 ps (8.09, 18.93, 5.78 and 8.51 before); pump_dump_error
  2.34, 1.83, 2.30 and 3.91 mV (dump bench). Logic bench (`signoff sim signoff/mapid.toml logic`): 41 cases, no
  failures; its trim cases on the band tables give tt 5 to 6, ss_hot 8 to 11, ff_cold 2 to 3, ff_hot 7 to 8.
  Model bench at the four corners (`signoff sim signoff/mapid.toml model --corner X`, commit ade4b36), codes for
  N = 14 to 22: tt 5 5 5 5 6 5 6 5 6, ss_hot 8 9 8 9 9 9 12 9 10, ff_cold 2 3 3 3 3 3 3 3 3, ff_hot
  7 7 7 8 8 7 8 7 8, so every code is 2 to 12. From the same runs' band tables the trim wants 10.27 units at
  ff_cold N = 14 (code 1 begins at 9.5, 8 % of current to spare) and 19.67 at ss_hot N = 20 (code 14 begins at
  21.5, 9 % to spare). Bandwidth 2.23 to 2.38, 2.10 to 2.24, 2.34 to 2.52 and 2.31 to 2.44 MHz, peaking 2.28,
  1.91, 2.80 and 2.64 dB, lock 0.74, 1.04, 1.02 and 1.18 µs: those rows are met; lock_speedup reads 1.19, 1.10,
  1.12 and 1.05 (1.19, 1.12, 1.12 and 1.05 at 269c6f0, row lock_speedup).
  Loop bench at tt (`signoff sim signoff/mapid.toml loop --corner tt`, commit ade4b36; the same on a copy of
  fcc9929, the former law, in brackets): band 6, code 6 at 35 µA (34), every loop row met: lock 0.573 µs
  (0.573), static phase error 17.2 ps (18.2), in-lock drift 2.57 ps (2.57), spur −86.4 dBc (−82.9), settling
  agreement 6.1 % (6.1), overshoot agreement 19.2 % (16.2; the N step overshoots 24.3 % against the model's
  28.9 %, 24.8 against 28.8 before), power 5.707 mW (5.663). The pump_ratio fault's patch doubles the new sources
  and still fails bandwidth_high (4.64 MHz at tt, model bench on a copy with the patch). Not run: the loop bench
  at ss_hot, ff_cold and ff_hot, and the noise bench.

## Drawn ring (`vco_ring` layout)

- **The schematic could not be drawn.** LVS refuses ideal elements, and the ring's netlist holds its wire loads
  as ideal capacitors (20 fF a node, 2 fF a plate, 2–5 fF on the control lines). The drawn ring is compared with
  the netlist without them (`build/layout/vco_ring.spice`, `make layout`); the extraction replaces them.
- **First extraction 3 % over the row at ss_hot.** 1134 MHz, 0.855 of the bare schematic: out3's return track ran
  0.4 µm beside the out1 and out2 track, drain metal covered each stripe's height under 2 µm via bars that crossed
  the source stripes, and top metal covered every MIM, which Magic counts as coupling to the bottom plate (to
  vss on the fixed capacitor, about 5 fF a node). The return track runs under the stages, drain and source metal
  cover opposite halves of the stripes under 1 µm bars, and each MIM is contacted by a 1.2 µm strip on a bus
  between the rows: 1190 MHz, 0.897 (ring bench, extracted, `ngbehavior=hsa`).
- **DRC while drawing.** A vss line beside the fixed plate stood within 1.34 µm of its capm (capm.11: Magic takes
  metal3 past a plate's enclosure as unrelated), the generators' unused gate pads were under the least metal1
  area (met1.6), and the dummy's plate, narrower than the fixed plate beside it, left notches (KLayout capm.2b).
  The line stands 1.485 µm beyond the wider capacitor, the pads are joined or grown, and the plates are as wide.
- **The 4C-made-6C fault did not fit as grown units.** The four 4C units drawn 6.55 µm a side (1.5 times the
  area) came within 1.34 µm of the enable tracks below the bank and of the previous column's vss line (capm.11),
  within 0.1 µm of the 4C strap's via2 (capm.8), and their contact strips within 0.3 µm of the bus (met4.2):
  110 errors in Magic, 18 in KLayout. The fault adds two unit capacitors to the 4C plate in a third row over
  its slots instead, as the schematic's MF=6 did; that layout is clean in both.

## Integration kit (`kit/`)

- **Trim code one off at ss_hot.** The packaged model first held its oscillator still while `en` was low, as the
  circuit's bias does, but the Python model runs from the first reference cycle. The ring's phase at the first
  count therefore differed, a trim count moved by one, and at ss_hot N = 22 the trim chose code 11 for the
  Python model's 12, which also moved the settling after the close by 51 %. The core's loop state now runs from
  power-up and only its outputs wait for `en`, so the counts and codes agree cycle by cycle.
- **Settling after the close 33 % long at ff_hot.** In the cycles with the pump off the core computed the period in
  one step and cleared the PFD, while the Python model's PFD kept running. At ff_hot a DN edge was left set when
  the loop closed, so the Python loop began with a DN pulse and the packaged one with an UP pulse. The PFD now
  runs through every such period, and each FBCLK edge lies within 1 ps of the Python model's at every corner.
- **Testbench hung on a stopped reference.** The free-running divider stepped from one output half cycle to the
  next, and a phase a rounding error short of the half cycle gave a step of zero time, forever. Each step now
  lands exactly on its half cycle.
- **About 3.5 ms of CPU a reference cycle.** Each step evaluated the ring's cubic, the pump's code
  interpolation and three filter solutions through function calls, which Icarus runs slowly, so a start-up
  from cold took 46 s. The ring runs on the Python model's own 1024-point grid of the cubic, the pump table is
  worked out for each code once, and a period with the pump off, the controller held and no boost is one step.
  The same start-up takes 5 s.
- **Packaged model locked one cycle late after the pump's new code law.** With the kit's parameters taken from the
  model bench runs of the law (8 + code) x 2.5 uA (commit ade4b36, 05:49 to 06:04 UTC, four corners), `python3
  kit/check_model.py --corner tt --ndiv 22` had the packaged model lock after the N step at cycle 21241 for the
  Python model's 21240, so its run ended a cycle later and its last FBCLK edge lay 20000.47 ps from any of the
  Python model's; every other figure agreed and the script printed PASS, since the edge distance was not gated. The
  kit holds no constant of the code law, and both models interpolate the pump between the measured codes 0, 7 and 15
  alike. The cause was the placement of FBCLK edges: the new parameters put the locked FBCLK edge at tt after the
  step to N = 21 0.75 ps before the REF edge (the former ones 0.76 ps after), so during the relock the edge crossed
  the REF edge. `model/cosim.py` gives the logic each edge between 1 ps after its REF edge and 1 ps before the next
  (an edge of cycle 21111 0.24 ps before the next REF edge went to 19999 ps), but the core scheduled it at its exact
  time, which Icarus's 1 ps steps put on the REF edge itself; the count's gate synchroniser took it a cycle later,
  and the lock windows closed at cycles 21116 to 21239 for 21115 to 21238. The core now places each edge it gives
  the logic as the co-simulation does (`FB_FIRST_S`, `FB_LAST_S`, generated from `model/cosim.py`), and
  `check_model.py` fails when an FBCLK edge lies more than 2 ps from the Python model's (row `fbclk_edges_ps`); the
  unmended core with the new parameters now fails it at tt (20000.47 ps). With the refreshed package
  (`make_model_pkg.py take` of the four runs, then `package`), `make kit-test` passes (package matches, 19 kit unit
  tests, tt within 1.00 ps), `make kit-corners` passes (edges within 1.00, 1.00, 0.96 and 0.99 ps at tt, ss_hot,
  ff_cold and ff_hot; codes 6, 10, 3 and 8 alike in both models) and `python3 -m unittest discover -s tests/unit`
  passes (146 tests).

## Noise bench

- **The ring ran at 330 MHz in a first kick deck.** A prescaler output left with only a capacitor made the operating
  point singular; source stepping failed and the transient started from a wrong base-filter voltage, which its
  4 µs time constant kept for the whole run. Every net of the bench's decks has a DC path, and a run whose
  operating point no stepping reached fails the bench.
- **A kick passed an edge.** With every kick of the same sign the edges drifted about 80 ps ahead of the plan,
  so a kick planned just before an edge fell after it and left two periods to fit. The kicks alternate in sign.
- **The output and divider buffers read 1.1 ps.** The current that holds an AC-coupled input at mid-swing is
  its feedback resistor's, about 1 µA, so one over it overstated the node's sensitivity 30 to 50 times. The
  sensitivity is one over the node's capacitance times its slope, about 36 µA there.
- **Leaf outputs without their loads.** Each path leaf held alone lost the next leaf's gates, so the
  prescaler's output read 1.6 fF. The leaves are connected as in the loop, with the wire loads.
- **`res_xhigh_po` silent in `.noise`.** Its body is an expression resistor, which ngspice gives no noise;
  the V-I's degeneration and base filter resistors were missing. Each gets a noisy twin beside a noiseless
  negative one (`doc/noise.md`).
- **ff_cold stopped on a NaN.** BSIM4 gives the bias ladder's switch (0.45 mV across it at −40 °C) a NaN
  channel noise; ngspice's own total leaves it out, and so does the bench, naming it in the log.
- **No jitter at any corner in the clean-clone CI run of 0e31f9b.** The model's block decks had moved the
  loop filter's figures from the pump deck to the load deck while the noise bench was being built, and the
  bench still parsed the pump deck alone ("pump deck: no loop filter figures"); its own runs had been made
  before the change. It parses both logs, as the model does.
- **Over two thirds of its minutes under CI load.** In the clean-clone CI run of 1fa693c the bench took 6.1 to
  7.9 of its 10 minutes, 4.2 of them at ff_cold waiting for the model's oscillator deck (eight bands in one
  ngspice run). The deck is two decks of four bands that run side by side: the noise bench at ff_cold took
  4.1 minutes beside the model bench, with the same band table (jitter 2.549 ps, bandwidth and peaking
  unchanged to four digits). In the next clean-clone CI run (84f4a86) the model bench was shorter (4.1 to
  5.0 minutes) but the noise bench was not (6.9 to 7.7 of its 10 minutes): it starts beside the loop bench's
  four corners, about 20 ngspice runs on 8 cores, and its own 4.4 CPU-minutes a corner are what is left to
  cut. Second attempt (commit fcc9929): its chain was the two oscillator decks (71 s each alone at tt), the pump
  deck after them (22 s), the ring's two start runs and the kicks (61 to 68 s alone). The oscillator's bands run
  two to a deck, and the bench runs its seven block decks side by side (the model and loop benches keep two at a
  time): alone at tt it took 2.81 minutes against 3.22, the same jitter (2.634 ps) and figures to four digits.
  Fewer kicks were tried and not taken: six periods a kick in place of seven gave the same jitter to four digits
  but the kick run only 9 % shorter (62 against 68 s alone) and the repeated kick's linearity check 1.65 % in
  place of 1.18 %. In the clean-clone CI run of 945736f the bench took 4.9 to 5.1 of its 10 minutes (5.2 to 6.1
  CPU-minutes a corner), within two thirds.
- **A deck's first point was stepped for 400 MHz.** The oscillator deck sets each point's time step from the
  frequency it expects (the point before, or 400 MHz at a deck's start), so the first point of a deck ran at 45
  to 67 steps a period in place of 90: band 4 at VC_LO read 509 ppm off in the upper deck (noise bench at tt,
  the table of one deck set against the other's). A point that comes out more than 1.25 times above its
  estimate now runs again at the frequency found, so every band's table is the same whichever deck holds it.

## Resistor types (`divbuf`, `outbuf`)

- **divbuf's feedback resistor as res_high_po of the same value loaded the ring with 5.1 fF.** 442 kΩ of
  res_high_po is 443 µm long, and half of its 15 fF of poly capacitance sits on `g`: the ring node's load rose
  from 3.5 to 5.1 fF at tt, above the 5 fF that the vco bench puts in its place. R1 is 150 kΩ (0.35 × 150 µm):
  3.5–4.8 fF on the ring at the four corners, counts from 0.43 GHz (1.0 V, 200 ps edges, tt and ss_hot) to
  2.5 GHz (tt), and the divider bench's rows hold at every corner.
- **outbuf's R1 as res_high_po widened the duty under mismatch.** With the 129 kΩ feedback half at node `a` as
  res_high_po, the duty's sigma under mismatch at tt rose from 0.28 to 0.38–0.40 % (100 seeds); the same poly
  capacitance added at `a` and `m` to the res_xhigh_po version gave 0.30 %, so it is not the capacitance, and the
  cause was not found. R1 stays res_xhigh_po; R2 and R3 are res_high_po (1.05 MΩ and 60 kΩ, their ratio set by
  the duty at the four corners): sigma 0.28 %, 49.57–51.17 % over the same 100 seeds (49.60–51.17 % before).

## CI time (`loop` bench)

- **The loop bench passed its 90 minutes on a slower machine.** Its runs were fixed lengths: the lock from presets
  ran 100 cycles after the close however early it locked, each step lasted the model's settling and 20 cycles,
  and the N step waited for the whole started-in-lock run. The runs now go through ngspice's pipe and halt every
  10 cycles: the lock run ends once the lock holds (`measure.lock_held`), the phase step continues the
  started-in-lock run after its window, the N step continues its state from the start of the window in a run of
  its own, and each step lasts the model's settling over 0.8 and two cycles. At tt the bench went from 306 to
  about 212 transistor cycles and from 82.5 to 55.6 CPU-minutes (`signoff sim signoff/mapid.toml loop --corner
  tt`, commit 8d20ba8 against 298c074, both on a shared machine).
- **The first pipe-driven runs kept every node.** A deck's `.control` section does not run before the first
  command through the pipe, so its `save` line was lost: 2957 vectors, raw files of 1.7 to 2.9 GB rewritten at
  every halt and 10 to 12 GB of memory in the bench, which the kernel killed at ff_hot. The bench now sends
  `save` itself before the transient.
- **Cost of a cycle.** The 37 res_xhigh_po of the loop each evaluate the kit's behavioural body expression.
  32 of them are res_high_po now where the blocks allowed it (controller, filter switch, vcmon, bias bleed,
  divbuf, outbuf; the V-I's three, ctrl_vi's RG and outbuf's R1 stay, each for a reason in its cell). Timed on
  the same deck (the loop bench's lock deck, early close), processor time on the shared machine varied by 25 %
  from run to run, so the count of instructions (`valgrind --tool=callgrind`, 5 ns of transient: a run of 8 ns
  less a run of 3 ns) is the figure: 13.61·10⁹ before, 11.52·10⁹ with the resistors changed (−15 %), and
  12.23·10⁹ with the drawn ring's extraction as well (−10 %), which brings 93 transistor fingers and 125
  capacitors in place of 30 transistors.
- **A step that had not settled gave no figure.** In the clean-clone CI run of 0e31f9b the transistors' phase
  step at ff_cold was still 2.8 % of the step off at the run's planned end (the model's settling over 0.8 and
  two cycles), so neither agreement row had a value there. A step that has not settled goes on ten cycles at a
  time up to twice the model's settling: it settles in 1.090 µs against the model's 0.670 µs (38.5 %, pending
  model_settling_agreement), and the overshoots agree within 5.8 %. Each figure is printed on its own.
