# MAPID relock

MAPID reacquires lock by itself after an NDIV write, after a lost lock and after the reference returns from a
loss. In each case STATUS.lock (and the `lock` output) is cleared first and set again only after the same
qualification as at start-up: four 32-cycle count windows within one count, comp_hi low for 64 cycles and vctrl
inside its window. CLKOUT may be used only while STATUS.lock is set. The sticky bits of STATUS record what
happened in between and are cleared by writing 1 to them.

| event | lock | lost-lock | ref-lost | state during | calibration | CLKOUT usable |
|---|---|---|---|---|---|---|
| NDIV write, new N within the band's reach | cleared within 3 cycles | not set | not set | 5 (tracking), busy clear | none | when lock is set again |
| NDIV write, new N beyond the band's reach | cleared within 3 cycles | not set | not set | 5, then 2 and 3 (busy) after 128 cycles outside the window | band search and trim | when lock is set again |
| lost lock (count window 2 off, or vctrl outside its window) | cleared | set | not set | 5; 2 and 3 if vctrl stays outside its window for 128 cycles | only in that case | when lock is set again |
| reference loss | cleared within 4 FBCLK cycles without REF, plus the synchroniser | set when REF returns | set, and read live while REF is stopped | 7 (reference lost), then 4 (loop close) and 5 | none | when lock is set again |

## After an NDIV write

A write of a new N (14 to 22) while the loop is closed clears lock three reference cycles later, without setting
lost-lock, since the change was asked for. The divider takes the new P and S on the following falling REF edge.
In boost-on and forced-band modes the controller is forced on for 16 cycles, then held on by the comparator until
the phase error has stayed inside its window for 3 cycles. The loop settles to the new frequency and lock is
qualified again. STATUS.state stays 5 and STATUS.busy stays clear throughout.

A one-step change of N normally stays within the band in use. A larger change may lie beyond the band's reach.
vctrl then runs to the end of its window, and after 128 cycles outside it the band search and the trim start again
(STATUS.state 2 and 3, busy set), which takes about as long as those steps at start-up (`startup.md`). For a
change of more than one step, NDIV is written and then CTRL with enable and relock set. The band search and the
trim then start at once, and the pump code is trimmed for the new lock point.

## After a lost lock

Lock is lost, and lost-lock set, when a count window is 2 or more counts off or when vctrl leaves its window
(vc_low or vc_high). The loop stays closed and normally reacquires by itself. When vctrl stays outside its window
for 128 cycles the band search and the trim run again, except in forced-band mode. The procedure is:

1. Read STATUS. Lock is clear and lost-lock set.
2. Wait for STATUS.lock, with the start-up time-out (`startup.md`).
3. If lock does not return, write CTRL with enable and relock set, and wait again. In forced-band mode, check
   that the band in BAND reaches N·50 MHz.
4. Write 0x02 to STATUS to clear lost-lock.

## After a reference loss

The reference monitor runs on FBCLK. When it sees 4 FBCLK cycles without a REF edge, it clears lock and turns the
pump off directly, so that vctrl holds and CLKOUT keeps running near its last frequency. That frequency is not
qualified and drifts with the loop filter's leakage, so CLKOUT must not be used as a locked clock while REF is
away. STATUS reads need no clock, so STATUS.ref-lost can be read while REF is stopped. Register writes wait for
REF.

When REF returns, the monitor's flag stays up for 8 REF edges so that the sequencer sees it. STATUS.state goes
from 7 to 4: the loop closes again with the boost forced on, and lock is qualified again. Both lost-lock and
ref-lost are set at that point. The procedure is to wait for STATUS.lock and then write 0x0A to STATUS to clear
both sticky bits. No band search runs unless vctrl has drifted outside its window.

## Relock times

<!-- relock: generated, do not edit -->
Written by `python3 kit/check_model.py --corner tt,ss_hot,ff_cold,ff_hot --ndiv 22 --record` on 2026-12-24 (model bench runs of commit ade4b36). The N step is read from the Python model and the packaged model, the reference loss (20 periods) from the packaged model alone.

| corner | N step | lock again after the NDIV write, µs | lock again after REF returns, µs |
|---|---|---|---|
| tt | 22 to 21 | 4.04 / 4.04 | 3.42 |
| ss_hot | 22 to 21 | 4.06 / 4.06 | 3.42 |
| ff_cold | 22 to 21 | 4.08 / 4.08 | 3.42 |
| ff_hot | 22 to 21 | 4.06 / 4.06 | 3.42 |
<!-- end of relock -->
