# Corner crossings

CI judges every row at four corners (tt, ss_hot, ff_cold, ff_hot). The specification's ranges also allow
corners between them, so each block's shortest bench is run once, outside CI, at four crossings. They are
defined in `benches/crossings.toml`, which includes `signoff/mapid.toml` and adds only corners, so the
benches, rows and limits are the same as in CI. The file lies outside `signoff/`, so `signoff run` never
picks it up. `signoff sim` can set the supply and temperature of a corner (`--at`) but not its process or
passives, hence the own corners.

| crossing | process | VDD | temperature | res, cap | what it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high | slow transistors, cold |
| ff_hot_low | ff | 1.71 V | 125 °C | low | fast and hot at the low supply; the loop bench's count-run point |
| ss_rc_low | ss | 1.71 V | 125 °C | low | slow transistors, fast passives |
| ff_rc_high | ff | 1.89 V | −40 °C | high | fast transistors, slow passives |

`make crossings` runs the list `CROSS_RUNS` (default `pfd pump divider bias vco buffer controller
loop@ff_hot_low`), two simulations at a time and without mismatch samples, and leaves each bench's logs and
tables in `build/crossings/BENCH/`. An entry `BENCH@CORNER` runs one crossing only. The target exits non-zero
when a bench fails or misses a row, after running the rest.

## Results of 2026-12-24

Block benches: `make crossings` on a clean clone of commit a59be18 (00:05 to 00:53 UTC), which has the vcmon
with hysteresis but the earlier pump; its loop run was stopped and run on its own instead (below). All figures
are from the schematic netlists, except the ring, which every bench simulates as its drawn layout's
capacitance-only extraction.

| row | limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| pfd_pulse_min (ps) | ≥ 150 | 306.3 | 237.2 | 307.1 | 187.5 |
| pfd_dead_zone (ps/ps) | ≥ 0.8 | 1.050 | 1.050 | 1.050 | 1.059 |
| pfd_updn_skew (ps) | ≤ 10 | 0.85 | 0.12 | 0.36 | 0.47 |
| pfd_complementary_skew (ps) | ≤ 20 | 7.34 | 8.12 | 5.98 | 4.59 |
| divider_at_bound | = 1 | 1 | 1 | 1 | 1 |
| divider_mixed_loads | 0 | 0 | 0 | 0 | 0 |
| divider_code_taken | = 1 | 1 | 1 | 1 | 1 |
| range_low (MHz) | ≤ 700 | 371.0 | 624.0 | 625.4 | 402.1 |
| range_high (MHz) | ≥ 1100 | 1221.0 | 1515.3 | 1438.2 | 1381.0 |
| band_overlap (MHz) | ≥ 20 | 106.9 | 127.9 | 70.6 | 155.1 |
| bias_iref_ratio (%) | ≤ 2 | 0.158 | 0.153 | 0.118 | 0.131 |
| bias_startup | = 1 | 1 | 1 | 1 | 1 |
| vcmon_outside_taps (mV) | ≥ 20 | 26.24 | 26.23 | 26.24 | 28.64 |
| vcmon_fine_ramp (changes) | = 2 | 2 | 2 | 2 | 2 |
| duty_low (%) | ≥ 47 | 50.16 | 49.03 | 49.23 | 50.34 |
| duty_high (%) | ≤ 53 | 50.78 | 49.13 | 49.81 | 50.78 |
| controller_sample_ratio_low | ≥ 0.8 | 1.004 | 0.904 | 0.894 | 0.990 |
| controller_sample_ratio_high | ≤ 1.2 | 1.037 | 1.001 | 0.992 | 1.029 |
| window_edge_pos (ns) | 0.8 to 1.2 | 0.860 | **1.462 (missed)** | 1.077 | 1.006 |
| window_edge_neg (ns) | 0.8 to 1.2 | 0.805 | **1.500 (missed)** | 1.055 | 0.961 |
| window_centring (ns) | ≤ 0.1 | 0.027 | 0.019 | 0.011 | 0.023 |
| controller_offset (ns) | −0.2 to 0.2 | −0.151 | −0.102 | −0.138 | 0.083 |
| controller_leak_off (nA) | ≤ 5 | 0.0035 | 0.034 | 0.035 | 0.0027 |

