# Trim core layout

The trim core (`ota1`, `trim_ladder` and `trim_mirror`, joined as in the `trimcore` level) is drawn by `layout/trimcore.tcl` in Magic, and `make layout` writes it to `build/layout/trimcore.gds`. Every transistor and capacitor is one of the kit's Magic device generators, placed in rows. Sizes, lengths and finger counts are read from the variables at the top of the script, so a resized leaf needs only those lines changed. LVS then tells you whether they still agree with the schematic.

![Trim core layout](../trimcore_layout.png)

## Floorplan

The rows are listed from the bottom of the cell.

| Row | Devices | Tap ring |
|---|---|---|
| 1 | Ladder: 40 section devices and 6 tail devices | n-tap in an n-well, vdd |
| 2 | Mirror A, the four folding sinks, mirror B | a p-tap ring (vss) around each of the three |
| 3 | Input pair | n-tap in its own n-well, tail |
| 4 | NMOS cascodes, CMFB switches, the reset device and every NMOS inverter | p-tap, vss |
| 5 | PMOS CMFB switches and inverters | n-tap in an n-well, vdd |
| 6 | Ladder source, PMOS cascodes, the two top sources, tail | n-tap in an n-well, vdd |
| 7 | MIM capacitors (loads, CMFB sense, CMFB switched) | none |

The rows are stacked so that the nets they share are short: the ladder outputs run from row 1 to the mirrors in row 2, the folding nodes join rows 2 to 4, and the outputs rows 4 to 7.

Matched devices share one diffusion. Each side is split into two-finger groups placed A B B A A B B A between shared source strips, with a shorted dummy finger at each end. The input pair, the folding sinks and the top sources are drawn this way. Each mirror pair (diode and output) is drawn the same way with its fingers halved, so that it is common-centroid too. Mirror A sits left of the sinks and mirror B right of them, each in its own guard ring. The ladder is one row of equal unit devices in section order, the two tail legs are interleaved at its right end, and a dummy unit tied to vdd closes each end. The LVS of signoff drops the dummies, whose terminals are all shorted.

## Wiring

Source and drain strips are taken up and gates down on metal 2, one stub for each strip and finger. Each stub ends on a metal 3 track of its net in the channel between two rows. A net that has tracks in more than one channel, and every port, gets a vertical metal 4 trunk at the left edge, where its port label sits. The tracks of the differential nets (trimp and trimn, outa and outb, outp and outn, inp and inn, topn and topp, and the CMFB nets) get equal spans, so that both sides of the folding nodes see the same wire. The result is regular and easy to check, but its wires are long, so the extracted wiring capacitance is far above the 5 fF to 8 fF that the schematic level estimates (see the results).

## Sign-off

`signoff/trimcore.toml` is the configuration of kind analog for the drawn core. It checks DRC in the kit's KLayout deck and Magic's full rules, runs netgen LVS against `build/netlist/trimcore.spice` (the three leaf netlists and the `trimcore` level without its estimated wire loads, written by `make`), and simulates the row `core_trim_range` on the extracted netlist. Its bench `benches/core_range.sp` is the trim range fixture of the macro configuration with the `bias` leaf included by the deck, so the bias stays a schematic.

The planted fault `tests/faults/layout_mirror_crossed.patch` draws the output fingers of mirror A onto trimn, which the schematic-level benches cannot see and LVS must catch.

The macro configuration `signoff/abetrim.toml` lists `trimcore` in `[library] cells` in place of `ota1`, `trim_ladder` and `trim_mirror`, with a `[[cell]]` entry that names its layout and `parasitics = "c"`, so every bench that holds the core simulates its extraction. The estimated wire loads of the `trimcore` level are gone. `ota1_loop` reads the tail's source-drain voltage from nodes (`tail_vsd_v`), since the extracted netlist renumbers its devices and a device probe no longer reaches the tail. The schematic fault mirror_outputs_swapped was replaced by `ladder_bias_decimal`, which edits the `bias` leaf that stays a schematic, because trim_range no longer sees a change to the mirror schematic.

## Results

