# Latch threshold and the preamplifier

The latch leaf holds a preamplifier between the input multiplexer and the StrongARM core. The preamplifier is an nfet_01v8 pair (24/1 um, four fingers) with res_high_po loads of 60 kOhm (0.35 by 60 um) and a res_high_po tail of 0.35 by 9.9 um, which returns to vss through an nfet switch driven by `en`. Its outputs drive the StrongARM input pair, which keeps its 12/0.5 um devices, so the StrongARM offset is divided by the preamplifier gain. The multiplexer, the equal inverters and the output buffers are unchanged. The leaf has one port more than before, `en`, placed ahead of `vdd` and `vss`, and the NOR that drives qb takes the inverse of `en` as a third input (see Power-down below).

The loop centres OTA2's output on the latch threshold, and the resonator carries Cg/Cs1 = 0.026 of it to the input. The trim budget in the architecture allows 0.1 mV there, so the threshold must stay within about 4 mV for every mismatch sample at every corner.

## What limited the threshold

The StrongARM input pair alone gives a threshold sigma of about 2.2 mV (the kit's matching constant of 3.36 mV um for nfet_01v8 with its geometry factors, at 6 um2 a device). The eight samples had a standard deviation of 4.5 mV at tt and 11.2 mV at ss_cold, so the latch pair, the PMOS loads and the dynamics of the core added at least as much again, most of all at -40 C.

Part of that was kickback through the multiplexer. Before the change, the trim path and the normal path of the same sample disagreed by up to 7.5 mV at tt and 23.5 mV at ss_cold, and in sample 1 at ss_cold the trim path threshold lay outside the 32 mV ramp. The two paths differ only in their transmission gates, which carry no DC current, so the difference must come from the charge that the core kicks back through gates of unequal resistance.

## The fix

The preamplifier's pair sets the threshold (pair sigma near 1.0 mV at 24 um2), and the core's own offset reaches the input divided by a gain of 10.5 or more. The core now sees a common mode of 1.09 to 1.25 V, so it decides faster than before, and its kickback no longer reaches the multiplexer. The tail is a resistor because the tail node sits at only 0.17 V at ss_cold, which leaves no room for a current source. The loads are resistors, whose mismatch (0.45 % each) adds only about 0.25 mV at the input.

The preamplifier figures below come from the test case `tests/cases/latch_preamp.sp` on commit c216c40 (schematic, nominal die, `en` high, strobe low, both inputs at VDD/2 through 3 kOhm with 0.5 pF, AC at 1 MHz with the inputs driven in antiphase as OTA2 drives them). It was run with `signoff sim build/abetrim-latch.toml latch_preamp --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/signoff/latchen-preamp`, from the scratch configuration of Running the testbench with a `[[bench]]` for the test case added. The tail node is the common source of the pair, above the resistor and its switch.

| Corner | Gain | Output common mode (V) | Tail node (V) | Drop on the switch (mV) | Input capacitance at inp2 (fF) |
|---|---|---|---|---|---|
| tt | 12.26 | 1.142 | 0.237 | 2.4 | 209 |
| ss_cold | 10.53 | 1.249 | 0.166 | 1.5 | 197 |
| ss_hot | 10.57 | 1.089 | 0.224 | 2.6 | 193 |
| ff_cold | 14.01 | 1.211 | 0.245 | 2.1 | 229 |

The same deck, run on the leaf of commit aa14211 (a 10 um tail resistor straight to vss), gave the same gain to within 0.2 % and the same output common mode to within 1.3 mV at each corner. On the latch without a preamplifier (commit dd2687e) it gave 26 fF at inp2 at tt. The table replaces one from an earlier deck that was not kept, whose input capacitance (143 fF at tt) was taken with a drive that is not recorded.

## Results

The figures come from the schematic, from the `latch_threshold` testbench run with 8 mismatch samples at each corner. The rows before the change were run on the latch of commit dd2687e with the testbench of commit 8df4904. The rows after it were run on commit 0182e0a, which has the enable switch, with `signoff sim build/abetrim-latch.toml latch_threshold --corner CORNER -j 2 --out build/signoff/latchen-threshold-CORNER`. Each threshold is the mean of an up ramp and a down ramp of 0.5 mV a clock over +-32 mV, so it is resolved to 0.25 mV. The trim path uses 2 mV steps.

| Corner | Latch | Thresholds of samples 1 to 8 (mV) | Trim path (mV) | Strobe delay (ns) |
|---|---|---|---|---|
| tt | before | 2.50, 5.00, 0.00, -7.50, -4.50, -3.00, 3.00, -5.00 | -10 to 10 | 1.46 to 1.57 |
| tt | after | 0.50, -1.50, 0.50, -0.50, 1.00, 1.25, 0.25, -0.50 | -2 to 2 | 1.04 to 1.15 |
| ss_cold | before | 8.00, 12.00, 1.50, -19.00, -17.50, -1.00, 3.50, -5.00 | -20 to beyond 31 | 2.22 to 3.33 |
| ss_cold | after | 0.50, -1.75, 0.50, -0.25, 1.25, 1.00, 0.00, -0.50 | -2 to 2 | 1.21 to 1.33 |
| ss_hot | before | 3.50, 6.50, 0.50, -10.50, -7.50, -2.50, 3.00, -5.00 | -12 to 16 | 1.93 to 2.05 |
| ss_hot | after | 0.50, -1.75, 0.50, -0.25, 1.00, 1.25, 0.25, -0.50 | -2 to 2 | 1.36 to 1.52 |
| ff_cold | before | 1.50, 3.00, -0.50, -5.50, -1.50, -3.00, 2.50, -5.00 | -8 to 6 | 1.03 to 1.46 |
| ff_cold | after | 0.75, -1.50, 0.50, -0.50, 1.00, 1.50, 0.00, -0.50 | -2 to 2 | 0.78 to 0.88 |

After the change the eight thresholds have a standard deviation of 0.9 to 1.0 mV at every corner, which is the preamplifier pair's. Every hysteresis figure is 0 or 0.25 mV, one step of one ramp (before the change all were 0). The latch draws 25.3 to 25.6 uA from vdd at tt while it strobes at 20 MHz (17.8 to 18.0 uA at ss_cold, 21.5 to 21.8 uA at ss_hot, 30.0 to 30.3 uA at ff_cold), of which the preamplifier takes 21.7 uA at tt. Before the change it drew 3.5 uA. With `en` low it draws 1.5 to 1.9 nA at tt, 0.05 nA at ss_cold, 3.9 to 5.0 nA at ss_hot and 0.33 to 0.41 nA at ff_cold (`latch_off_ua`).

The leaf of commit aa14211, which had the preamplifier but no enable switch, was run with the testbench of that commit in the same way. It gave the same thresholds, trim path thresholds and hysteresis on every sample at all four corners, so the new devices, placed last in the netlist, leave the mismatch draws of the preamplifier and the core as they were. Its strobe delays were 0.004 to 0.031 ns shorter, and its supply current while strobing was within 0.04 uA of the figures above.

`ota2_loop` holds the latch leaf on OTA2's outputs. At tt on commit 0182e0a (`signoff sim signoff/abetrim.toml ota2_loop --corner tt -j 2 --out build/signoff/latchen-ota2_loop-tt`) it gives a phase margin of 90.56 degrees, a UGF of 95.9 MHz, a common-mode phase margin of 80.8 degrees and a tail headroom of 0.468 V, within 0.01 MHz and 0.01 degrees of the figures with the leaf of commit aa14211.

The preamplifier recovers from overload in time. In a second scratch deck with the nominal die at each of the four corners, a differential input of 0.8 V followed by 1 mV of the other sign, each step 24.5 ns before the strobe, was decided correctly. At ss_cold the input node is still 0.5 mV from its final value at the strobe, and the preamplifier lags by about as much again, so a full-scale step leaves roughly 1 mV of memory in the next decision. That is a linear term of about 0.1 % of the previous input, not an offset.

## Power-down

While `en` is low, the switch under the tail resistor (nfet_01v8, 8/0.15 um in two fingers) is open, so the preamplifier carries no current and its loads pull both of its outputs to vdd. The clock generator holds the strobe low while `en` is low, so the core stays precharged with both inputs high. The qb NOR of the set-reset latch takes `enb` from a small inverter as its third input, so dec (and with it `bs`) is held high and decb low. Every gate and every output then sits at a rail, and no two gates drive one node. Only the common sources of the two input pairs are left to the leakage of their devices, at 0.55 to 0.71 V for the preamplifier and 1.24 to 1.44 V for the core over the four corners. The core's did so before whenever the strobe was low. When `en` rises, dec stays high until the core makes its first decision.

The switch is about 110 ohm at ss_cold with the full gate drive, which is 0.9 % of the tail resistance and 1.5 mV of the 0.17 V tail node. It is 1.0 to 1.2 % at the other corners. The tail resistor was shortened from 10 to 9.9 um to make up for it, so the tail current, the gain and the common mode stay as they were (see the preamplifier table).

The switch figures and the node voltages come from the preamplifier test case (commit c216c40), and the currents with `en` low from the threshold runs in Results. The design note Latch power-down records why the leaf needed the reset of its set-reset latch as well.

## Running the testbench

The `latch_threshold` testbench is not listed in `signoff/abetrim.toml`. To run it, copy that file under `build/`, add a `[[bench]]` for `benches/latch_threshold.sp` and stretch rows on `latch_threshold.latch_threshold_mv` (samples = 8, min -4, max 4) and `latch_threshold.strobe_delay_ns` (samples = 8, max 10), then run, for each corner:

```
signoff sim build/abetrim-latch.toml latch_threshold --corner ss_cold -j 2 --out build/signoff/latch-ss_cold
```

The preamplifier test case runs in the same way once a `[[bench]]` for `tests/cases/latch_preamp.sp` (named `latch_preamp`) is added to the copy. It needs no rows and prints its figures for the nominal die.

The testbench holds `en` low for the first 15 ns, before the first strobe, and then raises it. It prints `latch_threshold_mv`, `latch_hysteresis_mv`, `trim_threshold_mv`, `latch_idd_ua`, `latch_off_ua` and `strobe_delay_ns`. The current with `en` low is averaged from 2 to 13 ns. The delay is taken at 1 mV beyond the threshold that the ramps found, in both directions, and the worse one is printed. Because the threshold is known to 0.25 mV, the overdrive lies between 0.75 and 1.25 mV. A threshold outside the ramp, of either path, ends the run with an error line.

## Open points

- The `trim` bench still reads the latch threshold in the whole macro, and trimmed_offset has not been run again with this latch. Its mismatch samples draw different values for the latch devices than the latch alone does.
