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

The configuration `sweeps/crossings.toml` includes `signoff/abetrim.toml`, adds the four crossings and the two testbenches that have no row of their own (`latch_threshold` and `clockgen`), and adds no rows. Every bench that holds the trim core simulates its extracted layout, as in CI, and the second command runs `ota1_loop` on the schematic as well. Each run is one nominal die (`--samples 0`), so untrimmed_sigma, which takes 30 mismatch samples, is left out. Each output folder holds `spec/table.md`, `spec/values.csv` and the deck and log of every run. The target exits non-zero when a row misses or a run gives no value. It took about 1.5 hours on a loaded machine while the loop testbenches still ran six settling transients (runs G and H).

| Testbench | Blocks | View |
|---|---|---|
| `trim_range` | trim core and bias | extracted core, bias schematic |
| `ota1_loop` | trim core with `sc1`, `sc2` and bias | extracted core (first command) or schematic (second command) |
| `ota2_loop` | OTA2 with `sc2`, the latch and bias | schematic |
| `startup` | the whole macro from `en` | extracted core, the rest schematic |
| `latch_threshold` | latch alone | schematic |
| `clockgen` | clock generator with its loads as capacitors | schematic |

## Results

Runs G and H are the two commands of `make crossings` on commit 5a50afc, run with more cores than the target gives them. Runs A to F on earlier commits are superseded by them and are kept in the history of this guide. The last of them, run F, ran `ota1_loop` on the extracted core at ss_cold_hv and ff_rc_high on commit 572da19. Runs I and J repeat its deck at ff_rc_high with one simulator option added each, and run K runs the same deck cut to one transient. These three ran with ngspice directly in a scratch folder, without the `.spiceinit` that signoff writes (ngbehavior=hsa among others), so they are not the same simulation as signoff's runs. Run L runs `ota1_loop` on the schematic at the CI corner ss_cold. Runs M to P ran on commit 2a803e9 with the DC return of `benches/ota1_loop.sp` changed to the differential output only, a change that was not taken (design note OTA1 loop testbench on the schematic trim core). Their figures are not in the table below. Runs Q, R and S ran on commit d15d073, after both loop testbenches took their operating point from the circuit (design note OTA loop testbench operating point): `ota1_loop` on the extracted core and on the schematic, and `ota2_loop`. Their figures replace those of runs G and H for these two testbenches.

| Run | Command | Wall time |
|---|---|---|
| G | `signoff sim sweeps/crossings.toml trim_range ota1_loop ota2_loop startup latch_threshold clockgen --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 6 --out build/signoff/crossings-configured` | 31 min |
| H | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 --schematic -j 1 --out build/signoff/crossings-schematic` | 61 min |
| I | run F's deck at ff_rc_high with `method=gear` added to its `.option` line | stopped after its first transient failed |
| J | run F's deck at ff_rc_high with `itl4=100` added | stopped after its fourth transient failed |
| K | run F's deck at ff_rc_high cut to the transient of phase 2 at code 64 | 2 min |
| L | `signoff sim signoff/abetrim.toml ota1_loop --corner ss_cold --schematic --samples 0 -j 1` on commit e115244 | 10 min |
| M | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 --schematic -j 3`, with the tried DC return | 9 min |
| N | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 4`, with the tried DC return | 19 min |
| O | `signoff sim signoff/abetrim.toml ota1_loop --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4`, with the tried DC return | 11 min |
| P | `signoff sim signoff/abetrim.toml ota1_loop --corner ss_cold --schematic --samples 0 -j 1`, with the tried DC return | 34 min |
| Q | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 2 --out build/signoff/crossings-ota1-extracted` | 1.5 min |
| R | `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 --schematic -j 2 --out build/signoff/crossings-ota1-schematic` | 1.1 min |
| S | `signoff sim sweeps/crossings.toml ota2_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 -j 2 --out build/signoff/crossings-ota2` | 0.5 min |

The margin is the distance from the row's limit, positive where the row is met. A figure marked "no row" is printed for the record only (untrimmed_mv is judged only as the sigma of 30 samples). Names and units are those that the testbench prints, and cm0 is the output common-mode error of `trim_range` at code 0.

