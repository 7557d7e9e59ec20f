# MAPID logic

The logic runs in the reference domain and is SystemVerilog, one module a file in `logic/`. Only `boost_fsm` is
built so far; the other modules are described here so that the analog core, its benches and the logic agree.
Their rules include the cases found in the second review of the plan (`doc/design_review.rst`).

## Modules

| module | state | function |
|---|---|---|
| `boost_fsm` | built, `logic/boost_fsm.sv` | boost on when forced or when `comp_hi` rises; off only after 3 consecutive reference cycles with `comp_hi` low and, after a forced start, a hold of 16 cycles; held off in boost-off mode and while counting |
| `seq` | planned | reset, bias wait (64 cycles), band search, trim, loop close, locked |
| `count` | planned | FBCLK cycles in W = 2^8 (band search) or 2^10 (trim) reference cycles, target count W |
| `bandsearch` | planned | binary search at VC_MID, with the reach check below |
| `trim` | planned | pump code from the counts at VC_MID and VC_T1 or VC_T2 |
| `lockdet` | planned | lock qualification and loss |
| `refmon` | planned | reference loss in the FBCLK domain |
| `regs` | planned | CTRL, NDIV, BAND, ICP, KPKD, WIN, STATUS and COUNT |

## Boost

`boost_fsm` samples `comp_hi` on the rising reference edge; the window comparator retimes it on the falling
edge, so it is stable there. The sequencer forces boost on at loop close, at each accepted NDIV write and at
relock, and the hold keeps it on for at least 16 cycles after each of these. While `vcsel` is non-zero or
`cp_en` is low, `counting` holds boost off and the OTA filter is held at `vcm`.

## Band search and trim

The search is binary over the eight bands at VC_MID and returns the band whose count is nearest W. Every chosen
band, not only an end band, is then counted at the preset on the target's side (VC_HI when its count at VC_MID is
below W, VC_LO when above). When the target lies beyond that count, the neighbouring band on the target's side is
taken; no-band is raised only when an end band fails this check. The logic bench, when built, runs the search at
every N from 14 to 22 with each corner's band table. The loop bench already chooses its band this way.

The trim counts at VC_MID and at VC_T2 (target above VC_MID) or VC_T1 (below). The count step Δc is proportional
to K_VCO/N, and the pump code is the one nearest to I_0·Δc_0/Δc, with no N term. `benches/presets.py` holds the
constants and is the same arithmetic that the loop bench uses to choose its presets.

## Control window

VC_LO and VC_HI are the ladder's taps at the supply of the corner (0.2222 and 0.7222 of VDD). Range, overlap and
pump benches judge the window at the simulated tap voltages.

## Lock and relock

Lock is asserted when 4 consecutive 32-cycle windows give |ref − fb| ≤ 1 count, `comp_hi` has been low for
64 cycles and `vctrl` is inside the window. Lock is lost on a 2-count window, on a reference loss, or on `vc_low`
or `vc_high`. Every accepted NDIV write, relock or loop opening clears lock and restarts all lock qualification
counters without setting the lost-lock sticky bit.

Band search restarts only when `vc_low` or `vc_high` has persisted for 128 consecutive reference cycles, longer
than the worst acquisition transient, so that an overshoot during acquisition never restarts the search. The
`vcmon` thresholds are still the VC_LO and VC_HI taps themselves; moving them outside the search presets by more
than the comparator offset is open and listed in `signoff/pending`.
