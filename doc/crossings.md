# Corner crossings

The corners that CI runs pair slow devices with high resistors and capacitors at 1.71 V, and fast devices with low resistors and capacitors at 1.89 V and -40 C. The specification's ranges of supply (1.71 to 1.89 V), temperature (-40 to 85 C) and process also allow the crossings below: slow devices cold at the high supply, fast devices hot at the low supply, and each device corner against the other end of the passives. Each block's shortest testbench is run once at each crossing, outside CI, before the corners count as closed.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | -40 | high |
| ff_hot_lv | ff | 1.71 | 85 | low |
| ff_rc_high | ff | 1.89 | -40 | high |
| ss_rc_low | ss | 1.71 | 85 | low |

## Running the crossings

`make crossings` builds the netlists, the logic and the layout, then runs two commands on two cores:

```
signoff sim sweeps/crossings.toml trim_range ota1_loop ota2_loop startup latch_threshold clockgen --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 2 --out build/signoff/crossings-configured
signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 --schematic -j 2 --out build/signoff/crossings-schematic
```

The configuration `sweeps/crossings.toml` includes `signoff/abetrim.toml`, adds the four crossings and the two testbenches that have no row of their own (`latch_threshold` and `clockgen`), and adds no rows. Every bench that holds the trim core simulates its extracted layout, as in CI, and the second command runs `ota1_loop` on the schematic as well. Each run is one nominal die (`--samples 0`), so untrimmed_sigma, which takes 30 mismatch samples, is left out. Each output folder holds `spec/table.md`, `spec/values.csv` and the deck and log of every run. The target exits non-zero when a row misses or a run gives no value, and it takes about 1.5 hours on a loaded machine.

| Testbench | Blocks | View |
|---|---|---|
| `trim_range` | trim core and bias | extracted core, bias schematic |
| `ota1_loop` | trim core with `sc1`, `sc2` and bias | extracted core (first command) or schematic (second command) |
| `ota2_loop` | OTA2 with `sc2`, the latch and bias | schematic |
| `startup` | the whole macro from `en` | extracted core, the rest schematic |
| `latch_threshold` | latch alone | schematic |
| `clockgen` | clock generator with its loads as capacitors | schematic |

## Results

The runs below were made on commit b576172 (the commit that added the latch and clock generator benches to the crossings). Run A is the first command of `make crossings`, stopped once `ota1_loop` and `ota2_loop` had finished, and run B repeats it for the other four testbenches. Run C is the second command. Run D repeats the start-up at ff_rc_high alone. Run E repeats `ota2_loop` on commit c822522, after its latch was given a wire load of its own (design note OTA2 loop testbench run time). Run F repeats `ota1_loop` on the extracted core at ss_cold_hv and ff_rc_high on commit 572da19, with OTA1's own sink bias.

| Run | Command | Wall time |
|---|---|---|
| A | `signoff sim sweeps/crossings.toml trim_range ota1_loop ota2_loop startup latch_threshold clockgen --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 2` | 31 min until stopped |
| B | `signoff sim sweeps/crossings.toml trim_range startup latch_threshold clockgen --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 2` | 49 min |
| C | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 --schematic -j 2` | 16 min |
| D | `signoff sim sweeps/crossings.toml startup --corner ff_rc_high --samples 0 -j 1` | 30 min, stopped at the time-out |
| E | `signoff sim sweeps/crossings.toml ota2_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 1` | 5 min |
| F | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_rc_high --samples 0 -j 2` | 28 min |

The margin is the distance from the row's limit, positive where the row is met. A figure marked "no row" is printed for the record only (untrimmed_mv is judged only as the sigma of 30 samples). Names and units are those that the testbench prints, and cm0 is the output common-mode error of `trim_range` at code 0.