| Testbench | Crossing | Figure | Value | Row and limit | Margin | View | Run |
|---|---|---|---|---|---|---|---|
| `trim_range` | ss_cold_hv | range_mv | 27.83 mV | trim_range, at least 18 | 9.829 mV | extracted core | G |
| `trim_range` | ss_cold_hv | untrimmed_mv | 0.3224 mV | no row |  | extracted core | G |
| `trim_range` | ss_cold_hv | cm0 | 0.002151 V | no row |  | extracted core | G |
| `trim_range` | ff_hot_lv | range_mv | 19.94 mV | trim_range, at least 18 | 1.944 mV | extracted core | G |
| `trim_range` | ff_hot_lv | untrimmed_mv | 1.118 mV | no row |  | extracted core | G |
| `trim_range` | ff_hot_lv | cm0 | -0.003289 V | no row |  | extracted core | G |
| `trim_range` | ff_rc_high | range_mv | 24.82 mV | trim_range, at least 18 | 6.816 mV | extracted core | G |
| `trim_range` | ff_rc_high | untrimmed_mv | 0.7427 mV | no row |  | extracted core | G |
| `trim_range` | ff_rc_high | cm0 | 9.595e-05 V | no row |  | extracted core | G |
| `trim_range` | ss_rc_low | range_mv | 21.14 mV | trim_range, at least 18 | 3.137 mV | extracted core | G |
| `trim_range` | ss_rc_low | untrimmed_mv | 0.7807 mV | no row |  | extracted core | G |
| `trim_range` | ss_rc_low | cm0 | -0.0005068 V | no row |  | extracted core | G |
| `ota1_loop` | ss_cold_hv | ugf_mhz | 160.9 MHz | ota1_ugf, at least 100 | 60.85 MHz | extracted core | Q |
| `ota1_loop` | ss_cold_hv | pm_deg | 85.75 deg | ota1_pm, at least 60 | 25.75 deg | extracted core | Q |
| `ota1_loop` | ss_cold_hv | ugf_shift_pct | 1.325 % | ota1_ugf_shift, at most 5 | 3.675 % | extracted core | Q |
| `ota1_loop` | ss_cold_hv | pm_shift_pct | 0.3101 % | ota1_pm_shift, at most 5 | 4.69 % | extracted core | Q |
| `ota1_loop` | ss_cold_hv | cm_pm_deg | 81.12 deg | ota1_cm_pm, at least 45 | 36.12 deg | extracted core | Q |
| `ota1_loop` | ss_cold_hv | tail_vsd_v | 0.7706 V | no row |  | extracted core | Q |
| `ota1_loop` | ss_cold_hv | dc_gain_db | 48.43 dB | no row |  | extracted core | Q |
| `ota1_loop` | ss_cold_hv | cm_settle_mv | 0.475 mV | no row |  | extracted core | Q |
| `ota1_loop` | ff_hot_lv | ugf_mhz | 149.4 MHz | ota1_ugf, at least 100 | 49.44 MHz | extracted core | Q |
| `ota1_loop` | ff_hot_lv | pm_deg | 89.01 deg | ota1_pm, at least 60 | 29.01 deg | extracted core | Q |
| `ota1_loop` | ff_hot_lv | ugf_shift_pct | 0.1306 % | ota1_ugf_shift, at most 5 | 4.869 % | extracted core | Q |
| `ota1_loop` | ff_hot_lv | pm_shift_pct | 0.06307 % | ota1_pm_shift, at most 5 | 4.937 % | extracted core | Q |
| `ota1_loop` | ff_hot_lv | cm_pm_deg | 90.15 deg | ota1_cm_pm, at least 45 | 45.15 deg | extracted core | Q |
| `ota1_loop` | ff_hot_lv | tail_vsd_v | 0.8478 V | no row |  | extracted core | Q |
| `ota1_loop` | ff_hot_lv | dc_gain_db | 26.7 dB | no row |  | extracted core | Q |
| `ota1_loop` | ff_hot_lv | cm_settle_mv | 5.917 mV | no row |  | extracted core | Q |
| `ota1_loop` | ff_rc_high | ugf_mhz | 144.6 MHz | ota1_ugf, at least 100 | 44.55 MHz | extracted core | Q |
| `ota1_loop` | ff_rc_high | pm_deg | 85.49 deg | ota1_pm, at least 60 | 25.49 deg | extracted core | Q |
| `ota1_loop` | ff_rc_high | ugf_shift_pct | 0.7723 % | ota1_ugf_shift, at most 5 | 4.228 % | extracted core | Q |
| `ota1_loop` | ff_rc_high | pm_shift_pct | 0.1931 % | ota1_pm_shift, at most 5 | 4.807 % | extracted core | Q |
| `ota1_loop` | ff_rc_high | cm_pm_deg | 84.3 deg | ota1_cm_pm, at least 45 | 39.3 deg | extracted core | Q |
| `ota1_loop` | ff_rc_high | tail_vsd_v | 0.9502 V | no row |  | extracted core | Q |
| `ota1_loop` | ff_rc_high | dc_gain_db | 46.61 dB | no row |  | extracted core | Q |
| `ota1_loop` | ff_rc_high | cm_settle_mv | 1.913 mV | no row |  | extracted core | Q |
| `ota1_loop` | ss_rc_low | ugf_mhz | 199.7 MHz | ota1_ugf, at least 100 | 99.67 MHz | extracted core | Q |
| `ota1_loop` | ss_rc_low | pm_deg | 86.95 deg | ota1_pm, at least 60 | 26.95 deg | extracted core | Q |
| `ota1_loop` | ss_rc_low | ugf_shift_pct | 0.208 % | ota1_ugf_shift, at most 5 | 4.792 % | extracted core | Q |
| `ota1_loop` | ss_rc_low | pm_shift_pct | 0.0886 % | ota1_pm_shift, at most 5 | 4.911 % | extracted core | Q |
| `ota1_loop` | ss_rc_low | cm_pm_deg | 87.01 deg | ota1_cm_pm, at least 45 | 42.01 deg | extracted core | Q |
| `ota1_loop` | ss_rc_low | tail_vsd_v | 0.7005 V | no row |  | extracted core | Q |
| `ota1_loop` | ss_rc_low | dc_gain_db | 32.78 dB | no row |  | extracted core | Q |
| `ota1_loop` | ss_rc_low | cm_settle_mv | 2.991 mV | no row |  | extracted core | Q |
| `ota1_loop` | ss_cold_hv | ugf_mhz | 185.9 MHz | ota1_ugf, at least 100 | 85.89 MHz | schematic | R |
| `ota1_loop` | ss_cold_hv | pm_deg | 89.37 deg | ota1_pm, at least 60 | 29.37 deg | schematic | R |
| `ota1_loop` | ss_cold_hv | ugf_shift_pct | 1.362 % | ota1_ugf_shift, at most 5 | 3.638 % | schematic | R |
| `ota1_loop` | ss_cold_hv | pm_shift_pct | 0.1048 % | ota1_pm_shift, at most 5 | 4.895 % | schematic | R |
| `ota1_loop` | ss_cold_hv | cm_pm_deg | 81.77 deg | ota1_cm_pm, at least 45 | 36.77 deg | schematic | R |
| `ota1_loop` | ss_cold_hv | tail_vsd_v | 0.7706 V | no row |  | schematic | R |
| `ota1_loop` | ss_cold_hv | dc_gain_db | 48.33 dB | no row |  | schematic | R |
| `ota1_loop` | ss_cold_hv | cm_settle_mv | 0.9273 mV | no row |  | schematic | R |
| `ota1_loop` | ff_hot_lv | ugf_mhz | 179.3 MHz | ota1_ugf, at least 100 | 79.29 MHz | schematic | R |
| `ota1_loop` | ff_hot_lv | pm_deg | 91.36 deg | ota1_pm, at least 60 | 31.36 deg | schematic | R |
| `ota1_loop` | ff_hot_lv | ugf_shift_pct | 0.1533 % | ota1_ugf_shift, at most 5 | 4.847 % | schematic | R |
| `ota1_loop` | ff_hot_lv | pm_shift_pct | 0.04491 % | ota1_pm_shift, at most 5 | 4.955 % | schematic | R |
| `ota1_loop` | ff_hot_lv | cm_pm_deg | 90.67 deg | ota1_cm_pm, at least 45 | 45.67 deg | schematic | R |
| `ota1_loop` | ff_hot_lv | tail_vsd_v | 0.8506 V | no row |  | schematic | R |
| `ota1_loop` | ff_hot_lv | dc_gain_db | 26.47 dB | no row |  | schematic | R |
| `ota1_loop` | ff_hot_lv | cm_settle_mv | 10.33 mV | no row |  | schematic | R |
| `ota1_loop` | ff_rc_high | ugf_mhz | 169.7 MHz | ota1_ugf, at least 100 | 69.66 MHz | schematic | R |
| `ota1_loop` | ff_rc_high | pm_deg | 88.32 deg | ota1_pm, at least 60 | 28.32 deg | schematic | R |
| `ota1_loop` | ff_rc_high | ugf_shift_pct | 0.8122 % | ota1_ugf_shift, at most 5 | 4.188 % | schematic | R |
| `ota1_loop` | ff_rc_high | pm_shift_pct | 0.09562 % | ota1_pm_shift, at most 5 | 4.904 % | schematic | R |
| `ota1_loop` | ff_rc_high | cm_pm_deg | 84.55 deg | ota1_cm_pm, at least 45 | 39.55 deg | schematic | R |
| `ota1_loop` | ff_rc_high | tail_vsd_v | 0.951 V | no row |  | schematic | R |
| `ota1_loop` | ff_rc_high | dc_gain_db | 46.62 dB | no row |  | schematic | R |
| `ota1_loop` | ff_rc_high | cm_settle_mv | 3.662 mV | no row |  | schematic | R |
| `ota1_loop` | ss_rc_low | ugf_mhz | 238.6 MHz | ota1_ugf, at least 100 | 138.6 MHz | schematic | R |
| `ota1_loop` | ss_rc_low | pm_deg | 90.47 deg | ota1_pm, at least 60 | 30.47 deg | schematic | R |
| `ota1_loop` | ss_rc_low | ugf_shift_pct | 0.2491 % | ota1_ugf_shift, at most 5 | 4.751 % | schematic | R |
| `ota1_loop` | ss_rc_low | pm_shift_pct | 0.05201 % | ota1_pm_shift, at most 5 | 4.948 % | schematic | R |
| `ota1_loop` | ss_rc_low | cm_pm_deg | 86.99 deg | ota1_cm_pm, at least 45 | 41.99 deg | schematic | R |
| `ota1_loop` | ss_rc_low | tail_vsd_v | 0.7027 V | no row |  | schematic | R |
| `ota1_loop` | ss_rc_low | dc_gain_db | 32.49 dB | no row |  | schematic | R |
| `ota1_loop` | ss_rc_low | cm_settle_mv | 5.148 mV | no row |  | schematic | R |
| `ota2_loop` | ss_cold_hv | ugf_mhz | 92.91 MHz | no row |  | schematic | S |
| `ota2_loop` | ss_cold_hv | pm_deg | 90.62 deg | ota2_pm, at least 60 | 30.62 deg | schematic | S |
| `ota2_loop` | ss_cold_hv | cm_pm_deg | 79.45 deg | ota2_cm_pm, at least 45 | 34.45 deg | schematic | S |
| `ota2_loop` | ss_cold_hv | tail_headroom_v | 0.5315 V | no row |  | schematic | S |
| `ota2_loop` | ss_cold_hv | dc_gain_db | 49.44 dB | no row |  | schematic | S |
| `ota2_loop` | ss_cold_hv | cm_settle_mv | 0.6473 mV | no row |  | schematic | S |
| `ota2_loop` | ff_hot_lv | ugf_mhz | 84.94 MHz | no row |  | schematic | S |
| `ota2_loop` | ff_hot_lv | pm_deg | 93.73 deg | ota2_pm, at least 60 | 33.73 deg | schematic | S |
| `ota2_loop` | ff_hot_lv | cm_pm_deg | 84.61 deg | ota2_cm_pm, at least 45 | 39.61 deg | schematic | S |
| `ota2_loop` | ff_hot_lv | tail_headroom_v | 0.3417 V | no row |  | schematic | S |
| `ota2_loop` | ff_hot_lv | dc_gain_db | 27.25 dB | no row |  | schematic | S |
| `ota2_loop` | ff_hot_lv | cm_settle_mv | 12.71 mV | no row |  | schematic | S |
| `ota2_loop` | ff_rc_high | ugf_mhz | 83.76 MHz | no row |  | schematic | S |
| `ota2_loop` | ff_rc_high | pm_deg | 89.6 deg | ota2_pm, at least 60 | 29.6 deg | schematic | S |
| `ota2_loop` | ff_rc_high | cm_pm_deg | 81.27 deg | ota2_cm_pm, at least 45 | 36.27 deg | schematic | S |
| `ota2_loop` | ff_rc_high | tail_headroom_v | 0.67 V | no row |  | schematic | S |
| `ota2_loop` | ff_rc_high | dc_gain_db | 47.65 dB | no row |  | schematic | S |
| `ota2_loop` | ff_rc_high | cm_settle_mv | 5.341 mV | no row |  | schematic | S |
| `ota2_loop` | ss_rc_low | ugf_mhz | 115.9 MHz | no row |  | schematic | S |
| `ota2_loop` | ss_rc_low | pm_deg | 92.18 deg | ota2_pm, at least 60 | 32.18 deg | schematic | S |
| `ota2_loop` | ss_rc_low | cm_pm_deg | 82.49 deg | ota2_cm_pm, at least 45 | 37.49 deg | schematic | S |
| `ota2_loop` | ss_rc_low | tail_headroom_v | 0.2542 V | no row |  | schematic | S |
| `ota2_loop` | ss_rc_low | dc_gain_db | 33.21 dB | no row |  | schematic | S |
| `ota2_loop` | ss_rc_low | cm_settle_mv | 6.035 mV | no row |  | schematic | S |
| `startup` | ss_cold_hv | settle_us | 0.8 us | startup, at most 5 | 4.2 us | extracted core | G |
| `startup` | ss_cold_hv | core_start_us | 0.008999 us | no row |  | extracted core | G |
| `startup` | ff_hot_lv | settle_us | 0.7926 us | startup, at most 5 | 4.207 us | extracted core | G |
| `startup` | ff_hot_lv | core_start_us | 0.01077 us | no row |  | extracted core | G |
| `startup` | ff_rc_high | settle_us | 0.7682 us | startup, at most 5 | 4.232 us | extracted core | G |
| `startup` | ff_rc_high | core_start_us | 0.007114 us | no row |  | extracted core | G |
| `startup` | ss_rc_low | settle_us | 0.8443 us | startup, at most 5 | 4.156 us | extracted core | G |
| `startup` | ss_rc_low | core_start_us | 0.01388 us | no row |  | extracted core | G |
| `latch_threshold` | ss_cold_hv | latch_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ss_cold_hv | latch_hysteresis_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ss_cold_hv | trim_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ss_cold_hv | strobe_delay_ns | 1.01 ns | no row |  | schematic | G |
| `latch_threshold` | ss_cold_hv | latch_idd_ua | 23.55 uA | no row |  | schematic | G |
| `latch_threshold` | ff_hot_lv | latch_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ff_hot_lv | latch_hysteresis_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ff_hot_lv | trim_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ff_hot_lv | strobe_delay_ns | 1.181 ns | no row |  | schematic | G |
| `latch_threshold` | ff_hot_lv | latch_idd_ua | 27.95 uA | no row |  | schematic | G |
| `latch_threshold` | ff_rc_high | latch_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ff_rc_high | latch_hysteresis_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ff_rc_high | trim_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ff_rc_high | strobe_delay_ns | 0.859 ns | no row |  | schematic | G |
| `latch_threshold` | ff_rc_high | latch_idd_ua | 24.33 uA | no row |  | schematic | G |
| `latch_threshold` | ss_rc_low | latch_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ss_rc_low | latch_hysteresis_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ss_rc_low | trim_threshold_mv | 0 mV | no row |  | schematic | G |
| `latch_threshold` | ss_rc_low | strobe_delay_ns | 1.323 ns | no row |  | schematic | G |
| `latch_threshold` | ss_rc_low | latch_idd_ua | 26.52 uA | no row |  | schematic | G |
| `clockgen` | ss_cold_hv | nonoverlap_ns | 1.937 ns | no row |  | schematic | G |
| `clockgen` | ss_cold_hv | lag_ns | 1.037 ns | no row |  | schematic | G |
| `clockgen` | ss_cold_hv | skew_ns | 0.0506 ns | no row |  | schematic | G |
| `clockgen` | ss_cold_hv | edge_ns | 0.1264 ns | no row |  | schematic | G |
| `clockgen` | ff_hot_lv | nonoverlap_ns | 1.216 ns | no row |  | schematic | G |
| `clockgen` | ff_hot_lv | lag_ns | 0.6512 ns | no row |  | schematic | G |
| `clockgen` | ff_hot_lv | skew_ns | 0.0379 ns | no row |  | schematic | G |
| `clockgen` | ff_hot_lv | edge_ns | 0.1179 ns | no row |  | schematic | G |
| `clockgen` | ff_rc_high | nonoverlap_ns | 1.545 ns | no row |  | schematic | G |
| `clockgen` | ff_rc_high | lag_ns | 0.8137 ns | no row |  | schematic | G |
| `clockgen` | ff_rc_high | skew_ns | 0.0334 ns | no row |  | schematic | G |
| `clockgen` | ff_rc_high | edge_ns | 0.1051 ns | no row |  | schematic | G |
| `clockgen` | ss_rc_low | nonoverlap_ns | 1.672 ns | no row |  | schematic | G |
| `clockgen` | ss_rc_low | lag_ns | 0.8897 ns | no row |  | schematic | G |
| `clockgen` | ss_rc_low | skew_ns | 0.0583 ns | no row |  | schematic | G |
| `clockgen` | ss_rc_low | edge_ns | 0.1445 ns | no row |  | schematic | G |

