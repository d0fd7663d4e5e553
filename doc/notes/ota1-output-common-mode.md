# OTA1 output common mode at hot, low-resistance corners

OTA1's switched-capacitor CMFB charges its sense capacitors (`csp`, `csn`) to vcm - vbn in phase c1 and places them between each output and the sink gate (`cmfb`) in phase c2. The output common mode therefore settles above vcm by about as much as `cmfb` must sit above vbn for the four NMOS sinks to carry what the folding nodes need. Until the fix below, vbn came from the replica diode in the `bias` leaf that OTA2 also uses, which carries a fixed share of the constant-gm core's current. The folding nodes need half the tail current plus one top source, less what the trim mirror draws. The mirror current comes from the ladder, which is fed from the 10 uA reference current, while the tail and the top sources follow the constant-gm core. The mirror's share of the folding-node current, and with it the sink current that vbn must set, therefore changes with process, resistor corner and temperature.

## Failure

At the crossings of the corner ranges, and at ff_cold, one of the CI corners, the output common mode of OTA1 on the extracted trim core sits more than 20 mV above vcm. The `ota1_loop` testbench then ends with its error line (output common mode more than 20 mV from vcm at the operating point) and gives none of the OTA1 rows, and `startup` never sees integrator 1 inside its 20 mV band, so it gives no settle_us.

| Run | Corner | Output common-mode error | Result |
|---|---|---|---|
| `ota1_loop`, extracted core | ff_hot_lv | 48.3 mV | no OTA1 rows |
| `ota1_loop`, extracted core | ss_rc_low | 26.9 mV | no OTA1 rows |
| `ota1_loop`, extracted core | ff_cold | 29.4 mV | no OTA1 rows |
| `ota1_loop`, schematic | ff_hot_lv | 20.06 mV | no OTA1 rows |
| `startup`, extracted core | ff_hot_lv | 47.3 mV at 8 us (integrator 1) | no settle_us |
| `startup`, extracted core | ss_rc_low | 27.0 mV at 8 us (integrator 1) | no settle_us |

The crossing runs are listed in the Corner crossings guide. The ff_cold run is `signoff sim signoff/abetrim.toml ota1_loop --corner tt,ff_cold -j 2` on commit b576172, which passed at tt with an error of 17.2 mV. OTA2 settles 2.9 to 10.5 mV below vcm at the crossings, because its sinks carry no trim current.

## Cause

The testbench `ota1_common_mode` in tests/cases runs the trim core and the bias leaf in the unity-gain fixture of `trim_range`, at mid code, and prints the output common-mode error and `cmfb` - vbn, both averaged over the last whole clock. Its twin `ota1_common_mode_currents` also prints the device currents, so it runs on the schematic only. The figures come from

```
signoff sim tests/cases/ota1_common_mode.toml ota1_common_mode --corner tt,ss_cold,ss_hot,ff_cold,ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low -j 1
signoff sim tests/cases/ota1_common_mode.toml ota1_common_mode_currents --corner (the same) --schematic -j 1
```

on commit ef7ef92, whose design is that of commit b576172.

