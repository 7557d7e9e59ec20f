# MAPID

MAPID is clock IP for the core clock of a many-core accelerator: an integer-N charge-pump PLL on SKY130 that
makes 700 to 1100 MHz from a 50 MHz reference (N = 14 to 22) at 1.8 V ± 5 % and −40 to 125 °C. Its distinctive
part is a gated PD acquisition controller (*PID Approach to PLL Systems*, Section 3.2). During acquisition it
adds proportional and derivative current to the loop filter; after lock a current-steering switch removes it, so
the locked loop keeps its low-noise dynamics. The logic (`mapid_ctrl`) starts the PLL, chooses the band and the
pump current by counting, closes the loop, drives the boost and reports lock.

```
        +----------------------- logic: mapid_ctrl (SystemVerilog, reference domain) ------------------------+
        | regs  seq  count  bandsearch  trim  lockdet  refmon  sync  boost_fsm      ^fbclk ^comp_hi ^vc_low/high |
        +-- band[2:0] icp[3:0] kp kd win p[3:0] s vcsel[2:0] cp_en hold boost_en en ------------- lock ---------+
REF --> PFD --UP/DN--> CP ------+--> VCTRL --> V-I --> 3-stage ring + 3-bit bank (drawn) --> OUTBUF --> CLKOUT
  |      ^                      |     ^   \--> VCMON (vc_low, vc_high)  |
  |      |               LOOP FILTER  | I_c (gated)                     +--> DIVBUF --> TSPC 2/3 --> P counter --+
  |      +-----------------------------------------------------------------------------------------FBCLK ----+
  +--> CONTROLLER: OTA filter (UP-DN) -> gmP + gmD -> V/I (bounded, steered to VCTRL or its own dump)
                   window comparator strobed T/4 after REF, retimed on the inverted REF -> comp_hi
       BIAS: beta multiplier + start-up; ratiometric pump reference VDD/R; ladder presets (VCFORCE)
```

## Results

Every row of the specification and of the project, at every corner, with its margin, source and run, is in the
datasheet, [`doc/datasheet.md`](doc/datasheet.md), which `make datasheet OUT=FOLDER RUN="..."` generates from a
sign-off run together with this table. Transistor figures come from the schematics with junction areas and wire
loads, except the ring, which every bench simulates as its capacitance-only extraction (`signoff/mapid.toml`
gives it its layout); model figures come from the sampled loop model with its parameters measured at the same
corner in the same bench; jitter is an estimate from `.noise` and simulated sensitivities.

<!-- results: written by doc/make_datasheet.py from the run named below; do not edit -->
From the CI run of 945736f; every corner's figure is in `doc/datasheet.md`.

