# Review findings and the runs that show them

Each finding of the plan's review (`doc/design_review.rst`) is shown by a test or run. Built means the test
exists and runs with the command given; planned means it waits for the part named.

| id | test or run | state |
|---|---|---|
| DR-1 | rows bandwidth_low, bandwidth_high and peaking at four corners, from the model | planned: waits for the model. Built so far: the ratiometric `iref` (`signoff sim signoff/mapid.toml bias --corner tt`, `iref_ratio_err_pct`) and the LVT V-I input (`signoff sim signoff/mapid.toml vco --corner tt`, slope ratio over 0.55–1.15 V) |
| DR-2 | controller bench: sample-to-mean ratio at the latch for both signs; loop started in lock: boost_en stays low | built: `signoff sim signoff/mapid.toml controller --corner tt` (`sample_mean_ratio_min`, `_max`); `make lock` (row boost_off_in_lock, `boost_on_cycles`) |
| DR-3 | fixed-seed mismatch samples of the controller at lock, comp_hi low in each | planned: waits for the controller's mismatch run |
| DR-4 | cocotb: boost_en low through band search and trim | planned: waits for the logic bench. Built so far: `boost_fsm` holds boost off while counting (`make unit`) and `hold` clamps the OTA filter |
| DR-5 | cocotb: band search N = 14…22 lands on the model's band, trim code equals the model's | planned: waits for the logic and the model. Built so far: the count target W and the trim without an N term in `benches/presets.py` (`make unit`) |
| DR-6 | cocotb at N = 14 and 22 with the slow and fast corners' band tables | planned: waits for the logic bench. Built so far: the reach check in `benches/presets.py` (`make unit`) |
| DR-7 | vco bench prints the bounded maximum; divider bench at that frequency | built at tt: `signoff sim signoff/mapid.toml vco --corner tt` (`fbound_mhz`), `signoff sim signoff/mapid.toml divider --corner tt` (`fmax_ok_mhz`); the other corners wait for their issue |
| DR-8 | cocotb reference-stop case | planned: waits for `refmon` and the logic bench |
| DR-9 | divider bench: a code change after a feedback edge never gives a mixed period | built: `signoff sim signoff/mapid.toml divider --corner tt` (`mixed_loads`); the logic's timing of the write waits for the logic bench |
| DR-10 | cocotb: a forced band 20 MHz off target never asserts lock | planned: waits for `lockdet` |
| DR-11 | pump bench: vdum within 10 mV of vctrl with the controller at full current | built: `signoff sim signoff/mapid.toml pump --corner tt` (`vdum_ctrl_err_mv`, row pump_dump_error) |
| DR-12 | row lock_time (model) at four corners | planned: waits for the model |
| DR-13 | rows lock_time and model_overshoot_agreement | planned: waits for the model. Built so far: the 16-cycle hold in `boost_fsm` (`make unit`) |
| DR-14 | CI wall time, measured on 8 cores, in the README | built: `.ci/run` prints it; 66 min on 8 cores in the CI run of 2026-12-22 on a clean clone (budget 75 min), given in the README |
| DR-15 | noise bench prints the ring's L(1 MHz) and flicker corner at each corner; row jitter | planned: waits for the noise bench |
