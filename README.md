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
The table is written here from the next CI run.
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

CI_STATUS