## Misses

None. Runs G and H left two misses of `ota1_loop`, both in the operating point of its fixture. On the extracted core at ff_rc_high, the settling transient of phase 2 at code 64 stopped at 2.17 us with a time step too small at the CMFB clock node c1b. On the schematic at ss_cold_hv, ff_rc_high and ss_rc_low, and at the CI corner ss_cold, the operating point with the CMFB gate held landed 0.20 to 0.58 V from vcm after the KLU solver failed gmin and source stepping. The fixture now sets its operating point through an ideal CMFB at DC, solves it with the sparse solver and runs 40 clocks in place of six transients of 6 us, and runs Q and R give every figure (design notes OTA loop testbench operating point and OTA1 loop testbench on the schematic trim core).

## Other findings

- OTA1's open-loop DC gain falls to 26.7 dB (about 22) at ff_hot_lv and 32.8 dB at ss_rc_low on the extracted core (run Q), against 39.1 dB at ss_hot, the corner of the model's SNDR row. OTA2 follows (27.3 and 33.2 dB, run S). No row judges the converter's SNDR on transistors at these crossings.

- Start-up at ff_rc_high now settles in 0.768 us (run G, 849 s). It did not finish within its 30 minutes in runs B and D on commit b576172.
- The trim range is smallest at ff_hot_lv (19.94 mV, 1.94 mV above its row). The constant-gm core sets gm1 from res_high_po, which is at its low end there, while the ladder current follows the reference current (trim budget, section Resistor).
- OTA2's tail headroom is 0.254 V at ss_rc_low, just above the 0.25 V that the architecture budgets at ss_cold.
- The latch of the nominal die has a threshold of 0 mV on both paths at every crossing (resolved to 0.25 mV on the normal path and 1 mV on the trim path) and decides within 1.33 ns of the strobe.

## Run times

The times are those of each run of one testbench at one crossing, one core each, from the time stamps of the deck and the log that signoff writes. They come from run G, where six runs shared the 8 cores, and for the loop testbenches from runs Q and S, two runs at a time on a loaded machine.

| Testbench | ss_cold_hv | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| `trim_range` | 28 s | 32 s | 42 s | 47 s |
| `ota1_loop`, extracted core | 59 s | 40 s | 50 s | 33 s |
| `ota2_loop` | 13 s | 13 s | 15 s | 13 s |
| `startup` | 592 s | 484 s | 849 s | 420 s |
| `latch_threshold` | 40 s | 46 s | 38 s | 39 s |
| `clockgen` | 60 s | 58 s | 89 s | 55 s |