| row | worst figure | limit | source | status |
|---|---|---|---|---|
| `range_low` | 660.2 MHz (ff_hot) | ≤ 700 MHz | schematic, vco_ring extracted | met |
| `range_high` | 1190 MHz (ss_hot) | ≥ 1100 MHz | schematic, vco_ring extracted | met |
| `band_overlap` | 78.37 MHz (ss_hot) | ≥ 20 MHz | schematic, vco_ring extracted | met |
| `bandwidth_low` | 2.097 MHz (ss_hot) | ≥ 1.4 MHz | model (blocks on the schematic, vco_ring extracted) | met |
| `bandwidth_high` | 2.518 MHz (ff_cold) | ≤ 2.8 MHz | model (blocks on the schematic, vco_ring extracted) | met |
| `peaking` | 2.804 dB (ff_cold) | ≤ 3 dB | model (blocks on the schematic, vco_ring extracted) | met |
| `lock_time` | 1.18 µs (ff_hot) | ≤ 1.5 µs | model (blocks on the schematic, vco_ring extracted) | met |
| `jitter` | 2.585 ps rms (tt) | ≤ 12 ps rms | schematic, estimate from .noise and simulated sensitivities through the model's loop, vco_ring extracted | met |
| `jitter_stretch` | 2.585 ps rms (tt) | ≤ 9 ps rms | schematic, estimate from .noise and simulated sensitivities through the model's loop, vco_ring extracted | met (stretch row, gates nothing) |
| `spur` | −62.4 dBc (ss_hot) | ≤ −32 dBc | schematic, vco_ring extracted | met |
| `spur_stretch` | −62.4 dBc (ss_hot) | ≤ −35 dBc | schematic, vco_ring extracted | met (stretch row, gates nothing) |
| `static_phase_error` | 18.5 ps (ss_hot) | ≤ 120 ps | schematic, vco_ring extracted | met |
| `lock_typical` | 0.573 µs (tt) | ≤ 5 µs | schematic, vco_ring extracted | met |
| `lock` | 0.853 µs (ff_hot) | ≤ 5 µs | schematic, vco_ring extracted | met |
| `model_settling_agreement` | 6.1 % (tt) | ≤ 20 % | schematic, vco_ring extracted | met |
| `model_overshoot_agreement` | 19.6 % (tt) | ≤ 20 % | schematic, vco_ring extracted | met |
| `power` | 5.707 mW (tt) | ≤ 14 mW | schematic, vco_ring extracted | met |
| `duty_low` | 49.3 % (ss_hot) | ≥ 47 % | schematic, vco_ring extracted | met |
| `duty_high` | 50.52 % (ff_cold) | ≤ 53 % | schematic, vco_ring extracted | met |
| `duty_low_mismatch` | 49.36 % (tt sample 20) | ≥ 47 % | schematic, vco_ring extracted | met |
| `duty_high_mismatch` | 51.16 % (tt sample 13) | ≤ 53 % | schematic, vco_ring extracted | met |
| `logic_failures` | 0 (tt) | ≤ 0 | RTL | met |
| `flow_setup_slack` | 0.6727 ns (tt) | ≥ 0 ns | routed logic (OpenROAD, sky130hd) | met |
| `flow_hold_slack` | 0.0786 ns (tt) | ≥ 0 ns | routed logic (OpenROAD, sky130hd) | met |
| `flow_drc` | 0 (tt) | ≤ 0 | routed logic (OpenROAD, sky130hd) | met |
| `flow_electrical` | 0 (tt) | ≤ 0 | routed logic (OpenROAD, sky130hd) | met |
| `logic_power` | 1.288 mW (tt) | none, recorded | routed logic (OpenROAD, sky130hd) | measured (stretch row, gates nothing) |
| `controller_sample_ratio_low` | 0.9101 × (ff_hot) | ≥ 0.8 × | schematic | met |
| `controller_sample_ratio_high` | 1.054 × (ff_cold) | ≤ 1.2 × | schematic | met |
| `window_edge_pos` | 1.468 ns (ff_hot) | 0.8 to 1.2 ns | schematic | **missed** |
| `window_edge_neg` | 1.499 ns (ff_hot) | 0.8 to 1.2 ns | schematic | **missed** |
| `window_centring` | 0.02536 ns (ff_cold) | ≤ 0.1 ns | schematic | met |
| `controller_offset` | −0.1254 ns (ss_hot) | −0.2 to 0.2 ns | schematic | met |
| `controller_leak_off` | 0.03419 nA (ss_hot) | ≤ 5 nA | schematic | met |
| `controller_lock_mismatch` | 6 reads (tt sample 2) | ≤ 0 reads | schematic | **missed** |
| `boost_off_in_lock` | 0 cycles (tt) | ≤ 0 cycles | schematic, vco_ring extracted | met |
| `inlock_phase_drift` | 3.06 ps (tt) | ≤ 5 ps | schematic, vco_ring extracted | met |
| `pump_dump_error` | 3.911 mV (ff_hot) | ≤ 10 mV | schematic | met |
| `pfd_pulse_min` | 187.5 ps (ff_cold) | ≥ 150 ps | schematic | met |
| `pfd_dead_zone` | 1.05 ps/ps (ss_hot) | ≥ 0.8 ps/ps | schematic | met |
| `pfd_updn_skew` | 0.47 ps (tt) | ≤ 10 ps | schematic | met |
| `pfd_complementary_skew` | 7.62 ps (ff_hot) | ≤ 20 ps | schematic | met |
| `pump_mismatch` | 1.777 % (ss_hot) | ≤ 5 % | schematic | met |
| `pump_code_law` | 3.579 % (ss_hot) | ≤ 10 % | schematic | met |
| `pump_leakage` | 0.6686 nA (ss_hot) | ≤ 20 nA | schematic | met |
| `pump_offset` | 18.93 ps (ss_hot) | ≤ 23 ps | schematic | met |
| `divider_at_bound` | 1 (tt) | ≥ 1 | schematic, vco_ring extracted | met |
| `divider_mixed_loads` | 0 periods (tt) | ≤ 0 periods | schematic, vco_ring extracted | met |
| `divider_code_taken` | 1 (tt) | ≥ 1 | schematic, vco_ring extracted | met |
| `bias_iref_ratio` | 0.2239 % (ff_hot) | ≤ 2 % | schematic | met |
| `bias_startup` | 1 (tt) | ≥ 1 | schematic | met |
| `vcmon_outside_taps` | 26.25 mV (ss_hot) | ≥ 20 mV | schematic | met |
| `vcmon_fine_ramp` | 2 changes (tt) | 2 to 2 changes | schematic | met |
| `vcmon_mismatch` | 8.575 mV (ss_hot sample 6) | ≥ 5 mV | schematic | met |
| `lock_speedup` | 1.051 × (ff_hot) | ≥ 1.5 × | model (blocks on the schematic, vco_ring extracted) | **missed** |
| `ring_range_high` | 1189 MHz (ss_hot) | ≥ 1100 MHz | extracted layout | met |

