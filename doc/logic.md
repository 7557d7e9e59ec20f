# MAPID logic

The logic of MAPID is the module `mapid_ctrl`, synthesisable SystemVerilog in `logic/`, one module a file. It
starts the PLL, chooses the oscillator band and the pump current by counting the feedback clock, closes the
loop, drives the boost of the PD acquisition controller and reports lock. Almost all of it runs on the reference
clock. The feedback counter and the reference monitor run on FBCLK, every crossing between the two goes
through the two-flop synchroniser `sync`, and the reset's release reaches the FBCLK domain through
`reset_sync`.

| module | function |
|---|---|
| `mapid_ctrl` | top level: instances, output gating, P and S on the falling reference edge |
| `regs` | register block on the bus |
| `seq` | sequencer: bias wait, band search, trim, loop close, tracking |
| `count` | FBCLK cycles in a window of reference cycles, for the search, the trim and the lock detector |
| `bandsearch` | binary search at VC_MID and the reach check |
| `trim` | pump code from the count step between two presets |
| `lockdet` | lock qualification and loss, new search when vctrl stays outside the window |
| `refmon` | reference loss, in the FBCLK domain |
| `boost_fsm` | boost enable of the controller |
| `sync` | two-flop synchroniser |
| `reset_sync` | reset of the FBCLK domain: asserted with `rst_n`, released on the second FBCLK edge |

Every constant that the logic shares with the model is in `model/constants.py`. The package
`logic/mapid_pkg.sv` is generated from it by `python3 logic/make_pkg.py`, and `make logic-check` fails when the
two differ.

## Ports

The reference clock port is named `ref_clk`, since `ref` is a SystemVerilog keyword.

| port | direction | width | function |
|---|---|---|---|
| `ref_clk` | in | 1 | 50 MHz reference (REF) |
| `rst_n` | in | 1 | asynchronous reset, active low, released on REF |
| `fbclk` | in | 1 | divider output (FBCLK) |
| `comp_hi` | in | 1 | window comparator, retimed on the falling reference edge |
| `vc_low`, `vc_high` | in | 1 | vcmon: vctrl below VC_LO or above VC_HI |
| `sel`, `we` | in | 1 | bus select and write enable, taken on the rising reference edge |
| `addr` | in | 4 | register address |
| `wdata` | in | 8 | write data |
| `rdata` | out | 8 | read data, combinational from `sel`, `we` low and `addr` |
| `band` | out | 3 | oscillator band |
| `icp` | out | 4 | pump code, I_CP = (8 + code)·2.5 µA·VDD/1.8 at the nominal res_high_po sheet resistance; it follows VDD/R (1.20 of it at ff_cold, 0.83 at ss_hot) |
| `kp`, `kd` | out | 2 | controller gains |
| `win` | out | 2 | comparator window: 0.75, 1, 1.5, 2 ns |
| `p`, `s` | out | 4, 1 | divider, N = 2P + S, changed on the falling reference edge |
| `vcsel` | out | 3 | vcforce preset: 0 off, 1 VC_LO, 2 VC_T1, 3 VC_MID, 4 VC_T2, 5 VC_HI |
| `cp_en` | out | 1 | pump enabled (loop closed) |
| `hold` | out | 1 | OTA filter held at vcm |
| `boost_en` | out | 1 | controller current steered into the loop filter |
| `en` | out | 1 | bias enable |
| `lock` | out | 1 | lock |

## Registers

A write to an address outside the table is ignored and a read returns 0.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 boost_off, 2 forced_band, 3 relock, 7 ndiv_error | rw, relock writes a pulse, bit 7 read only (write 1 clears) | 0 | operating mode |
| 1 | NDIV | 4:0 | rw | 22 | divide ratio, 14 to 22 |
| 2 | BAND | 2:0 | write: forced band; read: band in use | 0 | |
| 3 | ICP | 3:0 | rw | 7 | pump code; each trim writes its result here |
| 4 | KPKD | 1:0 kp, 3:2 kd | rw | kp 1, kd 1 | controller gains |
| 5 | WIN | 1:0 | rw | 1 | comparator window |
| 6 | STATUS | 0 lock, 1 lost-lock, 2 no-band, 3 ref-lost, 4 busy, 7:5 state | read; write 1 to bits 1 and 3 clears them | 0 | |
| 7 | COUNT | 7:0 | read | 0 | last count |
| 8 | COUNT_HIGH | 5:0 | read | 0 | last count, bits 13:8 |