| Corner | Folding-node current (uA) | Mirror share (%) | Sink over replica | cmfb - vbn (mV) | Error, schematic (mV) | Error, extracted (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 312 | 9.6 | 12.22 | -0.5 | 0.1 | -1.3 |
| ss_cold_hv | 335 | 9.3 | 12.32 | 0.8 | 1.6 | 0.9 |
| ff_rc_high | 364 | 8.2 | 12.33 | 10.5 | 5.4 | 13.0 |
| ss_hot | 452 | 6.9 | 12.33 | 3.9 | 1.2 | 3.6 |
| tt | 508 | 6.1 | 12.49 | 12.2 | 8.9 | 17.1 |
| ff_cold | 557 | 5.4 | 12.73 | 18.9 | 12.8 | 28.1 |
| ss_rc_low | 684 | 4.6 | 12.95 | 17.7 | 11.9 | 26.0 |
| ff_hot_lv | 740 | 4.1 | 13.05 | 32.2 | 19.9 | 47.0 |

The mirror draws 30 to 31 uA from each folding node at every corner, while the folding-node current spans 2.4 times. One sink must carry from 12.2 to 13.1 times the replica current, and `cmfb` rises 32 mV above vbn at ff_hot_lv to get it. Most of that spread is the mirror share. The rest follows the process corner (ff_rc_high has a larger mirror share than ss_hot and still sits 6.6 mV higher), because the replica is one 1.8 um finger and each sink four 5 um fingers.

The extracted wiring then doubles the error at the output. Where the `cmfb` offset is above 10 mV, the output moves by 0.5 to 0.7 of it on the schematic and by 1.2 to 1.5 of it on the extracted core. A scratch configuration under build/ (not kept) ran `ota1_common_mode` at ff_hot_lv with copies of the extracted core from which wiring capacitors were removed:

| Extracted core at ff_hot_lv | Output common-mode error (mV) |
|---|---|
| As extracted | 47.0 |
| Without the wiring capacitance of the sense nodes `bp` and `bn` | 27.3 |
| Without the wiring capacitance of `cmfb` | 38.5 |
| Without any wiring capacitance | 20.4 |

The sense nodes carry about 52 fF of wiring each, against a sense capacitor of 5 by 5 um (about 50 fF). Their wiring to nets outside the c2 island (vss, the ladder's bit lines, vbn, vcm) is charged to vbn in c1 and shares that charge with `cmfb` in c2, which the sense capacitor must make up from a larger output offset.

## Fix

OTA1 now has a sink bias of its own. The `bias` leaf has a new output, vbn1, which takes the place of vbn at the vbn port of `trimcore` in the `abetrim` level and in every testbench that holds the trim core (ota1_loop, trim_range and core_range through their fixture, trim_hold, and both ota1_common_mode decks). vbn keeps its replica and biases OTA2 alone. The drawn core is unchanged, because its vbn port was already OTA1's alone. The trim ladder stays on the reference current, as design review finding 10 settled, so the trim range and its drift keep their causes.

The vbn1 branch is one of the eight 5 um sink fingers on a folding node, fed with one eighth of that node's current.

| Device | Size W/L (um) | Copies |
|---|---|---|
| MNB1 | 5/1 | one sink finger, diode |
| MNBC1 | 5/0.5 | one NMOS cascode finger, gate on vbnc |
| MPR1, MPRC1 | 6/1 and 6/0.5 | one top-source finger and one PMOS cascode finger |
| MPT1 | 7.1/1, no cascode | one eighth of half the tail (7.5 um), trimmed to centre the output common mode |
| MNM1 | 2/5.2, gate on the reference diode MREF | 4.1 to 4.5 uA from the reference, taken off vbn1 for the trim mirror's share |

With the sink fingers copied one for one, the ff-to-ss difference that a 1.8 um replica had against the 5 um sink fingers is gone. MPT1 has no cascode because the tail's source-drain voltage is 0.64 to 0.95 V over the corners, while a cascoded replica sits at 0.25 to 0.40 V. With one cascoded PMOS copy for both shares, the tail current moved from 9.35 to 9.84 times the copy's current over the corners. With its drain on vbn1, MPT1 sees 0.73 to 1.05 V, and the tail current moves only from 9.39 to 9.55 times the sum of MPT1 and MPR1. Both ratios come from a scratch copy of the currents testbench under build/ (not kept), and the kept testbench prints the branch against the OTA as listed below. `MOFF10` holds vbn1 low while `en` is low. The branch needs no start-up of its own, because it is fed from vbp, vbpc, vbnc and the reference. It adds about 63 uA to the supply current at tt (27.8 uA in MPR1 and 35.5 uA in MPT1).

The output common-mode error is not simply `cmfb` - vbn1. The last three steps below differ in the width of MPT1 alone, and they show that on the extracted core the error is 1.56 to 1.75 times the offset, less 0.4 mV (ss_cold_hv) to 7.8 mV (ff_hot_lv). On the schematic it is about the offset itself, plus 0.6 mV at ss_cold down to less 10.5 mV at ff_hot_lv. The subtracted term grows with the sink current at both views. MPT1 was therefore narrowed from 7.5 to 7.1 um, so that `cmfb` sits 0.9 to 2.7 mV above vbn1 on the extracted core and its output lands near vcm.

The steps toward the kept branch were run with the first command of the Cause section, on uncommitted versions of `xschem/gen/bias.tcl` over commit b0a9537, and are not kept.

| OTA1 sink bias | Output common-mode error, extracted (mV) |
|---|---|
| vbn, shared with OTA2 | -1.3 to 47.0 |
| 1.8 um diode as before, mirror share taken off | -5.5 to 31.3 |
| One sink finger, cascoded PMOS copy, MNM1 0.77/2 | -7.6 to 10.5 |
| One sink finger, uncascoded tail share, MPT1 7.5 um, MNM1 as kept | -16.4 to -3.4 |
| One sink finger, uncascoded tail share, MPT1 7.1 um (kept) | -3.4 to 2.8 |
| One sink finger, uncascoded tail share, MPT1 6.8 um | 4.0 to 8.6 |

The figures below come from

```
signoff sim tests/cases/ota1_common_mode.toml ota1_common_mode --corner tt,ss_cold,ss_hot,ff_cold,ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low -j 2 --out build/signoff/cm-check
signoff sim tests/cases/ota1_common_mode.toml ota1_common_mode_currents --corner (the same) --schematic -j 1 --out build/signoff/cm-check-currents
```

on commits c260cf9 and 9a7fcde (the second adds only the prints of the vbn1 branch to the currents testbench). The column before the fix is the first command on commit b0a9537, whose design is that of commit b576172. The sink ratio and the schematic errors come from the second command, the rest from the extracted core. One sink now carries about 4 times the replica current, as its width asks.

| Corner | Sink over replica | cmfb - vbn1, extracted (mV) | Error, schematic (mV) | Error, extracted, before (mV) | Error, extracted, after (mV) |
|---|---|---|---|---|---|
| ss_cold | 4.11 | 2.2 | 2.8 | -1.3 | 2.8 |
| ss_cold_hv | 4.08 | 1.5 | 2.4 | 0.9 | 2.0 |
| ff_rc_high | 4.04 | 1.9 | -1.9 | 13.0 | 0.0 |
| ss_hot | 4.08 | 2.7 | 0.3 | 3.6 | 1.6 |
| tt | 4.04 | 1.7 | -1.6 | 17.1 | -0.4 |
| ff_cold | 4.01 | 0.9 | -4.4 | 28.1 | -2.7 |
| ss_rc_low | 4.05 | 2.3 | -3.3 | 26.0 | -0.7 |
| ff_hot_lv | 4.03 | 2.5 | -8.4 | 47.0 | -3.4 |

MPT1 was sized for the extracted core, which is the one that every bench of the macro holds. The schematic's error stays within 8.4 mV at every corner.

The currents testbench also prints the vbn1 branch against the OTA devices it copies. The tail and top ratios are 16.9 and 8 by width.

| Corner | Tail over MPT1 | Top source over MPR1 | MNM1 (uA) | Tail Vsd (V) | MPT1 Vsd (V) |
|---|---|---|---|---|---|
| ss_cold | 16.75 | 7.61 | 4.47 | 0.64 | 0.85 |
| ss_cold_hv | 16.72 | 7.61 | 4.47 | 0.77 | 1.02 |
| ff_rc_high | 16.57 | 7.50 | 4.46 | 0.95 | 1.05 |
| ss_hot | 17.13 | 7.55 | 4.12 | 0.76 | 0.82 |
| tt | 16.84 | 7.51 | 4.24 | 0.83 | 0.90 |
| ff_cold | 16.54 | 7.49 | 4.47 | 0.90 | 0.99 |
| ss_rc_low | 17.02 | 7.54 | 4.12 | 0.70 | 0.73 |
| ff_hot_lv | 16.97 | 7.46 | 4.10 | 0.85 | 0.75 |

The benches of `signoff/abetrim.toml` and of the Corner crossings guide were run on commits c260cf9 to 16f3a9e, which hold the same circuit (the later two change only the prints of a testbench, a device comment and this note). Each run holds the extracted trim core and one nominal die unless stated.

| Run | Corner | Result |
|---|---|---|
| `ota1_loop` | tt | UGF 166.9 MHz, PM 85.7 deg, UGF shift 0.36 %, PM shift 0.16 %, CMFB PM 83.5 deg, output common mode -0.2 to -0.4 mV from vcm |
| `ota1_loop` | ff_cold | UGF 219.9 MHz, PM 84.4 deg, UGF shift 0.23 %, PM shift 0.15 %, CMFB PM 85.1 deg, output common mode -2.7 to -2.8 mV from vcm |
| `startup` | ff_cold | settle_us 0.745, integrator 1 ends 9.4 mV and integrator 2 4.4 mV from vcm (filtered magnitude at 8 us) |
| `trim_range` | tt | 23.69 mV, untrimmed sigma 2.48 mV over 30 samples |
| `trim_range` | ff_cold | 19.70 mV, untrimmed sigma 2.47 mV over 30 samples |
| `trim`, `--samples 0` | tt | code 58, offset_mv 0.059 |
| `ota1_loop`, crossings | ff_hot_lv | UGF 149.4 MHz, PM 89.0 deg, UGF shift 0.11 %, PM shift 0.06 %, CMFB PM 90.1 deg, output common mode -3.3 to -3.6 mV from vcm |
| `ota1_loop`, crossings | ss_rc_low | UGF 199.7 MHz, PM 87.0 deg, UGF shift 0.20 %, PM shift 0.09 %, CMFB PM 87.0 deg, output common mode -0.5 to -0.7 mV from vcm |
| `startup`, crossings | ff_hot_lv | settle_us 0.793, integrator 1 ends 5.9 mV and integrator 2 6.2 mV from vcm |
| `startup`, crossings | ss_rc_low | settle_us 0.844, integrator 1 ends 5.1 mV and integrator 2 7.8 mV from vcm |
| `trim_range` of `signoff/trimcore.toml` (core_range) | tt | 23.69 mV, reach tracking 0.0001 % |

The commands were

```
signoff sim signoff/abetrim.toml ota1_loop --corner tt,ff_cold -j 2 --out build/signoff/cm-loop
signoff sim signoff/abetrim.toml startup --corner ff_cold --out build/signoff/cm-startup
signoff sim signoff/abetrim.toml trim_range --corner tt,ff_cold -j 1 --out build/signoff/cm-range
signoff sim signoff/abetrim.toml trim --corner tt --samples 0 --out build/signoff/cm-trim
signoff sim sweeps/crossings.toml ota1_loop --corner ff_hot_lv --out build/signoff/cm-loop-crossing
signoff sim sweeps/crossings.toml ota1_loop --corner ss_rc_low --out build/signoff/cm-loop-crossing2
signoff sim sweeps/crossings.toml startup --corner ff_hot_lv --out build/signoff/cm-startup-crossing
signoff sim sweeps/crossings.toml startup --corner ss_rc_low --out build/signoff/cm-startup-crossing2
signoff sim signoff/trimcore.toml trim_range --corner tt --samples 0 --out build/signoff/cm-core-range
```

Every OTA1 row of `ota1_loop` now has a value at ff_cold and at the two crossings that missed, and `startup` settles at ff_cold, ff_hot_lv and ss_rc_low. The trim range is that of the design before the fix (23.66 mV at tt and 19.67 mV at ff_cold on commit f243fe1), and the nominal die still trims to code 58. The output common mode of the 30 mismatch samples of `trim_range` at code 0 lies within -7.6 to 7.4 mV at tt and -10.1 to 5.6 mV at ff_cold, so mismatch now sets most of the spread.