| Testbench | Crossing | Figure | Value | Row and limit | Margin | View | Run |
|---|---|---|---|---|---|---|---|
| `trim_range` | ss_cold_hv | range_mv | 27.83 mV | trim_range, at least 18 | 9.830 mV | extracted core | B |
| `trim_range` | ss_cold_hv | untrimmed_mv | 0.322 mV | no row |  | extracted core | B |
| `trim_range` | ss_cold_hv | cm0 | 0.00106 V | no row |  | extracted core | B |
| `trim_range` | ff_hot_lv | range_mv | 19.36 mV | trim_range, at least 18 | 1.360 mV | extracted core | B |
| `trim_range` | ff_hot_lv | untrimmed_mv | 1.085 mV | no row |  | extracted core | B |
| `trim_range` | ff_hot_lv | cm0 | 0.0472 V | no row |  | extracted core | B |
| `trim_range` | ff_rc_high | range_mv | 24.80 mV | trim_range, at least 18 | 6.801 mV | extracted core | B |
| `trim_range` | ff_rc_high | untrimmed_mv | 0.742 mV | no row |  | extracted core | B |
| `trim_range` | ff_rc_high | cm0 | 0.0131 V | no row |  | extracted core | B |
| `trim_range` | ss_rc_low | range_mv | 21.08 mV | trim_range, at least 18 | 3.080 mV | extracted core | B |
| `trim_range` | ss_rc_low | untrimmed_mv | 0.778 mV | no row |  | extracted core | B |
| `trim_range` | ss_rc_low | cm0 | 0.0262 V | no row |  | extracted core | B |
| `ota1_loop` | ss_cold_hv | ugf_mhz | 160.9 MHz | ota1_ugf, at least 100 | 60.86 MHz | extracted core | F |
| `ota1_loop` | ss_cold_hv | pm_deg | 85.74 deg | ota1_pm, at least 60 | 25.74 deg | extracted core | F |
| `ota1_loop` | ss_cold_hv | ugf_shift_pct | 1.323 % | ota1_ugf_shift, at most 5 | 3.677 % | extracted core | F |
| `ota1_loop` | ss_cold_hv | pm_shift_pct | 0.320 % | ota1_pm_shift, at most 5 | 4.680 % | extracted core | F |
| `ota1_loop` | ss_cold_hv | cm_pm_deg | 81.12 deg | ota1_cm_pm, at least 45 | 36.12 deg | extracted core | F |
| `ota1_loop` | ss_cold_hv | tail_vsd_v | 0.771 V | no row |  | extracted core | F |
| `ota1_loop` | ff_rc_high | every figure | none: the settling transient of phase 2 at code 64 stopped at 2.17 us (timestep too small at node c1b) | ota1_ugf, ota1_pm, ota1_ugf_shift, ota1_pm_shift, ota1_cm_pm | miss | extracted core | F |
| `ota1_loop` | ff_hot_lv | every figure | none: output common mode 48.3 mV from vcm at the operating point | ota1_ugf, ota1_pm, ota1_ugf_shift, ota1_pm_shift, ota1_cm_pm | miss | extracted core | A |
| `ota1_loop` | ss_rc_low | every figure | none: output common mode 26.9 mV from vcm at the operating point | ota1_ugf, ota1_pm, ota1_ugf_shift, ota1_pm_shift, ota1_cm_pm | miss | extracted core | A |
| `ota1_loop` | ss_cold_hv | ugf_mhz | 185.9 MHz | ota1_ugf, at least 100 | 85.85 MHz | schematic | C |
| `ota1_loop` | ss_cold_hv | pm_deg | 89.31 deg | ota1_pm, at least 60 | 29.31 deg | schematic | C |
| `ota1_loop` | ss_cold_hv | ugf_shift_pct | 1.351 % | ota1_ugf_shift, at most 5 | 3.649 % | schematic | C |
| `ota1_loop` | ss_cold_hv | pm_shift_pct | 0.167 % | ota1_pm_shift, at most 5 | 4.833 % | schematic | C |
| `ota1_loop` | ss_cold_hv | cm_pm_deg | 81.61 deg | ota1_cm_pm, at least 45 | 36.61 deg | schematic | C |
| `ota1_loop` | ss_cold_hv | tail_vsd_v | 0.771 V | no row |  | schematic | C |
| `ota1_loop` | ff_hot_lv | every figure | none: output common mode 20.06 mV from vcm at the operating point | ota1_ugf, ota1_pm, ota1_ugf_shift, ota1_pm_shift, ota1_cm_pm | miss | schematic | C |
| `ota1_loop` | ff_rc_high | ugf_mhz | 169.9 MHz | ota1_ugf, at least 100 | 69.88 MHz | schematic | C |
| `ota1_loop` | ff_rc_high | pm_deg | 88.40 deg | ota1_pm, at least 60 | 28.40 deg | schematic | C |
| `ota1_loop` | ff_rc_high | ugf_shift_pct | 0.817 % | ota1_ugf_shift, at most 5 | 4.183 % | schematic | C |
| `ota1_loop` | ff_rc_high | pm_shift_pct | 0.0326 % | ota1_pm_shift, at most 5 | 4.967 % | schematic | C |
| `ota1_loop` | ff_rc_high | cm_pm_deg | 84.38 deg | ota1_cm_pm, at least 45 | 39.38 deg | schematic | C |
| `ota1_loop` | ff_rc_high | tail_vsd_v | 0.944 V | no row |  | schematic | C |
| `ota1_loop` | ss_rc_low | ugf_mhz | 240.8 MHz | ota1_ugf, at least 100 | 140.8 MHz | schematic | C |
| `ota1_loop` | ss_rc_low | pm_deg | 90.58 deg | ota1_pm, at least 60 | 30.58 deg | schematic | C |
| `ota1_loop` | ss_rc_low | ugf_shift_pct | 0.246 % | ota1_ugf_shift, at most 5 | 4.754 % | schematic | C |
| `ota1_loop` | ss_rc_low | pm_shift_pct | 0.0494 % | ota1_pm_shift, at most 5 | 4.951 % | schematic | C |
| `ota1_loop` | ss_rc_low | cm_pm_deg | 87.16 deg | ota1_cm_pm, at least 45 | 42.16 deg | schematic | C |
| `ota1_loop` | ss_rc_low | tail_vsd_v | 0.689 V | no row |  | schematic | C |
| `ota2_loop` | ss_cold_hv | ugf_mhz | 92.9 MHz | no row |  | schematic | E |
| `ota2_loop` | ss_cold_hv | pm_deg | 90.67 deg | ota2_pm, at least 60 | 30.67 deg | schematic | E |
| `ota2_loop` | ss_cold_hv | cm_pm_deg | 79.46 deg | ota2_cm_pm, at least 45 | 34.46 deg | schematic | E |
| `ota2_loop` | ss_cold_hv | tail_headroom_v | 0.532 V | no row |  | schematic | E |
| `ota2_loop` | ff_hot_lv | ugf_mhz | 84.93 MHz | no row |  | schematic | E |
| `ota2_loop` | ff_hot_lv | pm_deg | 93.73 deg | ota2_pm, at least 60 | 33.73 deg | schematic | E |
| `ota2_loop` | ff_hot_lv | cm_pm_deg | 84.61 deg | ota2_cm_pm, at least 45 | 39.61 deg | schematic | E |
| `ota2_loop` | ff_hot_lv | tail_headroom_v | 0.342 V | no row |  | schematic | E |
| `ota2_loop` | ff_rc_high | ugf_mhz | 83.76 MHz | no row |  | schematic | E |
| `ota2_loop` | ff_rc_high | pm_deg | 89.60 deg | ota2_pm, at least 60 | 29.60 deg | schematic | E |
| `ota2_loop` | ff_rc_high | cm_pm_deg | 81.27 deg | ota2_cm_pm, at least 45 | 36.27 deg | schematic | E |
| `ota2_loop` | ff_rc_high | tail_headroom_v | 0.67 V | no row |  | schematic | E |
| `ota2_loop` | ss_rc_low | ugf_mhz | 115.9 MHz | no row |  | schematic | E |
| `ota2_loop` | ss_rc_low | pm_deg | 92.18 deg | ota2_pm, at least 60 | 32.18 deg | schematic | E |
| `ota2_loop` | ss_rc_low | cm_pm_deg | 82.49 deg | ota2_cm_pm, at least 45 | 37.49 deg | schematic | E |
| `ota2_loop` | ss_rc_low | tail_headroom_v | 0.254 V | no row |  | schematic | E |
| `startup` | ss_cold_hv | settle_us | 0.783 us | startup, at most 5 | 4.217 us | extracted core | B |
| `startup` | ss_cold_hv | core_start_us | 0.00893 us | no row |  | extracted core | B |
| `startup` | ff_hot_lv | settle_us | none: integrator 1 still 47.3 mV from vcm at 8 us | startup, at most 5 | miss | extracted core | B |
| `startup` | ff_hot_lv | core_start_us | 0.0108 us | no row |  | extracted core | B |
| `startup` | ff_rc_high | every figure | none: the run did not finish within its 30 minutes | startup, at most 5 | miss | extracted core | B, D |
| `startup` | ss_rc_low | settle_us | none: integrator 1 still 27.0 mV from vcm at 8 us | startup, at most 5 | miss | extracted core | B |
| `startup` | ss_rc_low | core_start_us | 0.0138 us | no row |  | extracted core | B |
| `latch_threshold` | ss_cold_hv | latch_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ss_cold_hv | latch_hysteresis_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ss_cold_hv | trim_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ss_cold_hv | strobe_delay_ns | 0.993 ns | no row |  | schematic | B |
| `latch_threshold` | ss_cold_hv | latch_idd_ua | 23.54 uA | no row |  | schematic | B |
| `latch_threshold` | ff_hot_lv | latch_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ff_hot_lv | latch_hysteresis_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ff_hot_lv | trim_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ff_hot_lv | strobe_delay_ns | 1.172 ns | no row |  | schematic | B |
| `latch_threshold` | ff_hot_lv | latch_idd_ua | 27.99 uA | no row |  | schematic | B |
| `latch_threshold` | ff_rc_high | latch_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ff_rc_high | latch_hysteresis_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ff_rc_high | trim_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ff_rc_high | strobe_delay_ns | 0.846 ns | no row |  | schematic | B |
| `latch_threshold` | ff_rc_high | latch_idd_ua | 24.28 uA | no row |  | schematic | B |
| `latch_threshold` | ss_rc_low | latch_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ss_rc_low | latch_hysteresis_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ss_rc_low | trim_threshold_mv | 0 mV | no row |  | schematic | B |
| `latch_threshold` | ss_rc_low | strobe_delay_ns | 1.314 ns | no row |  | schematic | B |
| `latch_threshold` | ss_rc_low | latch_idd_ua | 26.63 uA | no row |  | schematic | B |
| `clockgen` | ss_cold_hv | nonoverlap_ns | 1.937 ns | no row |  | schematic | B |
| `clockgen` | ss_cold_hv | lag_ns | 1.037 ns | no row |  | schematic | B |
| `clockgen` | ss_cold_hv | skew_ns | 0.0506 ns | no row |  | schematic | B |
| `clockgen` | ss_cold_hv | edge_ns | 0.126 ns | no row |  | schematic | B |
| `clockgen` | ff_hot_lv | nonoverlap_ns | 1.216 ns | no row |  | schematic | B |
| `clockgen` | ff_hot_lv | lag_ns | 0.651 ns | no row |  | schematic | B |
| `clockgen` | ff_hot_lv | skew_ns | 0.0379 ns | no row |  | schematic | B |
| `clockgen` | ff_hot_lv | edge_ns | 0.118 ns | no row |  | schematic | B |
| `clockgen` | ff_rc_high | nonoverlap_ns | 1.545 ns | no row |  | schematic | B |
| `clockgen` | ff_rc_high | lag_ns | 0.814 ns | no row |  | schematic | B |
| `clockgen` | ff_rc_high | skew_ns | 0.0334 ns | no row |  | schematic | B |
| `clockgen` | ff_rc_high | edge_ns | 0.105 ns | no row |  | schematic | B |
| `clockgen` | ss_rc_low | nonoverlap_ns | 1.672 ns | no row |  | schematic | B |
| `clockgen` | ss_rc_low | lag_ns | 0.89 ns | no row |  | schematic | B |
| `clockgen` | ss_rc_low | skew_ns | 0.0583 ns | no row |  | schematic | B |
| `clockgen` | ss_rc_low | edge_ns | 0.144 ns | no row |  | schematic | B |

