# MAPID modes

MAPID has three modes, chosen by CTRL when the sequencer is enabled. In boost-on mode, the normal one, the band is
found by counting and the gated PD acquisition controller is switched into the loop filter at each acquisition
event and whenever the window comparator sees a phase error larger than its window. In boost-off mode the
controller is never switched in, so the loop acquires with its locked dynamics alone. In forced-band mode the band
comes from the BAND register and the band search is skipped. Boost-off and forced-band combine (CTRL = 0x07).

| mode | CTRL | band | boost |
|---|---|---|---|
| boost on | 0x01 | band search | forced on for 16 cycles at the loop close, at each accepted NDIV write and at the close after a reference loss, then on while comp_hi is high and off after 3 cycles with comp_hi low |
| boost off | 0x03 | band search | never |
| forced band | 0x05 | BAND register | as in boost on |

## Register bits in each mode

| register, bits | boost on | boost off | forced band |
|---|---|---|---|
| CTRL.enable (0) | 1 starts the sequence from the bias wait; 0 stops it, turns the bias off and clears lock | same | same |
| CTRL.boost_off (1) | 0 | 1: boost_en stays low, the controller's current stays in its own dump | either |
| CTRL.forced_band (2) | 0 | 0 | 1: the band is BAND's at once, the sequence goes from the bias wait to the trim |
| CTRL.relock (3) | a pulse: band search, trim and loop close again, without the bias wait; ignored during the bias wait | same | the trim and the loop close again |
| CTRL.ndiv_error (7) | set by an NDIV write outside 14 to 22; write 1 to clear | same | same |
| NDIV (4:0) | while the loop is closed, lock clears, boost is forced on and lock requalifies; during the search or the trim, they start again | the same without boost | the same, the trim starting again in place of the search |
| BAND (2:0) | read: the band found | read: the band found | write: the band used; read: the band in use |
| ICP (3:0) | loaded by the trim when the loop closes; a write sets the pump current until the next trim | same | same |
| KPKD (1:0 kp, 3:2 kd) | gains of the proportional and derivative paths while boost is on; they also scale the comparator's input, so a higher code narrows its window in ns | no current into the loop; they still scale the comparator's input | as in boost on |
| WIN (1:0) | comparator window 0.75, 1, 1.5 or 2 ns: starts and releases boost, and gates lock | gates lock only | as in boost on |
| STATUS.lock (0) | lock qualified | same | same; never set when the band cannot reach N·50 MHz |
| STATUS.lost-lock (1) | sticky: lock was lost by a count window 2 off, vctrl outside its window or a reference loss | same | same |
| STATUS.no-band (2) | no band reaches the target: parked, no lock | same | never set |
| STATUS.ref-lost (3) | sticky and live: the reference stopped | same | same |
| STATUS.busy (4), state (7:5) | states 1 to 4 busy; 5 tracking, 6 parked with no band, 7 reference lost | same | state 2 never appears |

Lock is qualified the same way in every mode: four 32-cycle count windows within one count, comp_hi low for 64
cycles and vctrl inside its window. In boost-off mode the comparator still runs and still gates lock. When vctrl
stays outside its window for 128 cycles while tracking, the band search starts again in the two counting modes.
In forced-band mode no search starts, and a band that cannot reach the target never gives lock, so the band
written must be checked against the part's band table (BAND and COUNT read back the band and the last count).

Changing CTRL.forced_band, or BAND in forced-band mode, while the loop is closed moves the oscillator at once. Such
a change is written together with CTRL.relock (enable kept set), so that the trim matches the pump code to the new
band. CTRL.boost_off may be changed at any time.

## Lock time in each mode

The model bench runs behind the packaged model give the worst lock time over N after a one-step change of N
within the band, with boost on and with boost off. These figures come from the sampled model, not from
transistors.

<!-- boost: generated, do not edit -->
Written by `python3 kit/make_model_pkg.py` from the figures of the model bench runs of commit ade4b36: the longest lock time over N = 14 to 22 with boost and with boost off, and the least ratio of the two at one N (the row lock_speedup, whose limit is 1.5).

| corner | lock with boost, µs | lock with boost off, µs | least boost-off over boost-on |
|---|---|---|---|
| tt | 0.74 | 0.90 | 1.19 |
| ss_hot | 1.04 | 1.14 | 1.10 |
| ff_cold | 1.02 | 1.14 | 1.12 |
| ff_hot | 1.18 | 1.24 | 1.05 |
<!-- end of boost -->
