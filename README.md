# MAPID

MAPID is clock IP for the core clock of a many-core accelerator: an integer-N charge-pump PLL on SKY130 that
makes 700 to 1100 MHz from a 50 MHz reference (N = 14 to 22) at 1.8 V ± 5 % and −40 to 125 °C. Its distinctive
part is a gated PD acquisition controller (*PID Approach to PLL Systems*, Section 3.2). During acquisition it
adds proportional and derivative current to the loop filter, raising the natural frequency 1.5 times and the
damping to about 1. After lock a current-steering switch removes it, so the locked loop keeps its low-noise
dynamics (ζ 0.8, ω_n 2π·0.95 MHz).

```
        +-------------------- logic (SystemVerilog, reference domain; boost_fsm built) --------------------+
        | seq  count  bandsearch  trim  lockdet  refmon  regs  boost_fsm       ^fbclk ^comp_hi ^vc_lo/hi   |
        +-- band[2:0] icp[3:0] kp kd win p[3:0] s vcsel[2:0] cp_en hold boost_en ------------- lock -------+
REF --> PFD --UP/DN--> CP ------+--> VCTRL --> V-I --> 3-stage ring + 3-bit bank --> OUTBUF --> CLKOUT
  |      ^                      |     ^   \--> VCMON (vc_low, vc_high)  |
  |      |               LOOP FILTER  | I_c (gated)                     +--> DIVBUF --> TSPC 2/3 --> P counter --+
  |      +-----------------------------------------------------------------------------------------FBCLK ----+
  +--> CONTROLLER: OTA filter (UP-DN) -> gmP + gmD -> V/I (bounded, steered to VCTRL or its own dump)
                   window comparator strobed T/4 after REF, retimed on the inverted REF -> comp_hi
       BIAS: beta multiplier + start-up; ratiometric pump reference VDD/R; ladder presets (VCFORCE)
```

## Results

Figures are from the schematic (transistors with estimated wire loads) at the typical corner. No other corner,
no model and no layout has been signed off yet; `signoff/pending` lists everything that is not met or not built.

| figure | value | limit | source | made by |
|---|---|---|---|---|
| lock from preset codes with a phase error, N = 22 | 1.113 µs | 5 µs | transistor loop, tt | `make lock` (bench `loop`, run `lock`) |
| supply power locked at 1100 MHz | 5.39 mW | 14 mW | transistor loop, tt | `make lock` (run `inlock`) |
| static phase error | 24.4 ps | 120 ps | transistor loop, tt | `make lock` (run `inlock`) |
| reference spur | −87.5 dBc | −32 dBc | transistor loop, tt | `make lock` (run `inlock`) |
| cycles with boost on, started in lock | 0 | 0 | transistor loop, tt | `make lock` (run `inlock`) |
| lock, behavioural reference loop | 0.94 µs | | ideal blocks, FSM in d_cosim | `make behavioural` |

The transistor figures come from one `make lock` on 2026-12-22, whose runs are the folders `lock` and `inlock`
under `build/signoff/mapid.sim.loop/spec/loop/tt`. The lock time is measured per reference cycle as N/T_fb: the loop is locked from the end of the last cycle that
lies more than 500 kHz from 1100 MHz, and at least 40 later cycles must lie within it. The lock run starts
from the band and pump code that the loop bench chooses from its own counts of the oscillator (by the logic's
band search and trim), with vctrl at the VC_MID preset; the phase error at the close is printed by the run.

![lock transient](docs/lock_transient.png)

*Lock transient at tt: vctrl, the output frequency of each reference cycle and boost_en, from the `lock` run of
`make lock`, plotted by `python3 benches/plot_lock.py`.*

## Use

Two commands set up and check a fresh machine:

```
make lock     # builds the netlists and the FSM, locks the transistor PLL at tt and prints its figures
make test     # unit tests, then signoff run signoff/mapid.toml (every bench at every corner)
```

`make lock` prints the loop bench's figures and signoff's verdict on each of its rows. It exits with an error
while the bench's two model-agreement rows (model_settling_agreement, model_overshoot_agreement) print no
figure: the sampled model and the loop's step runs that they compare are not built yet, and both rows stand in
`signoff/pending`.

`make bench BENCH=vco CORNER=tt` runs one bench at one corner while designing. `.ci/run` is the CI job: it
installs what it uses, prints `signoff/pending` and calls `make test`.

The project needs these tools, all present on the build machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: judges every bench against the specification's limits; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim (`ivlng`) | every bench; the boost FSM runs inside the transistor decks |
| Icarus Verilog 13 | compiles `logic/` for d_cosim and runs the logic unit test |
| xschem | netlists the leaf schematics |
| SKY130 (`sky130A` in `$PDK_ROOT`) | devices and models |
| Python 3.11 with NumPy | bench scripts and measurements |

## Layout

| folder | contents |
|---|---|
| `cells/` | one xschem schematic a leaf, with the reason for each size beside the device |
| `pll/` | the SPICE levels above the leaves: `divider`, `controller`, `mapid_core` |
| `benches/` | ngspice decks of each block, the loop bench (`loop.py`, `loop_core.sp`) and the behavioural loop |
| `logic/` | SystemVerilog (`boost_fsm.sv`) |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `docs/` | blocks and ports, the logic, design failures, the review table |
| `doc/` | the design review of the plan |
| `tests/` | unit tests of the measurements and presets, and the FSM's testbench |

## Status

`signoff run signoff/mapid.toml` ends `SIGNOFF OPEN`. In the CI run of 2026-12-22 on a clean clone (`.ci/run`,
66 minutes on 8 cores, of which the four corners of the loop bench took most) the transistor loop locked at every
corner in 0.853 to 1.173 µs (worst at ss_hot), the spur was at most −66.9 dBc (ss_hot), the static phase error at
most 51.2 ps (ss_hot), and the output duty cycle lay between 48.73 % (ff_cold) and 52.99 % (ff_hot), which
leaves ff_hot 0.01 % inside its 53 % limit. The lowest band reads 791.6 MHz at VC_LO at ff_hot, above the 700 MHz
limit, and the pump trim ends at its top code at ss_hot and ff_hot. Every row, cell and fault not met or not
built stands in `signoff/pending` with its reason.