## Misses

Every miss at the crossings has one of two causes.

- OTA1's output common mode sits up to 48 mV above vcm at the hot, low-resistance crossings on the extracted core, and 20.06 mV above it at ff_hot_lv on the schematic. `ota1_loop` refuses an operating point more than 20 mV from vcm and gives none of the OTA1 rows, and `startup` waits in vain for integrator 1 to enter its 20 mV band. The trim ladder takes a fixed current from the reference, while the OTA's folding nodes follow the constant-gm bias. The current that the sinks must carry is therefore a share of the replica current that changes with the corner, while vbn sets a fixed share, and the extracted wiring of the CMFB sense nodes doubles the error at the output. The same error (29.4 mV) stops `ota1_loop` at ff_cold, one of the CI corners. No fix within one leaf was found. The design note OTA1 output common mode at hot, low-resistance corners gives the figures and the candidate fixes. OTA1 now has a sink bias of its own (design note OTA1 output common mode). On the extracted core `ota1_loop` then gives every OTA1 row at ff_hot_lv (UGF 149.4 MHz, PM 89.0 deg, CMFB PM 90.1 deg) and at ss_rc_low (199.7 MHz, 87.0 deg, 87.0 deg), and `startup` settles in 0.793 and 0.844 us there (commits c260cf9 to 16f3a9e). Run F repeats the other two crossings. At ss_cold_hv every OTA1 row is met. At ff_rc_high five of the six settling transients finished, with the output common mode within 0.14 mV of vcm, but the one of phase 2 at code 64 stopped at 2.17 us with a time step too small at the CMFB clock node c1b, so the bench printed no figure. This is the Newton failure of the cold ff nfet model that the design note Clock generator run time at ff_rc_high describes; the same deck passes at ff_cold in CI.
- `startup` at ff_rc_high did not finish within the 30 minutes that a run may take, in run B or in run D. At ff_rc_high the clock generator alone needed 110,530 iterations over its 2 us run against 17,153 to 22,918 at the other crossings (`clockgen`, run B), because Newton fails to converge on the ff nfet model at -40 C (L 0.15 um, W 0.84 um and up) where such devices drive a few femtofarads after each clock edge (design note Clock generator run time at ff_rc_high). The runs shared the machine with other jobs (load average 8 to 14 on 8 cores).

