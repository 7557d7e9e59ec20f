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

Every figure below comes from the CI run of 2026-12-23 on a clean clone of commit c5525cd (`.ci/run`, which
calls `signoff run signoff/mapid.toml`; runs under `build/signoff/mapid/spec/BENCH/CORNER`). Transistor figures
are from the schematic (transistors with junction areas and estimated wire loads); model figures are from the
sampled loop model with its parameters measured at the same corner. No layout is drawn yet. Each figure is the
worst of the four corners (tt, ss_hot, ff_cold, ff_hot) unless a corner is named.

| row | worst figure | limit | source | bench, run |
|---|---|---|---|---|
| range_low | 671.5 MHz (ff_hot) | ≤ 700 MHz | schematic | `vco` |
| range_high | 1232.5 MHz (ss_hot) | ≥ 1100 MHz | schematic | `vco` |
| band_overlap | 72.8 MHz (ss_hot) | ≥ 20 MHz | schematic | `vco` |
| bandwidth_low | 2.07 MHz (ss_hot) | ≥ 1.4 MHz | model | `model` |
| bandwidth_high | 2.53 MHz (ff_cold) | ≤ 2.8 MHz | model | `model` |
| peaking | 2.76 dB (ff_cold) | ≤ 3 dB | model | `model` |
| lock_time (N step within a band, boost on) | 1.20 µs (ff_hot) | ≤ 1.5 µs | model | `model` |
| lock_speedup (project row) | **0.84 (tt), 1.04 (ff_hot), 1.14 (ff_cold), 1.16 (ss_hot), missed** | ≥ 1.5 | model | `model` |
| spur | −65.4 dBc (ss_hot) | ≤ −32 dBc | schematic, started in lock | `loop`, run `settle` |
| static_phase_error | 23.9 ps (ss_hot) | ≤ 120 ps | schematic, started in lock | `loop`, run `settle` |
| inlock_phase_drift (project row) | 4.23 ps (ff_cold) | ≤ 5 ps | schematic | `loop`, run `settle` |
| lock from preset codes with a phase error | 0.813 µs (ff_cold); 0.673 µs at tt | ≤ 5 µs | schematic | `loop`, run `lock` |
| power at 1100 MHz | 5.455 mW (tt) | ≤ 14 mW | schematic | `loop`, run `settle` |
| boost_off_in_lock | 0 cycles | 0 | schematic | `loop`, run `settle` |
| model_settling_agreement | 11.8 % (ss_hot) | ≤ 20 % | model against schematic | `loop`, runs `inlock`, `nstep` |
| model_overshoot_agreement | 15.7 % (ff_hot) | ≤ 20 % | model against schematic | `loop`, runs `inlock`, `nstep` |
| duty, nominal | 49.26 to 50.50 % | 47 to 53 % | schematic | `buffer` |
| duty, 30 mismatch samples at tt | 49.60 to 50.84 % | 47 to 53 % | schematic | `buffer` |
| logic_failures | 0 of 40 cases | 0 | RTL | `logic` |
| jitter | not built | ≤ 12 ps | | the noise bench comes with the drawn ring |

The block rows of the project's own (PFD, pump, divider, bias, vcmon, controller) and their figures are in the
same run's report; those missed are listed in `signoff/pending`. The model's closed-loop response at the four
corners is in `doc/model_response.png` (`python3 model/plot_response.py` on the model bench runs of that CI run),
and both agreement steps at the worst corner, model over transistors, in `doc/steps_ff_hot.png`
(`python3 benches/plot_steps.py` on its loop/ff_hot run; the model's first period after the write reads high
because the bench labels it with the ratio of the period before, which no figure counts).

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
| `kit/` | the integration kit: start-up sequence, modes, relock procedure, and the packaged SystemVerilog model with its generator and testbench |
| `tests/` | unit tests, the logic's testbenches, and `tests/cases/` (band tables generated by `tests/cases/make_band_tables.py`) |

## Status

The CI run of commit c5525cd (2026-12-23 05:59 to 07:25, clean clone, empty HOME) ended `SIGNOFF OPEN` (exit 0):
every miss is listed in `signoff/pending`. It took 85 minutes on 8 cores (645 core-minutes), over the
project's 75-minute budget (key `ci_time`): the specification's benches took 77 minutes and the planted faults 9
after them. Of the 77, the loop bench took about 75 side by side with the others: at each corner the lock from
presets (100 cycles after the close) runs beside the started-in-lock run (54 cycles), whose state then starts the
phase step and the N step side by side (61 to 72 cycles, each the model's settling and 20 cycles more). Simulating
the shared 54 cycles once saved about 10 % of the processor time but not the wall time, since the two steps wait
for the settled run.

Met at every corner: range, overlap, bandwidth (2.07 to 2.53 MHz after the trim on the pair of presets nearest
the lock point), peaking, lock_time, lock from presets (0.673 to 0.813 µs), spur, static phase error, power,
duty under mismatch, boost off in lock, the phase drift of the started-in-lock window, and both agreement rows
between the model and the transistors (the model now holds the steering's turn-on delay, the V/I's idle current
against vctrl, the divider's timing and the other blocks' load on vctrl); the logic passes all 40 cocotb cases,
its reset test and synthesis; the planted faults fsm_early_release, pump_ratio and bank_top_step_wide are caught.
The loop bench at tt, which `make lock` runs (`signoff sim signoff/mapid.toml loop --corner tt` on a clone of the
commit before c5525cd, whose benches and circuit are the same), met every one of its rows. Open, each with its
reason in `signoff/pending`: the boost's speed-up on an N step (0.84 at tt to 1.16 at ss_hot in the model, which
now matches the transistors: the V/I's idle current follows vctrl and ctrl_pd's gain is low at ff_hot), the
controller's window at ff_hot (1.49/1.51 ns) and under mismatch, the pump's offset at ss_hot (23.9 ps), the fault
bank_step_wide, and the parts that come later (noise bench, drawn ring, flow, integration kit, datasheet).

`make speedup` (2026-12-23, clean clone of commit e2f7382: today's circuit; the trim has changed since, but gives the same band
and code at tt, N = 22): the transistor loop locks
from its presets at tt in 0.673 µs with boost and in 0.873 µs with boost held off, a speed-up of 1.30 for a lock
from presets; on a one-step N change the boost does not help (the model's lock_speedup row, above, and the
transistors' N step of the loop bench, which settles in 1.03 µs at tt against 0.86 µs for the plain loop in the
model).