`lock_typical` and `lock`: the loop bench's lock run closes from VC_MID; the chip closes from the preset its trim ends on.
<!-- end of results -->

![lock transient](doc/lock_transient.png)

*Lock transient at tt: vctrl, the output frequency of each reference cycle and boost_en, from run `lock` of the
loop bench in the CI run named above, plotted by `python3 benches/plot_lock.py`.*

## Use

Two commands set up and check a fresh machine:

```
make lock     # builds the netlists, the logic and the drawn ring, locks the transistor PLL at tt, prints its figures
make test     # unit tests, the kit's model test, the logic's checks, then signoff run on both configurations
```

`make lock` runs the loop bench at tt: it measures the blocks, runs `mapid_ctrl` in Icarus (through cocotb)
around the measured band table for its band and pump code, locks the transistor loop from those codes with a
phase error, starts it in lock for the static phase error, spur and power, and compares a reference phase step
and a one-step N change with the sampled model run from the same state. It prints each figure and signoff's
verdict on each of its rows, and exits non-zero when a row that it judges is not met. While it runs it shows the
bench's own log: which transistor run is going, its cycle and the minutes since it started, and each figure as
soon as its run ends (about 30 minutes on an idle machine of 8 cores; 3 ngspice runs at a time).

Other targets: `make bench BENCH=vco CORNER=tt` runs one bench at one corner; `make speedup` runs the loop
bench's lock run twice at tt, with boost and with boost held off, and prints both lock times; `make crossings`
runs each block's shortest bench at the corners that the specification's ranges allow beyond the four sign-off
corners (results in `doc/crossings.md`); `make behavioural` runs the behavioural reference loop; `make kit-test`
(part of `make unit`) checks the packaged model against the Python model at tt and `make kit-corners` at every
corner (`kit/model.md`). `.ci/run` is the
CI job: it installs what it uses, prints `signoff/pending` and calls `make test`.

The project needs these tools, all present on the build machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: judges every bench against the specification's limits; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim (`ivlng`) | every bench; the boost FSM runs inside the transistor decks |
| Icarus Verilog 13 | the logic: d_cosim, cocotb, the reset test |
| Yosys with `read_slang` | synthesis check of `mapid_ctrl` |
| xschem | netlists the leaf schematics |
| Magic, Netgen, KLayout | the drawn ring: its layout script, DRC (Magic's full rules and KLayout's deck), LVS, extraction |
| OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) | the logic's stock flow on sky130hd (the flow's `make lvs` fails as installed, so it is not used) |
| SKY130 (`sky130A` in `$PDK_ROOT`) | devices, models, the standard cells and the DRC and LVS decks |
| Python 3.11 with NumPy, SciPy, Matplotlib and cocotb (pinned in `requirements.txt`) | benches, the model, the logic bench |

## Layout

| folder | contents |
|---|---|
| `cells/` | one xschem schematic a leaf, with the reason for each size beside the device |
| `pll/` | the SPICE levels above the leaves: `divider`, `controller`, `mapid_core` |
| `benches/` | ngspice decks of each block, the loop bench (`loop.py`, `loop_core.sp`), the model and logic benches |
| `logic/` | SystemVerilog, one module a file; `mapid_pkg.sv` is generated from `model/constants.py`; `flow/` the OpenROAD flow's setup |
| `model/` | the sampled loop model, its block measurements and the co-simulation with the logic |
| `layout/` | the drawn ring's Magic script, its DRC, extraction and picture scripts |
| `signoff/` | the sign-off configurations (`mapid.toml`, kind models; `vco_ring.toml`, kind analog), the locked limits and `pending` |
| `doc/` | datasheet (generated), blocks, logic, model, noise, design review with its tests, design failures, crossings |
| `kit/` | the integration kit: start-up sequence, modes, relock procedure, and the packaged SystemVerilog model with its generator and testbench |
| `tests/` | unit tests, the logic's testbenches, and `tests/cases/` (band tables generated by `tests/cases/make_band_tables.py`) |

