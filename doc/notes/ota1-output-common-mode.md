# OTA1 output common mode at hot, low-resistance corners

OTA1's switched-capacitor CMFB charges its sense capacitors (`csp`, `csn`) to vcm - vbn in phase c1 and places them between each output and the sink gate (`cmfb`) in phase c2. The output common mode therefore settles above vcm by about as much as `cmfb` must sit above vbn for the four NMOS sinks to carry what the folding nodes need. vbn comes from the replica diode in the `bias` leaf, which carries a fixed share of the constant-gm core's current. The folding nodes need half the tail current plus one top source, less what the trim mirror draws. The mirror current comes from the ladder, which is fed from the 10 uA reference current, while the tail and the top sources follow the constant-gm core. The mirror's share of the folding-node current, and with it the sink current that vbn must set, therefore changes with process, resistor corner and temperature.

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

None yet, because no change inside one leaf meets the 20 mV at every crossing.

- Resizing the sinks or the replica only moves the spread of about 33 mV in `cmfb`. Centred, it still leaves about 24 mV either way at the output of the extracted core, and vbn also biases OTA2, which does not need the change.
- Shorter sense-node wiring or larger sense capacitors in the drawn core would bring the extracted error toward the schematic's, which is still 20.06 mV at ff_hot_lv.
- A replica that tracks the sink current needs a bias for OTA1 alone, whose diode current is the constant-gm share less a copy of the mirror current taken from the reference (about 1.2 uA at the replica's scale). That adds a port to `bias` and `trimcore` and changes the macro level and the benches that hold them. Feeding the ladder from the constant-gm core instead would change the trim range and its drift, which design review finding 10 settled.

Until one of these is made, the misses are listed in the Corner crossings guide, and the OTA1 rows get no value at ff_cold in `signoff/abetrim.toml`.
