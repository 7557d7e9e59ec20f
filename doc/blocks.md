# MAPID blocks

Every analog leaf is an xschem schematic in `cells/` whose netlist (`make netlist`, into `build/cells/`) is a
subcircuit named after the file, with its ports in the order listed here. The levels above the leaves are SPICE
subcircuits in `pll/`. Supplies are `vdd` (1.71 to 1.89 V) and `vss` (0 V), and every digital signal swings the
full supply. Multi-bit codes are separate pins, most significant bit first (`icp3 icp2 icp1 icp0`).

## Shared references

| net | source | definition |
|---|---|---|
| `iref` | `bias` | current sourced from `vdd` into the pump's diode, 10 µA × (VDD / 1.8 V) at the nominal `res_high_po` sheet resistance, so it follows VDD/R like the loop filter's resistor |
| `vbn` | `bias` | gate of a diode-connected `nfet_01v8` W = 2 µm, L = 1 µm carrying the beta multiplier's unit current (≈ 10 µA) |
| `vbp` | `bias` | gate of a diode-connected `pfet_01v8` W = 4 µm, L = 1 µm (source at `vdd`) carrying the same unit current |
| `icopy` | `cp` | gate of a diode-connected `nfet_01v8` W = 4 µm, L = 1 µm carrying I_CP/4 of the trimmed pump current; an equal device in another block sinks I_CP/4 |
| `vc_lo` … `vc_hi` | `bias` | resistor-ladder taps at 0.2222, 0.3889, 0.4722, 0.5556 and 0.7222 of VDD (0.40, 0.70, 0.85, 1.00 and 1.30 V at 1.8 V) |
| `vcm` | `bias` (`vc_mid`) | the controller's reference level, taken from the `vc_mid` tap; gate loads only |

The control window is the ladder's `vc_lo` to `vc_hi` at the supply of the corner, so benches that judge range,
overlap or pump current across the window use the simulated tap voltages, never fixed volts.

## Leaves

| leaf | ports | function |
|---|---|---|
| `pfd` | ref fb up upb dn dnb vdd vss | two flops with D = 1 and a NAND reset through a delay; `up` when `ref` leads |
| `cp` | up upb dn dnb icp3 icp2 icp1 icp0 iref cp_en vctrl vdum icopy vdd vss | I_CP = (8 + code) × iref / 4, so 20 to 57.5 µA in 2.5 µA steps at 1.8 V and the nominal `iref`; sources always on, steered between `vctrl` and `vdum`; `cp_en` low steers both to `vdum` |
| `lf` | vctrl boost_en vdd vss | R = 15.8 kΩ in series with C1 = 17 pF, C2 = C1/20 from `vctrl` to `vss`; while `boost_en` is high a pass gate and 1.5 kΩ shunt one half of R, so R is 0.6 R (9.4 to 9.6 kΩ at tt), slewed like the controller's steering switch |
| `vco_v2i` | vctrl ictl vbias vdd vss | converts `vctrl` to the ring's current at `ictl`; `vbias` is `vbp` |
| `vco_ring` | ictl band2 band1 band0 out1 out2 out3 vdd vss | three starved stages; band code 0 is the lowest frequency and 7 the highest; a bank plate whose switch is off is held near `ictl` by a keeper pfet |
| `outbuf` | in out vdd vss | from ring node `out1` to `clkout` (100 fF) |
| `divbuf` | in out vdd vss | from ring node `out2` to the prescaler |
| `prescaler23` | in mc out vdd vss | divides by 2, or by 3 while `mc` is high |
| `pcounter` | in p3 p2 p1 p0 s mc fb vdd vss | counts P prescaler cycles, one of them ÷3 when S = 1, so N = 2P + S; takes P and S at its own reload; `fb` is the retimed feedback clock |
| `bias` | en vbn vbp iref vc_lo vc_t1 vc_mid vc_t2 vc_hi vdd vss | beta multiplier with start-up (a 1.5 MΩ `res_high_po` bleed from `vbp` leaves no zero-current solution), ratiometric `iref`, ladder; `en` high enables |
| `vcforce` | vcsel2 vcsel1 vcsel0 vc_lo vc_t1 vc_mid vc_t2 vc_hi vctrl vdd vss | holds `vctrl` at a preset: code 1 `vc_lo`, 2 `vc_t1`, 3 `vc_mid`, 4 `vc_t2`, 5 `vc_hi`; 0, 6 and 7 release it |
| `vcmon` | vctrl vc_lo vc_hi ref vc_low vc_high vdd vss | clocked comparators against thresholds 0.017·VDD outside the taps (ratiometric dividers, 1.18 MΩ and 0.96 MΩ, drawing 0.42 µA from each tap): `vc_low` below `vc_lo`, `vc_high` above `vc_hi`; while a flag is set a switch opens a further 80 kΩ (96 kΩ) in its divider, so it is released 0.0014·VDD (2.5 mV) nearer the tap: one change each way on a ramp of 0.32 mV a cycle (bias bench, row `vcmon_fine_ramp`); its dividers, preamp loads and bias resistor are `res_high_po`, a plain resistor in the loop deck. Under mismatch the switching points move with σ ≈ 10 mV, mostly the latch's offset over the preamp's gain of 3 to 9 (the preamp's own balance moves 1 to 4 mV); the least distance outside the taps in ten samples is the row `vcmon_mismatch` (bench `vcmon`) |
| `ctrl_filter` | up dn hold icopy vcm vf vfr vdd vss | OTA filter of UP minus DOWN into R_F ∥ C_F, NMOS follower to `vf`, duplicate follower of `vcm` to `vfr`; `hold` clamps the filter at `vcm` |
| `ctrl_pd` | vf vfr kp1 kp0 kd1 kd0 icopy vpd vdd vss | proportional and lossy-derivative transconductors summed into R_L at `vpd`; degeneration R_S, load R_L and derivative R_D are `res_high_po`, so the gain is a ratio of one material |
| `ctrl_vi` | vpd vcm boost_en icopy vctrl vdd vss | V/I converter (26 kΩ `res_xhigh_po` degeneration, whose flat model holds the gain at ff_hot) bounded to ±3 I_CP, steered into `vctrl` while `boost_en` is high and into its own dump follower otherwise |
| `ctrl_wincomp` | vpd vcm win1 win0 ref comp_hi icopy vdd vss | preamp and two latches against `vcm` ± V_win, strobed about T/4 after `ref` rises and retimed on the inverted `ref`; windows 0.75, 1, 1.5 and 2 ns for codes 0 to 3; the threshold amplifier and ladder run on I_CP/8 from `icopy`, so the window in ns follows neither corner nor trim |

## Loads

Before layout every net inside a leaf carries a wire capacitance of 2 fF, or 5 fF where its run is expected to
exceed 50 µm, and the ring's nodes carry the expected load of the drawn bank and wires. Transistors carry junction
areas and perimeters. Nets between leaves carry their wire loads in `pll/`.