## Status

CI (`.ci/run`: install, `make test`, then `signoff run` on both configurations), on a clean clone of commit
945736f with an empty HOME on this machine of 8 cores, nothing else running, 2026-12-24 07:58 to 08:49 UTC:
**50 min and 372 core-minutes** (as `.ci/run` prints them), exit 0. `signoff run signoff/mapid.toml` ended
**SIGNOFF OPEN**: every check passed except four rows of the controller that stand in `signoff/pending`
(window_edge_pos and window_edge_neg at ff_hot, controller_lock_mismatch, lock_speedup), so MAPID is not signed
off; `signoff run signoff/vco_ring.toml` ended **SIGNOFF PASS**. Only a last line of `SIGNOFF PASS` is signed
off. The CI runs before it took 58 min and 413 core-minutes (84f4a86) and 55 min and 380 (1fa693c) on the same
machine; the lock-point search of two runs in place of four, and the phase step that now settles within its
planned length at ff_cold, took more off the loop bench than its finer time points about the reference edges
added.

Since that run (commits up to the head of this tree): the noise bench reads both ends of the range, N = 14 and N =
22, and prints the larger (tt 2.777 ps and ss_hot 2.899 ps at N = 14 in runs of their own; `make noise-sweep` at tt
reads 2.557 to 2.828 ps over N = 14 to 22, worst at N = 21, `doc/noise.md`); the loop bench also reads the spur
through the control path (row spur_control_path; −80.2 dBc at the crossing ff_hot_low), and `make crossings
CROSS_RUNS=loop@ff_hot_low` met every loop row there. The table above and the datasheet are still those of 945736f.
A clean-clone `.ci/run` of 8f20b58 (empty HOME, 8 cores, 2026-12-25 04:03 to 05:04 UTC) passed in **60 min and 451
core-minutes**, over the 420 core-minutes allowed (`ci_time` in `signoff/pending`): its loop bench took 44.6 to
48.2 of its 90 minutes a corner (over half at three corners) and its noise bench 6.4 to 7.1 of its 12 (over half at
all four); `signoff run signoff/mapid.toml` ended SIGNOFF OPEN on the same four controller rows and `signoff run
signoff/vco_ring.toml` SIGNOFF PASS. Its figures are not in the table above.

Where the time went in the CI run of 945736f (wall time of each bench at each corner, from its run folder;
`minutes` is the bench's allowance, and half of it is the bound, since machines differ by half from day to day):

| bench | minutes | tt | ss_hot | ff_cold | ff_hot | within half |
|---|---|---|---|---|---|---|
| loop | 90 | 36.8 | 39.0 | 37.0 | 35.7 | yes (45) |
| noise | 10 | 5.0 | 5.1 | 5.2 | 5.0 | no (5) |
| model | 20 | 4.1 | 4.0 | 5.8 | 4.1 | yes (10) |
| flow | 25 | 9.4 (one run) | | | | yes (12.5) |
| logic | 15 | 3.6 (one run) | | | | yes (7.5) |

The other benches take 0.2 to 6.1 minutes a corner. The spec check took 43 minutes (2607 s), the faults 6
(382 s), the builds and unit tests the rest. signoff starts the oscillator and model benches first, then the
noise bench and the loop bench's four corners at 4.4 to 6.5 minutes; the loop's corners set the wall time. At
the peak 25 ngspice runs were in flight (counted every 20 s during the run), when the noise bench runs its seven
block decks side by side at each corner beside the loop's block decks; later three for each loop corner (the
lock run, the started-in-lock run and the N step) beside the block benches. Run alone, the loop bench at ff_cold
took 25.8 minutes and 47 CPU-minutes (`signoff sim signoff/mapid.toml loop --corner ff_cold`, commit 948de5a);
`make lock` (tt) takes about as long on an idle machine.

Release: `signoff run signoff/vco_ring.toml --release` ended SIGNOFF PASS (2026-12-24, in this tree, the lock
compared with `../shared/lock`). `signoff run signoff/mapid.toml --release` was not run: its four open rows have
no `out_of_reach`, so the release of MAPID is not cut.

`make speedup` (lock from presets at tt, with boost and with boost held off) last ran on a clean clone of
e2f7382: 0.673 µs with boost, 0.873 µs without; it has not been run since the drawn ring, the pump's cascode
bias and its code law (8 + code) x 2.5 uA.
