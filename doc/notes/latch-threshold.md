# Latch threshold and the preamplifier

The latch leaf now holds a preamplifier between the input multiplexer and the StrongARM core. The preamplifier is an nfet_01v8 pair (24/1 um, four fingers) with res_high_po loads of 60 kOhm (0.35 by 60 um) and a res_high_po tail of 0.35 by 10 um. Its outputs drive the StrongARM input pair, which keeps its 12/0.5 um devices, so the StrongARM offset is divided by the preamplifier gain. The multiplexer, the equal inverters, the NOR set-reset latch and the output buffers are unchanged, and so are the ports.

The loop centres OTA2's output on the latch threshold, and the resonator carries Cg/Cs1 = 0.026 of it to the input. The trim budget in the architecture allows 0.1 mV there, so the threshold must stay within about 4 mV for every mismatch sample at every corner.

## What limited the threshold

The StrongARM input pair alone gives a threshold sigma of about 2.2 mV (the kit's matching constant of 3.36 mV um for nfet_01v8 with its geometry factors, at 6 um2 a device). The eight samples had a standard deviation of 4.5 mV at tt and 11.2 mV at ss_cold, so the latch pair, the PMOS loads and the dynamics of the core added at least as much again, most of all at -40 C.

Part of that was kickback through the multiplexer. Before the change, the trim path and the normal path of the same sample disagreed by up to 7.5 mV at tt and 23.5 mV at ss_cold, and in sample 1 at ss_cold the trim path threshold lay outside the 32 mV ramp. The two paths differ only in their transmission gates, which carry no DC current, so the difference must come from the charge that the core kicks back through gates of unequal resistance.

## The fix

The preamplifier's pair sets the threshold (pair sigma near 1.0 mV at 24 um2), and the core's own offset reaches the input divided by a gain of 10.5 or more. The core now sees a common mode of 1.1 to 1.25 V, so it decides faster than before, and its kickback no longer reaches the multiplexer. The tail is a resistor because the tail node sits at only 0.17 V at ss_cold, which leaves no room for a current source. The loads are resistors, whose mismatch (0.45 % each) adds only about 0.25 mV at the input.

The preamplifier figures below come from a scratch deck, not kept in the project, that sweeps the input of the leaf and runs an AC analysis at 1 MHz (schematic, nominal die, strobe low, both inputs at VDD/2). The latch before the change presented 26 fF at inp2 at tt.

| Corner | Gain | Output common mode (V) | Tail node (V) | Input capacitance at inp2 (fF) |
|---|---|---|---|---|
| tt | 12.3 | 1.14 | 0.24 | 143 |
| ss_cold | 10.5 | 1.25 | 0.17 | 137 |
| ss_hot | 10.6 | 1.09 | 0.22 | 135 |
| ff_cold | 14.0 | 1.21 | 0.24 | 153 |

## Results

The figures come from the schematic, from the `latch_threshold` testbench run with 8 mismatch samples at each corner. The rows before the change were run on the latch of commit dd2687e and those after it on commit d99a08f, both with the testbench of commit 8df4904. Each threshold is the mean of an up ramp and a down ramp of 0.5 mV a clock over +-32 mV, so it is resolved to 0.25 mV. The trim path uses 2 mV steps.

| Corner | Latch | Thresholds of samples 1 to 8 (mV) | Trim path (mV) | Strobe delay (ns) |
|---|---|---|---|---|
| tt | before | 2.50, 5.00, 0.00, -7.50, -4.50, -3.00, 3.00, -5.00 | -10 to 10 | 1.46 to 1.57 |
| tt | after | 0.50, -1.50, 0.50, -0.50, 1.00, 1.25, 0.25, -0.50 | -2 to 2 | 1.03 to 1.15 |
| ss_cold | before | 8.00, 12.00, 1.50, -19.00, -17.50, -1.00, 3.50, -5.00 | -20 to beyond 31 | 2.22 to 3.33 |
| ss_cold | after | 0.50, -1.75, 0.50, -0.25, 1.25, 1.00, 0.00, -0.50 | -2 to 2 | 1.19 to 1.30 |
| ss_hot | before | 3.50, 6.50, 0.50, -10.50, -7.50, -2.50, 3.00, -5.00 | -12 to 16 | 1.93 to 2.05 |
| ss_hot | after | 0.50, -1.75, 0.50, -0.25, 1.00, 1.25, 0.25, -0.50 | -2 to 2 | 1.34 to 1.51 |
| ff_cold | before | 1.50, 3.00, -0.50, -5.50, -1.50, -3.00, 2.50, -5.00 | -8 to 6 | 1.03 to 1.46 |
| ff_cold | after | 0.75, -1.50, 0.50, -0.50, 1.00, 1.50, 0.00, -0.50 | -2 to 2 | 0.77 to 0.87 |

After the change the eight thresholds have a standard deviation of 0.9 to 1.0 mV at every corner, which is the preamplifier pair's. Every hysteresis figure is 0 or 0.25 mV, one step of one ramp (before the change all were 0). The latch draws 25.5 uA from vdd at tt while it strobes at 20 MHz (17.9 uA at ss_cold, 21.7 uA at ss_hot, 30.2 uA at ff_cold), of which the preamplifier takes about 22 uA at tt. Before the change it drew 3.5 uA.

The preamplifier recovers from overload in time. In a second scratch deck with the nominal die at each of the four corners, a differential input of 0.8 V followed by 1 mV of the other sign, each step 24.5 ns before the strobe, was decided correctly. At ss_cold the input node is still 0.5 mV from its final value at the strobe, and the preamplifier lags by about as much again, so a full-scale step leaves roughly 1 mV of memory in the next decision. That is a linear term of about 0.1 % of the previous input, not an offset.

## Running the testbench

The `latch_threshold` testbench is not listed in `signoff/abetrim.toml`. To run it, copy that file under `build/`, add a `[[bench]]` for `benches/latch_threshold.sp` and stretch rows on `latch_threshold.latch_threshold_mv` (samples = 8, min -4, max 4) and `latch_threshold.strobe_delay_ns` (samples = 8, max 10), then run, for each corner:

```
signoff sim build/abetrim-latch.toml latch_threshold --corner ss_cold -j 2 --out build/signoff/latch-ss_cold
```

The testbench prints `latch_threshold_mv`, `latch_hysteresis_mv`, `trim_threshold_mv`, `latch_idd_ua` and `strobe_delay_ns`. The delay is taken at 1 mV beyond the threshold that the ramps found, in both directions, and the worse one is printed. Because the threshold is known to 0.25 mV, the overdrive lies between 0.75 and 1.25 mV. A threshold outside the ramp, of either path, ends the run with an error line.

## Open points

- The `trim` bench still reads the latch threshold in the whole macro, and trimmed_offset has not been run again with this latch. Its mismatch samples draw different values for the latch devices than the latch alone does.
- Each latch input now loads OTA2 with about 140 fF, while `ota2_loop` stands in for the latch with 5 fF. A scratch copy of `ota2_loop` with the latch leaf in place of the two capacitors gave a phase margin of 90.0 degrees and a UGF of 120 MHz at ss_cold, against 85.3 degrees and 130 MHz with them. `ota2_loop` itself is unchanged, and no other corner was run.
- The preamplifier draws its current while `en` is low, since the leaf has no enable port.
