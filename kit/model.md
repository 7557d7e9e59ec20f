# MAPID packaged model

`mapid_model` lets a chip team simulate MAPID in its own SystemVerilog simulator, with no analog simulator. It
instances the product's own `mapid_ctrl` (`logic/`) and `mapid_core_model`, a behavioural model of the analog core
with the ports of `pll/mapid_core.sp`. The core evaluates the sampled loop of the project's Python model
(`model/loop.py`, described in `doc/model.md`) once a reference cycle, on the block parameters that the model bench
measured at each corner. Its output frequency, lock time and status sequence therefore follow that model cycle by
cycle. It is a behavioural model: event-driven, with real-valued state, and not for synthesis.

## Files

| file | contents |
|---|---|
| `kit/mapid_model.sv` | `mapid_model`: `mapid_ctrl` and `mapid_core_model`, with MAPID's chip-level ports |
| `kit/mapid_core_model.sv` | `mapid_core_model`: the analog core |
| `kit/mapid_model_pkg.sv` | `mapid_model_pkg`: the parameters of the four corners, generated |
| `logic/*.sv` | `mapid_ctrl` and `mapid_pkg`, the product's logic |
| `kit/mapid_model_tb.sv` | testbench: start-up from cold, a one-step N change and a stopped reference |
| `kit/parameters/CORNER.json` | each corner's parameters with the record of the run that measured them, generated |
| `kit/make_model_pkg.py` | runs the model bench, takes its parameters and writes the package |
| `kit/check_model.py` | the packaged model against the Python model |
| `kit/startup_table.py` | the tables of `startup.md` |

The files compile in this order, here with Icarus 13:

```
iverilog -g2012 -P mapid_model.CORNER='"ss_hot"' -o mapid.vvp \
  logic/mapid_pkg.sv logic/sync.sv logic/reset_sync.sv logic/count.sv logic/refmon.sv logic/bandsearch.sv \
  logic/trim.sv logic/lockdet.sv logic/regs.sv logic/seq.sv logic/boost_fsm.sv logic/mapid_ctrl.sv \
  kit/mapid_model_pkg.sv kit/mapid_core_model.sv kit/mapid_model.sv your_top.sv
```

## Ports and parameter

| port | direction | type | function |
|---|---|---|---|
| `ref_clk` | in | logic | 50 MHz reference |
| `rst_n` | in | logic | asynchronous reset of the logic, active low |
| `sel`, `we`, `addr[3:0]`, `wdata[7:0]` | in | logic | register bus, taken on the rising reference edge |
| `rdata[7:0]` | out | logic | read data, combinational |
| `clkout` | out | logic | output clock |
| `lock` | out | logic | lock |
| `vctrl` | out | real | control voltage in V, for observation |
| `vdd`, `vss` | in | logic | supply: the model runs with `vdd` = 1 and `vss` = 0, and drives x otherwise |

The parameter `CORNER` selects the corner's parameters. An unknown name stops the simulation at time 0.

| CORNER | process | VDD | temperature |
|---|---|---|---|
| `"tt"` | typical | 1.80 V | 27 °C |
| `"ss_hot"` | slow | 1.71 V | 125 °C |
| `"ff_cold"` | fast | 1.89 V | −40 °C |
| `"ff_hot"` | fast | 1.89 V | 125 °C |

`mapid_core_model` has the ports of `mapid_core` in the same order. The reference port is named `ref_clk`, since
`ref` is a SystemVerilog keyword, and `vctrl` is a real output.

## Behaviour

At each rising REF edge the core reads the logic's outputs 1 ps after the edge and computes the reference period
ahead, in 40 steps as the Python model does. A step holds the PFD's state, the pump's measured up and down
currents at the code and vctrl, the R–C1–C2 filter solved exactly, the controller (OTA filter, lossy derivative,
bounded V/I with its idle current, the steering switch with its turn-on and release delays, and R shunted while
boost is on) and the ring through the band's f(vctrl). The window comparator is strobed after REF and compared
with thresholds worked out by the Python model for each KPKD and WIN code. While vcsel selects a preset, vctrl is
held at that ladder tap, and the period is computed in one piece. So it is while the pump is off, the controller
is held and boost is off, as in the bias wait, since then only the leakage moves vctrl.

FBCLK rises one divider delay after the oscillator's phase reaches N and stays high for 2 ns. The logic sees that
edge inside its own reference period, no earlier than 1 ps after the REF edge and no later than 1 ps before the
next, as `model/cosim.py` gives it to the logic of the Python model (`FB_FIRST_S` and `FB_LAST_S` of the package);
the core's own PFD takes the exact time. Without this, an edge less than 0.5 ps before a REF edge falls on that edge
in the simulator's 1 ps steps and races the logic's flops. CLKOUT toggles at every half cycle of the same phase, so
each FBCLK edge follows a CLKOUT edge. comp_hi, vc_low and vc_high change on the falling REF edge. While `en` is low
the outputs stay low, but the loop state keeps running, since the Python model has no bias. Its counts and codes are
then the same as the Python model's, which they would not be if the oscillator's phase started afresh at each
enable. A REF edge more than 1 ns late counts as missing. The oscillator then runs on at the held vctrl and FBCLK
keeps running, so the logic sees the reference loss as it would in the circuit, and the loop resumes at the next REF
edge.