## Other findings

- The trim range is smallest at ff_hot_lv (19.36 mV, 1.36 mV above its row). The OTA's bias current, and with it gm1, is highest there, while the ladder current stays fixed.
- OTA2's tail headroom is 0.254 V at ss_rc_low, just above the 0.25 V that the architecture budgets at ss_cold.
- The extracted core takes 13 to 15 % off OTA1's unity-gain frequency against the schematic at the same crossing.
- The latch of the nominal die has a threshold of 0 mV on both paths at every crossing (resolved to 0.25 mV on the normal path and 1 mV on the trim path) and decides within 1.32 ns of the strobe.

## Run times

The times are those of each run of one testbench at one crossing, one core each, from the time stamps of the deck and the log that signoff writes.

| Testbench | ss_cold_hv | ff_hot_lv | ff_rc_high | ss_rc_low | Run |
|---|---|---|---|---|---|
| `trim_range` | 102 s | 98 s | 99 s | 97 s | B |
| `ota1_loop`, extracted core | 847 s | 873 s | 748 s | 722 s | A |
| `ota1_loop`, schematic | 399 s | 479 s | 509 s | 505 s | C |
| `ota2_loop` | 158 s | 147 s | 173 s | 95 s | A |
| `ota2_loop`, four crossings in one run | 315 s in all | | | | E |
| `startup` | 1249 s | 917 s | over 1800 s (B and D) | 914 s | B, D |
| `latch_threshold` | 64 s | 45 s | 62 s | 47 s | B |
| `clockgen` | 102 s | 92 s | 101 s | 66 s | B |

These are two to five times the times in the project overview, which were taken on the schematic core with fewer jobs on the machine.