A write to NDIV outside 14 to 22 sets ndiv_error and changes nothing else. An accepted write clears ndiv_error.
Lost-lock and ref-lost are sticky. STATUS bit 3 also reads the monitor's live flag, so a reference loss can be
read while the reference is stopped.

| state | value | busy |
|---|---|---|
| off | 0 | no |
| bias wait | 1 | yes |
| band search | 2 | yes |
| trim | 3 | yes |
| loop close (boost hold) | 4 | yes |
| tracking | 5 | no |
| no band (parked) | 6 | no |
| reference lost | 7 | no |

## Start-up sequence

Setting CTRL.enable raises `en` and starts the bias wait. The wait must be longer than the settling of the V-I
base filter after the bias starts. That settling, 179.8 µs at ss_hot, the worst of the four corners (bench
`vco_settle`: from the enable edge to the ring's current within 0.5 % of its final value), is the constant
`VI_SETTLING_S` (180 µs) in `model/constants.py`, and the wait `BIAS_WAIT_CYCLES` is 1.2 times it (10 800
reference cycles). A new measured settling changes only `VI_SETTLING_S`, and the package is generated again.

After the wait, the band search runs (or, with CTRL.forced_band, the trim of the band in BAND), then the trim,
and the loop closes: `vcsel` returns to 0, `cp_en` rises, boost is forced on and held for 16 cycles, and the
sequencer enters tracking. While any preset is forced or the pump is off, `hold` is high and `boost_en` is low,
so that no controller current moves the forced vctrl (DR-4). `boost_en` is gated by that condition in the same
cycle, since `boost_fsm` sees it one edge late.

An accepted NDIV write while the loop is closed forces boost on for its hold and restarts lock qualification.
A write during the search or the trim restarts the search. CTRL.relock restarts the search and the trim without
the bias wait, and is ignored during it. P and S follow NDIV on the falling reference edge, so that the divider
never takes a mixed code at its reload (DR-9).

## Counting

`count` counts FBCLK cycles while a window of W reference cycles is open: W = 2^8 in the band search, 2^12 in
the trim and 2^5 in the lock detector. In the search and the trim the window opens after the preset has settled
for 32 cycles. The counter runs in the FBCLK domain and is read in the reference domain only after the FBCLK side
has acknowledged the closed window through a synchroniser, so the value is stable when it is taken. On target
the count is W, since FBCLK runs at f_out/N (DR-5). If FBCLK does not acknowledge within 64 cycles the count
reads 0. Each client gets its own done pulse, so a late result never reaches the wrong client.

## Band search

The search is binary over the eight bands at VC_MID: from the top bit down, a band whose count is at most W
keeps its bit. The band found and its upper neighbour are counted again, and the one whose count is nearest W
is chosen. The chosen band is then counted at the preset on the target's side, VC_HI when its VC_MID count is
below W and VC_LO otherwise. When the target lies beyond that count, the neighbouring band on the target's side
is taken (R2-1). No-band is raised only when an end band fails this check (DR-6). The sequencer then parks on that
end band, with vctrl held at the end preset and the loop open, and lock is never asserted. A relock or an NDIV
write starts a new search.

## Trim

The trim counts the chosen band at VC_MID in a 2^12-cycle window and then walks preset by preset towards the
target (VC_T2 and VC_HI when the VC_MID count is below W, VC_T1 and VC_LO otherwise) until a count passes W or
the end preset is reached (RV-3). The count step it divides is that of the preset pair nearest the lock point:

- the lock point lies between VC_MID and the next preset: that pair;
- it lies between that preset (the inner one) and the end preset, a share f = |c_inner − W| / |c_end − c_inner|
  of the way: the inner pair (VC_MID and the inner preset) below f = 1/3, VC_MID to the end preset below
  f = 1/2, and the two outer presets beyond, end bands included.

The outer steps span twice the inner ones, and each band's gain falls towards the ends of the window (in the
model bench of the CI run of commit 76aeaad, to about 0.5 of its peak at VC_LO at tt and ff_cold and 0.8 at
VC_HI at ss_hot and ff_hot), so the secant of the outer pair misjudges a lock point near the inner preset.
There, tt N = 19 locked 9 mV below VC_T1, where band 5's gain is 340 MHz/V; the outer pair read 276 MHz/V,
the trim chose code 10 for 6, and the bandwidth was 2.81 MHz. The inner pair reads 349 MHz/V there. The
comparisons are 3·|c_inner − W| < |c_end − c_inner| and 2·|c_inner − W| < |c_end − c_inner|
(`TRIM_NEAR_INNER`, `TRIM_NEAR_BOTH`).