The pump rows of this run are the earlier pump's (pump_offset 23.87 ps at ss_rc_low, as before); the pump of
the third attempt (commit 269c6f0, in the design since commit 5a9eeac) was run at the four crossings
separately, with every row met (below, under the results of 2026-12-22). The window edges miss at
ff_hot_low as they do at the sign-off corner ff_hot: ctrl_pd's gain falls at fast and hot, which is R3-3 of
the design review and pending row window_edge_pos/neg, left to the controller issue. ss_cold's negative edge
(0.805 ns) is 5 ps inside its limit.

The loop bench at ff_hot_low (`signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0` on a
clean clone of commit a10c6b4, with the pump of the third attempt; 00:45 to 01:11 UTC, 25.1 min) locked from
its presets in 1.033 µs (band 5, pump code 10, boost released at 0.454 µs) and, started in lock, read a static
phase error of 19.4 ps, a spur of −76.0 dBc, 6.34 mW and no boost in lock: those rows are met. Two are
missed: the phase still moves 6.62 ps across the measuring window (inlock_phase_drift, at most 5 ps), and
the transistors' reference phase step settles in 0.970 µs against the model's 0.710 µs (26.8 %; the model's
settling agreement is at most 20 %), as at ff_cold (`signoff/pending`, model_settling_agreement). The N step
agrees (0.990 µs both) and the overshoots agree within 14.4 %.

The same loop bench at ff_hot_low with time points every 8 ps over −64 to +440 ps about each reference edge
in the runs read in lock and through the steps (`make crossings CROSS_RUNS=loop@ff_hot_low` on commit 250b48c,
2026-12-24, 11:00 to 11:29 UTC, 28.5 min, alone on the machine but for other benches): band 5, pump code 9, lock
in 1.033 µs (boost released at 0.434 µs); started in lock, static phase error 19.5 ps, spur −62.1 dBc from the
output's edges and −80.2 dBc through the control path (row spur_control_path), 6.394 mW, no boost in lock,
phase drift 0.12 ps across the measuring window (was 6.62); the phase step settles in 0.670 µs against the
model's 0.690 µs (3 %, was 26.8 %), the N step in 0.970 µs against 0.970 µs, the overshoots within 14 %. Every
loop row is met there. The window edges were not run again at ff_hot_low (controller bench).

## Results of 2026-12-22

All figures are from the schematic netlists. The working tree was copied at the start of each run (on top of
commit 33f0c9a for the first two, 3d24dc6 for the third), so the blocks of other owners may differ between
runs.

- 15:47 UTC: `make crossings CROSS_RUNS="pfd pump divider vco buffer"` (the buffer run was stopped, as it
  drew 30 mismatch samples a crossing; `--samples 0` was added to the target after it)
- 16:10 UTC: `make crossings CROSS_RUNS="bias buffer"` (its bias results led to the two bench repairs below)
- 16:35 UTC: `make crossings CROSS_RUNS=bias`, with the repaired bias bench

The loop bench at ff_hot_low (`make crossings CROSS_RUNS=loop@ff_hot_low`, about 45 minutes) and the
controller bench were not run in this pass.

| row | limit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| pfd_pulse_min (ps) | ≥ 150 | 306.3 | 237.2 | 307.1 | 187.5 |
| pfd_dead_zone (ps/ps) | ≥ 0.8 | 1.050 | 1.050 | 1.050 | 1.059 |
| pfd_updn_skew (ps) | ≤ 10 | 0.85 | 0.12 | 0.36 | 0.47 |
| pfd_complementary_skew (ps) | ≤ 20 | 7.34 | 8.12 | 5.98 | 4.59 |
| pump_mismatch (%) | ≤ 5 | 2.22 | 1.19 | 2.07 | 0.98 |
| pump_code_law (%) | ≤ 10 | 2.95 | 1.80 | 2.82 | 1.64 |
| pump_leakage (nA) | ≤ 20 | 0.24 | 0.43 | 0.29 | 0.14 |
| pump_offset (ps) | ≤ 23 | 18.3 | 9.6 | **23.9 (missed)** | 5.6 |
| divider_at_bound | = 1 | 1 (1424 MHz) | 1 (1735 MHz) | 1 (1610 MHz) | 1 (1668 MHz) |
| divider_mixed_loads | 0 | 0 | 0 | 0 | 0 |
| divider_code_taken | = 1 | 1 | 1 | 1 | 1 |
| range_low (MHz) | ≤ 700 | 374.8 | 633.8 | 633.7 | 406.4 |
| range_high (MHz) | ≥ 1100 | 1246.7 | 1533.5 | 1447.2 | 1410.9 |
| band_overlap (MHz) | ≥ 20 | 106.9 | 123.7 | 56.6 | 154.9 |
| bias_iref_ratio (%) | ≤ 2 | void (0.24) | 0.95 | 0.22 | 0.20 |
| bias_startup | = 1 | void (1) | 1 | 1 | 1 |
| vcmon_outside_taps (mV) | ≥ 20 | **void** | 28.6 | 28.6 | 31.0 |
| duty_low (%) | ≥ 47 | 50.49 | 48.85 | 49.21 | 50.29 |
| duty_high (%) | ≤ 53 | 51.20 | 48.99 | 49.64 | 50.76 |