The model leaves out what the Python model leaves out: noise and jitter, the reference spur, mismatch, the bias's
own start-up (the sequencer's bias wait covers it) and supplies or temperatures between the corners. The
reference must be 50 MHz, since one period is taken as 1/50 MHz. A kp code other than 1 scales the controller's
gain, but the model keeps the comparator's window in ns at its measured value for every code, where the circuit's
window narrows. The sampled model itself agrees with the transistor loop within 20 % in settling and overshoot
(the loop bench's rows), and the boost's lock speed-up on an N step is an open row of the project
(`lock_speedup`).

## Generation

Every number of `mapid_model_pkg` comes from a model bench run, none is typed in:

1. `python3 kit/make_model_pkg.py run` runs `signoff sim signoff/mapid.toml model --corner CORNER` at each
   corner into `build/kit/model/CORNER` on two cores and records the commit, the time and
   the rows missed.
2. `python3 kit/make_model_pkg.py take FOLDER` takes each corner's `model_blocks/parameters.json` and printed
   figures from a signoff output folder (of a model or loop bench run, or of `signoff run`, whose runs lie
   under `build/signoff/mapid`) into `kit/parameters/CORNER.json`. `run` does this itself.
3. `python3 kit/make_model_pkg.py package` writes `kit/mapid_model_pkg.sv` from `kit/parameters`: the band
   table and the slopes of its monotone cubic, the pump's table against code and vctrl, R, C1, C2, the leakage,
   the boost R and the V/I's idle current against vctrl, the controller's fitted gains, poles, bound and delays,
   and the comparator's thresholds, which `model.loop.Loop` works out from them. It also writes the lock-time
   table of `modes.md`. `--check` fails when the committed package differs from what `kit/parameters` gives.

After a change of a block, the three steps are run again, then `make kit-corners` and
`python3 kit/startup_table.py`, which write the tables of these documents.

## Verification

`make kit-test`, which `make unit` runs, checks the package against `kit/parameters`, runs the unit tests of
`tests/kit` and then `kit/check_model.py` at tt: the testbench in Icarus and the Python model around the same
`mapid_ctrl` through `model/cosim.py`, from reset through the start-up from cold to lock, then NDIV from 22 to 21 to
lock again. The testbench also stops REF for 20 periods and checks lock, ref-lost and lost-lock in STATUS and the
relock. Each lock time of the packaged model must lie within 20 % of the Python model's, the band and code must be
the same, STATUS must take the same values in the same order, and each FBCLK edge of the packaged model must lie
within 2 ps of the nearest of the Python model's (row `fbclk_edges_ps`), from the enable to the stopped reference; a
lock one cycle apart ends the runs one cycle apart and reads 20000 ps. The script prints each figure and a last line
of PASS or FAIL, and exits non-zero on a failure. A comparison that fails stays in and is listed with its reason in
`LISTED_MISSES` of `kit/check_model.py`. `make kit-corners` runs the same check at every corner and writes the table
below, with the largest of those edge distances. Within the simulator's resolution of 1 ps the two models run cycle
by cycle alike. A period that lies within a few tens of kHz of the 500 kHz band may then still fall on either side
of it, which gives the small differences in the settling columns.

<!-- agreement: generated, do not edit -->
Written by `python3 kit/check_model.py --corner tt,ss_hot,ff_cold,ff_hot --ndiv 22 --record` on 2026-12-24, on the parameters of the model bench runs of commit ade4b36; each cell reads Python / SystemVerilog.

| corner | N | band, code | close to lock, µs | settling after close, µs | N step settling, µs | N step relock, µs | STATUS sequence | FBCLK edges apart, ps | result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22 to 21 | 6, 6 / 6, 6 | 3.32 / 3.32 | 0.88 / 0.86 | 0.68 / 0.68 | 4.04 / 4.04 | same | 1.00 | met |
| ss_hot | 22 to 21 | 7, 10 / 7, 10 | 3.32 / 3.32 | 0.56 / 0.56 | 0.84 / 0.86 | 4.06 / 4.06 | same | 1.00 | met |
| ff_cold | 22 to 21 | 4, 3 / 4, 3 | 3.34 / 3.34 | 0.98 / 0.96 | 0.82 / 0.82 | 4.08 / 4.08 | same | 0.96 | met |
| ff_hot | 22 to 21 | 4, 8 / 4, 8 | 3.32 / 3.32 | 0.96 / 0.94 | 0.92 / 0.90 | 4.06 / 4.06 | same | 0.99 | met |

The SystemVerilog runs, from reset to the end of the reference loss, took in CPU time: tt 429 µs in 4.8 s; ss_hot 423 µs in 4.4 s; ff_cold 429 µs in 4.8 s; ff_hot 429 µs in 4.8 s.
<!-- end of agreement -->