The pump current and the ladder both scale with VDD, so the trim works in shares of VDD. The wanted current in
units of 2.5 µA·VDD/1.8 is

units = (I_0 / 2.5 µA) · (Δc_0/ΔV_0) · 1.8 V · Δtap / Δc

with I_0 = 36 µA, Δc_0/ΔV_0 = 0.33·2^12 counts per volt (K_VCO/N = 0.33·f_ref per volt), Δtap the difference of
the pair's presets as shares of VDD and Δc the count step between them. There is no N term, since FBCLK counts
already carry 1/N (DR-5). The code is the one nearest units − 8, clipped to 0…15, found by accumulation without
a divider. A band whose count does not rise gets code 15.

The trim holds I_CP·K_VCO/N, so the bandwidth follows the pump's own spread and R, which it cannot see; their
product stays within a few % over the corners (the pump reads 0.83 of its code law at ss_hot and 1.20 at
ff_cold, R 1.19 and 0.84 of tt's). The codes must cover the spread of N/(K_VCO·VDD), 1.89 to 1 over N = 14…22
and the four corners, from ff_cold N = 14 on the bottom band to ss_hot N = 18 near the top of band 5. With the
former law (11 + code)·2 µA, 22 to 52 µA, I_0 = 36 µA put it in codes 2…13 with under 2.5 % of current to spare
at each end, and after the drawn ring ss_hot N = 20 took code 14 (second table below). The law (8 + code)·2.5 µA
spans 20 to 57.5 µA, and I_0 = 36 µA puts the codes in 2…12 at the four corners, at least two codes inside the
range at each end, with 8 % of current to spare at ff_cold N = 14 (10.27 units against the 9.5 where code 1
begins) and 9 % at ss_hot N = 20 (19.67 units against the 21.5 where code 14 begins), from the band tables of
the third table's runs.

Runs of 2026-12-23, `signoff sim signoff/mapid.toml model --corner CORNER --out /tmp/trim/CORNER`, codes and
bandwidth after the trim for N = 14 to 22:

| corner | codes | bandwidth, MHz | peaking, dB | lock with boost, µs | speed-up |
|---|---|---|---|---|---|
| tt | 5 6 5 5 6 5 6 7 6 | 2.19 to 2.32 | 2.17 | 0.58 | 1.59 |
| ss_hot | 9 10 9 10 13 10 12 10 12 | 2.04 to 2.23 | 1.81 | 0.72 | 1.61 |
| ff_cold | 2 3 3 3 3 3 3 3 3 | 2.40 to 2.53 | 2.60 | 0.88 | 1.32 |
| ff_hot | 8 8 9 9 8 8 9 8 9 | 2.32 to 2.42 | 2.48 | 1.08 | 0.84 |

Against the CI run of 76aeaad (last pair, I_0 = 37 µA) the widest bandwidth falls from 3.06 to 2.53 MHz, the
codes from 3…15 to 2…13, and the worst lock time of each corner moves by one reference cycle at most (20 ns).
The former outliers lock slower with their lower codes (ff_cold N = 14 0.42 to 0.82 µs, tt N = 19 0.46 to
0.56 µs), inside the worst of their corners.

Runs of 2026-12-24 on commit 269c6f0 (the drawn ring's extraction and the pump with its 0.65/4 vcn diode),
`signoff sim signoff/mapid.toml model --corner CORNER --out build/sim_model_CORNER`:

| corner | codes | bandwidth, MHz | peaking, dB | lock with boost, µs | speed-up |
|---|---|---|---|---|---|
| tt | 5 5 6 5 6 6 6 5 6 | 2.20 to 2.38 | 2.30 | 0.74 | 1.19 |
| ss_hot | 9 10 9 11 10 11 14 11 12 | 2.11 to 2.22 | 1.90 | 1.02 | 1.12 |
| ff_cold | 2 3 3 2 3 3 3 3 3 | 2.39 to 2.51 | 2.76 | 1.02 | 1.12 |
| ff_hot | 8 8 8 7 9 8 9 8 9 | 2.31 to 2.47 | 2.65 | 1.16 | 1.05 |

The bands moved with the drawn ring, and ss_hot N = 20 (band 6, vctrl 1.08 V) took code 14, one code
inside the range's end.

Runs of 2026-12-24 on commit ade4b36 (the code law (8 + code)·2.5 µA),
`signoff sim signoff/mapid.toml model --corner CORNER --out /work/tmp/ha/model_CORNER`:

| corner | codes | bandwidth, MHz | peaking, dB | lock with boost, µs | speed-up |
|---|---|---|---|---|---|
| tt | 5 5 5 5 6 5 6 5 6 | 2.23 to 2.38 | 2.28 | 0.74 | 1.19 |
| ss_hot | 8 9 8 9 9 9 12 9 10 | 2.10 to 2.24 | 1.91 | 1.04 | 1.10 |
| ff_cold | 2 3 3 3 3 3 3 3 3 | 2.34 to 2.52 | 2.80 | 1.02 | 1.12 |
| ff_hot | 7 7 7 8 8 7 8 7 8 | 2.31 to 2.44 | 2.64 | 1.18 | 1.05 |

## Lock and relock

Lock is asserted when 4 consecutive 32-cycle windows (a few cycles apart, for the counter's handshake) give
|count − 32| ≤ 1, `comp_hi` has been low for 64 consecutive cycles and neither `vc_low` nor `vc_high` is set. It is lost on a window 2 or more counts off, on
`vc_low` or `vc_high`, or on a reference loss, and the loss sets the sticky lost-lock bit. An accepted NDIV
write, a relock and every opening of the loop clear lock and restart qualification without setting that bit
(R2-4).

A new band search starts only when `vc_low` or `vc_high` has been set for 128 consecutive cycles, so that an
acquisition overshoot past a window edge does not restart the search (R2-2, DR-10). In forced-band mode there is
no new search, and a band that cannot reach the target never gives lock.

## Reference loss

`refmon` counts reference edges with a two-bit Gray counter and watches it from the FBCLK domain. It is armed
while the loop is closed, where FBCLK runs near the reference. After 4 FBCLK cycles without a reference edge it
clears `lock` and `cp_en` directly, so that vctrl holds, and sets ref-lost (DR-8). The reference domain stops
with the reference, so these outputs are gated by the monitor's own flag. When the reference returns, the flag
stays up for 8 reference edges so that the sequencer sees it. The sequencer then closes the loop again with
boost forced on, and lock requalifies.

## Reset

`rst_n` is asynchronous and comes released on REF from a synchroniser outside the block (`kit/startup.md`), so
the reference domain's flops leave reset on a REF edge. The FBCLK flops of `count` and `refmon`, the `sync` flops
clocked by FBCLK among them, take their reset from `reset_sync` instead: two FBCLK flops that assert it with
`rst_n` at once, without an FBCLK edge, and release it on the second FBCLK edge after `rst_n` rises. Each domain
thus leaves reset on an edge of its own clock, and the SDC times recovery and removal in both.

FBCLK may be stopped at reset, since the ring and the divider run only once `en` rises. The FBCLK domain then
stays in reset until FBCLK runs, which costs nothing: the first count window opens after the bias wait, and
`refmon` is armed only when the loop closes. Since the assertion needs no clock, a reset clears the monitor's
flag, and with it the gating of `cp_en` and `lock`, also when FBCLK stopped with the flag up.

## Boost

`boost_fsm` samples `comp_hi` on the rising reference edge. Boost comes on when the sequencer forces it or
`comp_hi` rises, and goes off only after 3 consecutive cycles with `comp_hi` low and, after a forced start, a hold
of 16 cycles. It is held off in boost-off mode and while counting. Its port list is fixed, since the transistor
loop runs the module alone through ngspice's d_cosim.

| mode | CTRL | band | boost |
|---|---|---|---|
| boost on | enable | from the search | forced at each acquisition event, then by `comp_hi` |
| boost off | enable, boost_off | from the search | never |
| forced band | enable, forced_band | BAND register, no search | as in boost on |

## Verification

The logic bench, `python3 benches/logic_bench.py` (bench `logic`, row logic_failures), prints one line a case and
`failures = N`. It checks the package against the constants, runs the testbench of `boost_fsm`, the reset test
`tests/logic/mapid_ctrl_reset_tb.sv` in Icarus (any unknown output after reset fails it; it checks that P and
S change on the falling edge, and, with FBCLK stopped, that the reset clears the monitor's flag without an FBCLK
edge, that the FBCLK domain stays in reset until FBCLK runs and that it leaves reset on the second FBCLK edge) and synthesis with yosys (`logic/synth.ys`: an error, a latch or an undriven net
fails it). It then closes `mapid_ctrl` around Python plants through `model/cosim.py`, in cocotb and Icarus, one
plant call a reference cycle.

The counting cases use a plant made of the corner's band table alone (`benches/logic_plants.py`). The
closed-loop cases use `model.loop.Loop` built by `Parameters.from_design`, which takes the band table and the
design values of the other blocks, not their measurements. The band tables in `tests/cases/band_tables/` are
written by `tests/cases/make_band_tables.py` from the vco bench at each corner, and must be generated again when
the oscillator changes.

| case | plant | checks |
|---|---|---|
| band_search, count_target, trim_code, table_lock, boost_low_counting (each corner) | band table | N = 14…22: a band that reaches the target, or no-band when none does; the VC_MID count against the table (DR-5); the code against the arithmetic above from the table's own f(vctrl); boost low and filter held while counting (DR-4) |
| no_band_above, no_band_below | band table scaled by 0.5 and 2 | no-band, parked on the nearest band, never lock |
| ndiv_out_of_range | Loop | 13, 23, 0 and 255 refused: error bit, NDIV, P, S and lock unchanged |
| reference_loss | Loop | lock and pump off within the monitor's cycles, ref-lost readable while stopped, relock after (DR-8) |
| reset_fbclk_stopped | Loop, FBCLK stopped while `en` is low | FBCLK stopped through a reset and after it; the loop locks; a reset right after a reference loss, with the flag up and FBCLK stopping, clears ref-lost, `cp_en` and `lock` at once; the loop locks again and a new loss turns lock and pump off within the monitor's cycles |
| reset_mid_sequence | band table | reset values during reset, then the same result as a clean start |
| writes_while_running | band table | KP, KD and WIN follow; NDIV during the search restarts it |
| forced_band_off_target | Loop | a forced band about 20 MHz off target never locks (DR-10) |
| one_step_relock, boost_low_counting_loop, trim_code_loop | Loop | an NDIV step clears lock without lost-lock, holds boost 16 cycles and locks again (R2-4); in the same run, boost low while counting and the trim code against the arithmetic from the model's own curves |
| trim_pairs | eight forced bands whose gain bends to 0.58 of the inner slope towards the end presets | at N = 18, the code of the pair nearest the lock point: next to VC_MID, and a share 0.2, 0.42 and 0.75 of the way from the inner to the end preset, each way; the case fails when its codes could not tell the pairs apart |
| overshoot_scripted, overshoot_closed_loop | scripted vcmon; Loop on a band table whose N = 18 lock point lies 0.5 mV under VC_HI | 100 cycles above VC_HI keep the band, 148 start a search; the overshoot of a one-step change crosses VC_HI and the loop locks again without a search (R2-2) |
| reach_neighbour | two middle bands of 808 and 1002 MHz at VC_MID | the lower band, ending at 891 MHz, gives way to the upper for 900 MHz (R2-1) |
| boost_release_three | scripted comparator | boost off exactly after three cycles inside the window, restarted by a new excursion, held 16 at the close |
| boost_off_mode | scripted comparator | boost never on in boost-off mode |

A trim code may differ by one from the arithmetic where a count lies within a count or two of W or of a
rounding boundary, since each count is exact only to one FBCLK cycle. The bench lists each such case.

The planted fault `fsm_early_release` (`faults/fsm_early_release.patch`) makes `boost_fsm` release after one
cycle inside the window. The boost FSM testbench and the case boost_release_three fail with it.

## Flow

The flow bench, `python3 benches/flow.py` (bench `flow`, `make flow`), takes the files of the Makefile's
`LOGIC_SOURCES` through the stock OpenROAD flow scripts on sky130hd (`$FLOW_HOME`, unmodified) with
`logic/flow/config.mk`, on two cores, in the bench's own folder under `build/`. It then runs the flow's KLayout
DRC (back end and grid) beside the kit's whole deck (`sky130A_mr.drc`, front end too) on the final GDS, and
`logic/flow/power.tcl` on the final database. It prints, each from the final reports:

| figure | from |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst of the slow and fast corners, recovery and removal included (`logic/flow/final.tcl`, after the flow's final report; it also writes the recovery and removal slack of the FBCLK flops to `6_mapid.rpt` and fails when a corner has none) |
| `drc_violations` | markers left by the detailed router, plus those of both KLayout decks |
| `electrical_violations` | slew, capacitance and fanout violations at either corner (`6_finish.rpt`), plus antenna violations of the final layout |
| `power_mw` | `report_power` at tt_025C_1v80 with the extracted parasitics, both clocks at 50 MHz (in lock FBCLK runs at the reference rate) and every data input toggling once in ten reference cycles, propagated through the logic |

Settings (`logic/flow/config.mk`):
- the slang front end; no full-adder cells (their ripple chains missed the trim's product path, `doc/failures.md`)
  and ABC's area mapping;
- `CORNERS = slow fast`: ss_100C_1v60 and ff_n40C_1v95, sign-off's sky130hd corners, each repaired with 0.1 ns
  of setup and hold margin; the flow extracts with its own nominal rules at both;
- 35 % utilisation, placement density 0.55, clock buffers clkbuf_4 and clkbuf_8, `OR_SEED = 1`.

The SDC (`logic/flow/mapid_ctrl.sdc`):
- `ref_clk` 20 ns. `fbclk` 7.0 ns: the ring's bounded maximum, 1974.1 MHz at ff_cold, the highest of the four
  corners (vco bench on the schematic, 2026-12-23: tt 1595.3, ss_hot 1268.9, ff_hot 1746.0 MHz), over N = 14 is
  141.0 MHz (7.09 ns). The extracted ring runs slower.
- The two clocks are asynchronous groups: every crossing goes through `sync`, and `count`'s value is taken only
  after the FBCLK side has acknowledged the closed window through `sync`. The reset crosses only at
  `reset_sync`'s two flops, whose release is asynchronous to FBCLK by design; every other FBCLK flop is reset
  from `reset_sync`'s output, so its recovery and removal are timed against `fbclk`. `rst_n` itself is an input
  released on REF, which times the reference domain's recovery and removal.
- 5 % derate on every cell and net delay, early and late; clock uncertainty 0.2 ns for setup, 0.05 ns for hold.
- Inputs arrive at most 30 % of the period (6 ns) after their edge and at the earliest right at it: the bus and
  `vc_low`, `vc_high` (clocked comparators, decided while REF is high) after the rising edge, `comp_hi` (retimed in
  `ctrl_wincomp`) after the falling one. Outputs leave 30 % of the period to the analog core and the bus; `p` and
  `s` count from the falling edge, and `cp_en` and `lock`, gated by `refmon`'s flag, also against 30 % of FBCLK's
  period. The pins lie beside the block: a buf_2 drives each input and each output carries 10 fF.
- A fanout limit of 16 gives the fanout check a bound; Liberty sets the slew and capacitance limits.

Run of 2026-12-23 with `reset_sync` (`signoff sim signoff/mapid.toml flow --corner tt`, two cores): setup slack
0.585 ns (slow corner), hold slack 0.102 ns (fast corner, the removal check of the FBCLK flops), no DRC,
electrical or antenna violation, 1.27 mW at tt, 3099 cells from synthesis. The 34 FBCLK flops reset from
`reset_sync` have 4.87 ns of recovery and 0.29 ns of removal slack at the slow corner, 6.10 and 0.10 ns at the
fast one (`6_mapid.rpt`). The bench took 6.1 min of wall time and 9.6 min of processor time. Of the power,
0.62 mW is the flip-flops' own (mostly their clock pins, 289 flip-flops at 50 MHz), 0.55 mW the clock tree and its
nets and 0.10 mW the gates, so the logic's 0.5 mW share of the power budget would need clock gating in the RTL.

Not covered: the flow's `make lvs`, which fails as installed (its deck can't read a resistor of the cells'
CDL); a gate-level simulation or equivalence check of the routed netlist; minimum and maximum RC. `vc_low` and
`vc_high` reach the reference domain without a synchroniser; the SDC times them as synchronous inputs.