The bias bench's run at ss_cold is void, as a comparator output changed more than once (below); the values
in brackets are what it printed. The divider's frequency in brackets is 1.1 times the ring's bounded maximum
that the divider bench measured at that crossing; the vco bench's own bound agrees within 0.7 MHz at each (1294.7, 1578.4, 1464.1 and
1516.4 MHz).

## Findings

The pump's aligned-edge offset misses its 23 ps share of the static phase budget at ss_rc_low (23.9 ps,
code 15 with vctrl at VC_LO), as it does at the CI corner ss_hot; the pump bench feeds the pump from a fixed
reference current, so ss_rc_low repeats ss_hot for the pump itself. The rest of the budget has room
(leakage 0.4 nA of the 20 nA allowed, PFD skew under 1 ps), but the row stands as missed.

After the third attempt on `pump_offset` (the vcn diode 0.65/4, doc/failures.md), the pump bench was run again at
the four crossings (2026-12-23, 23:52 UTC, `make crossings CROSS_RUNS=pump` on top of commit 3b828b9): every row
met. pump_offset reads 17.40, 9.00, 18.93 and 5.78 ps (ss_cold, ff_hot_low, ss_rc_low, ff_rc_high),
pump_mismatch 1.97, 0.92, 1.89 and 0.94 %, pump_code_law 3.37, 3.08, 3.12 and 2.84 %, pump_leakage 0.23,
0.40, 0.28 and 0.14 nA. The pump rows in the table above are from the earlier pump.

Two bias bench faults showed at the crossings and were repaired before the third run. The forcing check took
the tap's value before the switch closed as its reference, while vctrl still started 0.9 V away. At
ff_hot_low the open switches leaked about 3 µA from vctrl, then near VDD, into the taps (12.8 mV on the mid
tap's 4.1 kΩ), so the mid tap read 12.8 mV high, so a vctrl that had settled on its tap was reported 12.8 mV off. The reference is now the tap
at the end of the run, when no current flows through the switch. At ss_cold the bias came back within 1 %
of its current 29 cycles (577 ns) after `en` returned, later than the 22 cycles the bench allowed; the
supply ramp is now 40 cycles and `en` returns 39 cycles before the end. Both times are well inside the
sequencer's 64-cycle bias wait.

At ss_cold the vc_high comparator of the window monitor changed three times, not once, on one ramp across
its threshold (high at cycle 37, low at 40, high again, then low on the way down), so the bias bench voids
its figures there, in all three runs. A 1 pF capacitor on the threshold node, which sits behind 110 kΩ, did
not change it, nor the thresholds or hysteresis at ss_hot, and was taken out again. The cause is not found
yet, and the block is listed as not working at this crossing.

Later the same day (22:00 UTC, `signoff sim benches/crossings.toml bias --corner X --samples 0` at each
crossing, on the working tree with the revised `bias` and `vcmon`, see `doc/failures.md`, References) the
cause was found in the comparator's preamps, whose outputs sat within 0.2 V of the rail, and mended: the bias
rows are met at all four crossings (iref ratio 0.158, 0.154, 0.118, 0.131 %; vcmon outside the taps 28.64,
28.63, 28.64, 31.04 mV at ss_cold, ff_hot_low, ss_rc_low, ff_rc_high; start-up 1 at each). The table above
keeps the earlier runs.

The off leakage of the preset switches into vctrl grows to microamperes only when vctrl is near a rail at
the fast hot corners; inside the control window the bias bench reads at most 0.3 nA.