`signoff run signoff/trimcore.toml -j 2` on commit 6b4ee0f ends SIGNOFF PASS: no DRC error in the KLayout deck or in Magic's full rules, a unique netgen match, and the planted layout fault caught by LVS. The core measures 129.2 by 191.3 um (24714 um2) and carries 1816 fF of extracted wiring capacitance. The folding nodes carry 76.3 fF (trimp) and 79.5 fF (trimn), and the outputs 116.9 fF (outp) and 110.9 fF (outn), counting coupling to every other net. Antenna and density rules are not run.

The rows below come from the extracted layout, with the bias leaf as a schematic. The trim range of the core alone is the row of `signoff/trimcore.toml`. The OTA1 rows come from `signoff sim`, on the layout of the same commit, of a copy of `signoff/abetrim.toml` with the changes given above, and of a copy of `ota1_loop` without its device probe, one corner each. The schematic figures from the Results section of the project overview are given for comparison.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| core_trim_range (mV) | at least 18 | 30.54 | 27.02 | 32.16 | 27.20 |
| ota1_ugf (MHz) | at least 100 | 157.2 | 196.4 | 132.7 | 197.9 |
| ota1_pm (deg) | at least 60 | 85.4 | 82.8 | 85.2 | 85.1 |
| ota1_ugf_shift (%) | at most 5 | 0.76 | 0.83 | 0.76 | 0.71 |
| ota1_pm_shift (%) | at most 5 | 0.17 | 0.28 | 0.19 | 0.18 |
| ota1_cm_pm (deg) | at least 45 | 80.6 | 80.3 | 79.2 | 82.7 |
| ota1_ugf (MHz), schematic | at least 100 | 183.3 | 220.6 | 151.1 | 237.9 |

The extracted wiring takes 11 to 17 % off the unity-gain frequency, mostly through the output and folding-node tracks, and leaves the phase margin within 2 degrees of the schematic. With the same copy of the configuration, `trim_range` gave 30.54 mV at tt, and the stretch row untrimmed_sigma gave 3.42 mV over its 30 mismatch samples, above its 3 mV (schematic 2.62 mV). The same run on the previous row order, whose devices and nets were the same, gave 2.64 mV. The extracted netlist numbers its devices by position, so each row order hands the fixed-seed mismatch draws to other devices, and a 30-sample sigma moves by about 13 % from one draw to the next. The goal range_sigmas still holds (27.02 / 3.42 = 7.9 against 6), but untrimmed_sigma on the extracted core should be read from more samples before the drawn core replaces the schematics. The modulator, trim and startup benches were not run on the extracted core. The deck that signoff writes for the modulator was checked to hold the extracted core in place of the trimcore level that the macro level includes.

With the constant-gm bias and the ladder source of 15/1 um (three fingers), the extracted core gives core_trim_range of 23.66 mV at tt, 27.87 mV at ss_cold, 27.29 mV at ss_hot and 19.67 mV at ff_cold (`signoff sim signoff/trimcore.toml trim_range` on commit 0e6ce28). In the macro configuration, `ota1_loop` on the extracted core gives 168.3 MHz and 85.9 degrees at tt and 133.2 MHz and 87.6 degrees at ss_hot (CI run of commit ac4a25c). At ff_cold it prints no figure, because OTA1's output common mode settles 29.4 mV above vcm (design note OTA1 output common mode).

## Failures met while drawing

- The generators draw a poly contact at both ends of each finger. The unused top contacts of the short devices (L = 0.15 um and 0.35 um) have too little metal 1 (met1.6, 53 places). The script now widens every top contact to 0.26 by 0.32 um.
- With 0.8 um between capacitors, the MIM top plate of one capacitor was within 1.34 um of the bottom plate of the next (capm.11). Capacitors are now 2 um apart.
- `ota1_loop` reads the tail's saturation voltage from the device (`@m.xcore.xota.xmtail...[vdsat]`). The extracted netlist renumbers its devices, so that probe is invalid and the bench gives no figure on the drawn core. A copy of the bench that prints the tail's source-drain voltage instead runs, so the bench needs that change (or a node-only headroom figure) before the macro configuration can use the drawn core.
