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
REF --> PFD --UP/DN--> CP ------+--> VCTRL --> V-I --> 3-stage ring + 3-bit bank --> OUTBUF --> CLKOUT
  |      ^                      |     ^   \--> VCMON (vc_low, vc_high)  |
  |      |               LOOP FILTER  | I_c (gated)                     +--> DIVBUF --> TSPC 2/3 --> P counter --+
  |      +-----------------------------------------------------------------------------------------FBCLK ----+
  +--> CONTROLLER: OTA filter (UP-DN) -> gmP + gmD -> V/I (bounded, steered to VCTRL or its own dump)
                   window comparator strobed T/4 after REF, retimed on the inverted REF -> comp_hi
       BIAS: beta multiplier + start-up; ratiometric pump reference VDD/R; ladder presets (VCFORCE)
```

## Results

Every figure below comes from the CI run of 2026-12-22/23 on a clean clone of commit 76aeaad (`.ci/run`, which
calls `signoff run signoff/mapid.toml`; runs under `build/signoff/mapid/spec/BENCH/CORNER`). Transistor figures
are from the schematic (transistors with junction areas and estimated wire loads); model figures are from the
sampled loop model with its parameters measured at the same corner. No layout is drawn yet. Each figure is the
worst of the four corners (tt, ss_hot, ff_cold, ff_hot) unless a corner is named.

| row | worst figure | limit | source | bench, run |
|---|---|---|---|---|
| range_low | 671.5 MHz (ff_hot) | ≤ 700 MHz | schematic | `vco` |
| range_high | 1232.5 MHz (ss_hot) | ≥ 1100 MHz | schematic | `vco` |
| band_overlap | 72.8 MHz (ss_hot) | ≥ 20 MHz | schematic | `vco` |
| bandwidth_low | 2.15 MHz (ss_hot) | ≥ 1.4 MHz | model | `model` |
| bandwidth_high | **3.06 MHz (ff_cold, N = 14), 2.81 MHz (tt, N = 19), missed** | ≤ 2.8 MHz | model | `model` |
| peaking | 2.59 dB (ff_cold) | ≤ 3 dB | model | `model` |
| lock_time (N step within a band, boost on) | 1.06 µs (ff_hot) | ≤ 1.5 µs | model | `model` |
| lock_speedup (project row) | **0.86 (ff_hot), 1.33 (ff_cold), missed**; 1.59 (tt), 1.63 (ss_hot) | ≥ 1.5 | model | `model` |
| spur | −65.2 dBc (ss_hot) | ≤ −32 dBc | schematic, started in lock | `loop`, run `inlock` |
| static_phase_error | 23.9 ps (ss_hot) | ≤ 120 ps | schematic, started in lock | `loop`, run `inlock` |
| inlock_phase_drift (project row) | 4.23 ps (ff_cold) | ≤ 5 ps | schematic | `loop`, run `inlock` |
| lock from preset codes with a phase error | 0.813 µs (ff_cold); 0.673 µs at tt | ≤ 5 µs | schematic | `loop`, run `lock` |
| power at 1100 MHz | 5.455 mW (tt) | ≤ 14 mW | schematic | `loop`, run `inlock` |
| boost_off_in_lock | 0 cycles | 0 | schematic | `loop`, runs `inlock`, `nstep` |
| model_settling_agreement | **23.5 % (ss_hot); tt not measured, missed** (8.6 and 9.4 % at ff_hot, ff_cold) | ≤ 20 % | model against schematic | `loop`, runs `inlock`, `nstep` |
| model_overshoot_agreement | **tt not measured, missed**; 19.7 % (ss_hot), 15.9 and 17.8 % at ff_cold, ff_hot | ≤ 20 % | model against schematic | `loop`, run `nstep` |
| duty, nominal | 49.26 to 50.50 % | 47 to 53 % | schematic | `buffer` |
| duty, 30 mismatch samples at tt | 49.60 to 50.84 % | 47 to 53 % | schematic | `buffer` |
| logic_failures | 0 of 39 cases | 0 | RTL | `logic` |
| jitter | not built | ≤ 12 ps | | the noise bench comes with the drawn ring |

The block rows of the project's own (PFD, pump, divider, bias, vcmon, controller) and their figures are in the
same run's report; those missed are listed in `signoff/pending`. The model's closed-loop response at the four
corners is in `doc/model_response.png` (made by the model bench runs of 2026-12-22 16:16 to 16:35, before the
last controller and ring changes), and both agreement steps at the worst corner, model over transistors, in
`doc/steps_ff_cold.png` (`python3 benches/plot_steps.py` on the loop/ff_cold run of the CI run of commit ea2d4f4,
before the boost's R shunt).

![lock transient](doc/lock_transient.png)

*Lock transient at tt: vctrl, the output frequency of each reference cycle and boost_en, from run `lock` of the
loop bench in the CI run above, plotted by `python3 benches/plot_lock.py`.*

## Use

Two commands set up and check a fresh machine:

```
make lock     # builds the netlists and the logic, locks the transistor PLL at tt and prints its figures
make test     # unit tests, the logic's reset test and synthesis, then signoff run signoff/mapid.toml
```

`make lock` runs the loop bench at tt: it measures the blocks, runs `mapid_ctrl` in Icarus (through cocotb)
around the measured band table for its band and pump code, locks the transistor loop from those codes with a
phase error, starts it in lock for the static phase error, spur and power, and compares a reference phase step
and a one-step N change with the sampled model run from the same state. It prints each figure and signoff's
verdict on each of its rows, and exits non-zero when a row that it judges is not met.

Other targets: `make bench BENCH=vco CORNER=tt` runs one bench at one corner; `make speedup` runs the loop
bench's lock run twice at tt, with boost and with boost held off, and prints both lock times; `make crossings`
runs each block's shortest bench at the corners that the specification's ranges allow beyond the four sign-off
corners (results in `doc/crossings.md`); `make behavioural` runs the behavioural reference loop. `.ci/run` is the
CI job: it installs what it uses, prints `signoff/pending` and calls `make test`.

The project needs these tools, all present on the build machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: judges every bench against the specification's limits; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim (`ivlng`) | every bench; the boost FSM runs inside the transistor decks |
| Icarus Verilog 13 | the logic: d_cosim, cocotb, the reset test |
| Yosys with `read_slang` | synthesis check of `mapid_ctrl` |
| xschem | netlists the leaf schematics |
| SKY130 (`sky130A` in `$PDK_ROOT`) | devices and models |
| Python 3.11 with NumPy, SciPy, Matplotlib and cocotb (pinned in `requirements.txt`) | benches, the model, the logic bench |

## Layout

| folder | contents |
|---|---|
| `cells/` | one xschem schematic a leaf, with the reason for each size beside the device |
| `pll/` | the SPICE levels above the leaves: `divider`, `controller`, `mapid_core` |
| `benches/` | ngspice decks of each block, the loop bench (`loop.py`, `loop_core.sp`), the model and logic benches |
| `logic/` | SystemVerilog, one module a file; `mapid_pkg.sv` is generated from `model/constants.py` |
| `model/` | the sampled loop model, its block measurements and the co-simulation with the logic |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | blocks, logic, model, design review with its tests, design failures, crossings |
| `tests/` | unit tests, the logic's testbenches, and `tests/cases/` (band tables generated by `tests/cases/make_band_tables.py`) |

## Status

The CI run of commit 76aeaad (2026-12-22 23:55 to 01:28 on 2026-12-23, clean clone, empty HOME) ended `SIGNOFF OPEN` (exit 0):
every miss is listed in `signoff/pending`. It took 89 minutes on 8 cores (655 core-minutes), over the
project's 75-minute budget (row `ci_time`): the specification's benches took 79 minutes, of which the loop
bench's three transistor runs a corner (lock from presets, 103 cycles; started in lock with the phase step, 108
to 124 cycles; the N step, 103 to 117 cycles, each step run lasting the model's settling and 20 cycles more) ran
about 65 minutes side by side with the other benches, and the planted faults about 10 minutes after them.

Met at every corner: range, overlap, lock from presets (0.673 to 0.813 µs, against 0.85 to 1.17 µs before the
boost's R shunt), spur, static phase error, power, duty under mismatch, boost off in lock, the phase drift of the
started-in-lock window, bandwidth_low, peaking and lock_time; the logic passes all 39 cocotb cases, its reset
test and synthesis; the bias cell's iref ratio is now met at ff_hot. Open, each with its reason in
`signoff/pending`: the boost's speed-up in the model (1.59 at tt, 1.63 at ss_hot, but 1.33 at ff_cold and 0.86 at
ff_hot, where ctrl_pd's gain is low), both agreement rows (the transistor N step at tt was still outside 500 kHz
when its run ended; settling 23.5 % at ss_hot), bandwidth_high at ff_cold for N = 14 and at tt for N = 19, the
controller's window at ff_hot (1.49/1.51 ns) and under mismatch, the pump's offset at ss_hot (23.9 ps), the pump's
top trim code at ss_hot, and the parts that come later (noise bench, drawn ring, flow, integration kit,
datasheet).

A revised ctrl_pd held the window at 0.95 to 1.04 ns at every corner and a revised pump cut the offset to 16 ps,
but in the CI run of commit 815102e (same evening) the boosted transistor loop limit-cycled with that ctrl_pd at
tt, ff_cold and ff_hot, and the loop started in lock drifted 8.3 ps at tt; both cells were taken back
(`doc/failures.md`).

`make lock` exits non-zero while an agreement row is missed at tt. `make speedup` was last run on 2026-12-22 on a
clean clone of commit 5c9abc3, before the R shunt: 1.053 µs with boost and 0.873 µs with boost held off at tt
(0.83). It was not run on this commit; the loop bench's lock run of this CI run locks with boost in 0.673 µs at tt.
