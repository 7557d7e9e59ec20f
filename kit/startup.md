# MAPID start-up

MAPID starts itself once its supply is up, its reset is released and one register write enables it. The
sequencer in `mapid_ctrl` then waits for the bias, finds the oscillator band by counting, trims the pump current
for that band, closes the loop with the acquisition boost forced on, and qualifies lock. STATUS.lock (and the
`lock` output) rises when CLKOUT may be used. Every step runs on the 50 MHz reference clock (REF), so REF must run
from reset release to lock. The registers are described in `doc/logic.md` and the modes in `modes.md`.

## Sequence

1. Bring up VDD (1.8 V ± 5 %) for the analog core and the logic, and start REF.
2. Hold `rst_n` low with REF running, then release it. The reset is asynchronous, so it must be released from a
   reset synchroniser on REF. The kit's testbench holds it for four reference cycles. FBCLK need not run: the
   block takes the release again on FBCLK itself, two FBCLK edges after FBCLK starts.
3. Write the registers that the sequence reads, and CTRL last:

   | order | register | value | note |
   |---|---|---|---|
   | 1 | KPKD, WIN | controller gains and window, if not the reset values | may also be written later |
   | 2 | BAND | the band, in forced-band mode only | |
   | 3 | NDIV | 14 to 22 | a value outside the range sets CTRL.ndiv_error and is ignored |
   | 4 | CTRL | enable, with boost_off or forced_band as the mode needs | starts the sequencer |

   NDIV is written before CTRL.enable because an NDIV write during the band search or the trim restarts them.
   ICP need not be written, since the trim loads its own code when the loop closes.
4. Wait for STATUS.lock, polling STATUS or watching `lock`. While the sequence runs, STATUS.busy is set and
   STATUS.state steps through 1 (bias wait), 2 (band search), 3 (trim), 4 (loop close) and 5 (tracking).
   STATUS.no-band with state 6 means that no band reaches N·50 MHz at this part's corner. The sequencer then
   parks on the nearest band with the loop open and never asserts lock. A firmware time-out of twice the longest
   start-up below leaves margin.

## Steps and their waits

The waits are set by constants of `model/constants.py`, from which `logic/mapid_pkg.sv` is generated. The bias
wait is 1.2 times the V-I base filter's settling at the worst corner, and the counting windows are long enough
for the band search to resolve one band step and for the trim to read its count step to better than 1 %. The
cycle counts below were read from the runs of the next section, so they include the counter's handshake.

<!-- sequence: generated, do not edit -->
Written by `python3 kit/startup_table.py` on 2026-12-24 from the Python model's start-up from cold through cocotb, on the parameters of the model bench runs of commit ade4b36 (tt 2026-12-24 05:52 UTC; ss_hot 2026-12-24 05:55 UTC; ff_cold 2026-12-24 06:00 UTC; ff_hot 2026-12-24 06:03 UTC).

| step | state | waits for | set by | cycles | µs |
|---|---|---|---|---|---|
| bias wait | 1 | the V-I base filter after the bias starts | `BIAS_WAIT_CYCLES` = 10800 | 10800 | 216.0 |
| band search | 2 | 5 or 6 counts of 2^8 cycles, each after 32 cycles at its preset | `BAND_WINDOW_LOG2`, `PRESET_SETTLE_CYCLES` | 1481 to 1782 | 29.6 to 35.6 |
| trim | 3 | 2 or 3 counts of 2^12 cycles, each after 32 cycles at its preset | `TRIM_WINDOW_LOG2` | 8278 to 12424 | 165.6 to 248.5 |
| loop close to lock | 4, then 5 | boost held 16 cycles, then 4 count windows of 32 cycles within 1 count, comp_hi low 64 cycles and vctrl inside the window | `BOOST_HOLD_CYCLES`, `LOCK_GOOD_WINDOWS`, `LOCK_COMP_LOW_CYCLES` | 165 to 167 | 3.30 to 3.34 |
<!-- end of sequence -->

The band search takes 5 counts, or 6 when the upper neighbour of the band found is counted too. The trim takes 2
counts, or 3 when the lock point lies beyond the next preset. The loop's frequency settles within 500 kHz well
inside the time from loop close to lock, which is set by the lock qualification (`model.md` gives the settling
after the close).

## Lock time from cold

The table gives the time from the rising REF edge that takes the CTRL.enable write to the first cycle with
STATUS.lock set, with the band and pump code that the trim chose. It comes from the sampled model of the loop
(`model/`) with `mapid_ctrl` in Icarus through cocotb, on each corner's block parameters from the model bench,
and not from a transistor simulation.

<!-- lock: generated, do not edit -->
| N | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 14 | 420.5 (band 2, code 5) | 420.7 (band 4, code 8) | 414.5 (band 0, code 2) | 497.3 (band 0, code 7) |
| 15 | 420.6 (band 3, code 5) | 503.3 (band 4, code 9) | 420.5 (band 0, code 3) | 414.7 (band 0, code 7) |
| 16 | 420.5 (band 3, code 5) | 420.6 (band 5, code 8) | 420.5 (band 1, code 3) | 420.6 (band 1, code 7) |
| 17 | 420.6 (band 4, code 5) | 503.3 (band 5, code 9) | 420.5 (band 2, code 3) | 420.6 (band 1, code 8) |
| 18 | 420.5 (band 4, code 6) | 420.6 (band 6, code 9) | 420.5 (band 2, code 3) | 420.6 (band 2, code 8) |
| 19 | 420.6 (band 5, code 5) | 420.6 (band 6, code 9) | 420.5 (band 3, code 3) | 420.6 (band 3, code 7) |
| 20 | 420.6 (band 5, code 6) | 503.4 (band 6, code 12) | 420.5 (band 3, code 3) | 420.6 (band 3, code 8) |
| 21 | 503.2 (band 6, code 5) | 420.6 (band 7, code 9) | 420.6 (band 4, code 3) | 420.6 (band 4, code 7) |
| 22 | 420.6 (band 6, code 6) | 414.8 (band 7, code 10) | 420.5 (band 4, code 3) | 420.6 (band 4, code 8) |

The longest start-up, 503.4 µs, is at ss_hot N = 20.
<!-- end of lock -->
