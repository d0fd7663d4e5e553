# Abetrim datasheet

Abetrim is a second-order switched-capacitor delta-sigma modulator hard macro on SKY130 (sky130A, 1.8 V devices). It samples at 20 MS/s with an oversampling ratio of 32, so its band is 312.5 kHz, and it is meant as the baseband ADC of one I or Q channel of a zero-IF receiver. The offset of the first integrator's OTA is trimmed on the chip. A successive-approximation search sets a 7-bit radix-1.77 current-steering ladder in 112 clocks, and you then hold the code on static pins.

## Block diagram

```
            +-------------------- DAC (rails) <---------------------+---------------+
            v                                                      |               |
vinp/vinn -> sc1 -> ota1 (trimmed) -> sc2 -> ota2 ----+---> mux -> latch -> SR ----+--> bs
            ^  ^      ^     ^                         |      ^
            |  +------|-----|------ Cg (resonator) ---+      | mode: the latch reads ota1
            |     trim_mirror <- trim_ladder <- code, section 8
 vcmi (summing nodes, trim short)        vcm (inputs, outputs, CMFB, latch)

clk -> clockgen (p1, p1d, p2, p2d, CMFB phases, strobe)      iref -> bias (constant-gm core, ladder bias, vcm, vcmi)
clk, decision, trim_en, trim_code -> trim_search -> code, section 8, short, trim_result, trim_done
```

The loop is a Boser-Wooley structure with delaying integrators (a1 = b1 = 0.125, a2 = 0.5, b2 = 0.125) and a resonator branch Cg/Ci1 = 0.0064 from the second integrator into the first. Cs1 is 0.5 pF and Ci1 4 pF. Both integrators are scaled to half the swing of the unscaled loop with the same NTF, because OTA1's gain falls steeply beyond about 0.25 V a side (design note OTA1 gain against output swing), so at -6 dBFS integrator 1 stays within about 0.3 V a side of its common mode. The DAC references are the analog rails, so full scale (FS) is a differential input of +-VDD.

![Trim core layout](trimcore_layout.png)

The trim core (OTA1, the ladder and both mirrors) is drawn in Magic and measures 129.2 by 191.3 um. The other blocks are schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | Analog supply 1.71 to 1.89 V, and ground |
| `dvdd` | supply | Supply of the logic and the clock generator, same range |
| `vinp`, `vinn` | input | Differential input, common mode VDD/2, full scale +-VDD differential |
| `clk` | input | 20 MHz clock |
| `iref` | input | 10 uA reference current, sunk by the macro. Every figure assumes exactly 10 uA, constant over temperature and supply. It sets the ladder current, so the trim range and the correction of a held code scale with it |
| `en` | input | High to run. Low powers down the bias and the latch's preamplifier, resets every CMFB and integrator node and holds `bs` high |
| `rst_n` | input | Logic reset, active low |
| `trim_en` | input | High selects trim mode |
| `trim_code[6:0]` | input | Static trim code, used while `trim_en` is low |
| `bs` | output | Bitstream, one bit a clock, valid at the falling edge of `clk` |
| `trim_result[6:0]` | output | Code found by the search |
| `trim_done` | output | High once the search has finished, until `trim_en` falls |

## Electrical characteristics

Conditions: the corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.71 V, high resistors and capacitors), ss_hot (85 C, 1.71 V, high) and ff_cold (-40 C, 1.89 V, low). In every testbench `iref` is an ideal 10 uA source, constant over temperature and supply, beside a 10 Mohm resistor from vdd or a 100 Mohm resistor to ground. The view says where a figure comes from. The trim core is always its extracted layout (capacitance only), and every other block is its schematic with junction areas and estimated wire loads. Mismatch figures are the worst of the samples named. Each run is listed under the table.

| Parameter | Condition | Min | Typ | Max | Limit | View | Run |
|---|---|---|---|---|---|---|---|
| DC error at +-0.25 FS, 256-clock triangular average | all four corners, code found by the search at 27 C and 1.8 V | 0.170 % FS (ss_cold) | 0.194 % FS | 0.218 % FS (ss_hot) | at most 1 % FS | transistors | 2 |
| Supply current, vdd and dvdd | tt, converting | | 1.989 mA | | at most 3.3 mA | transistors | 2 |
| Latch current with `en` low | tt, 8 samples | 1.5 nA | | 1.9 nA | | schematic | 1 |
| OTA1 unity-gain frequency with its integrator load | all four corners, codes 0, 64, 127 | 144.0 MHz (ss_hot) | 180.8 MHz | 238.6 MHz (ff_cold) | at least 100 MHz | extracted | 2 |
| OTA1 phase margin | all four corners | 84.1 deg (ff_cold) | 85.6 deg | 87.5 deg (ss_hot) | at least 60 deg | extracted | 2 |
| OTA1 UGF change from mid code to an end code | all four corners | | 0.37 % | 1.47 % (ss_cold) | at most 5 % | extracted | 2 |
| OTA1 phase margin change | all four corners | | 0.16 % | 0.27 % (ss_cold) | at most 5 % | extracted | 2 |
| OTA1 CMFB phase margin | all four corners | 81.7 deg (ss_cold) | 84.5 deg | | at least 45 deg | extracted | 2 |
| OTA2 phase margin, latch as load | all four corners | 90.6 deg (ff_cold) | 91.1 deg | 91.9 deg (ss_hot) | at least 60 deg | schematic | 2 |
| OTA2 CMFB phase margin | all four corners | 79.7 deg (ss_cold) | 80.7 deg | 81.8 deg (ff_cold) | at least 45 deg | schematic | 2 |
| Trim range, lesser direction | all four corners | 19.70 mV (ff_cold) | 23.69 mV | 27.87 mV (ss_cold) | at least 18 mV | extracted | 2 |
| Untrimmed offset sigma | 30 samples at tt | | 2.48 mV | | at most 3 mV (stretch) | extracted | 2 |
| Trimmed input offset, code found at 27 C and 1.8 V | 8 samples at each corner | | 0.487 mV (tt) | 0.654 mV (ss_cold) | at most 1 mV | transistors | 2 |
| Trimmed input offset, 30-sample record | 30 samples at each corner | | 0.156 mV mean (tt) | 0.619 mV (ss_hot) | at most 1 mV | transistors | 3 |
| Latch threshold | 30 samples at each corner | -1.75 mV | | 3.5 mV (ss_hot) | | schematic | 3 |
| Strobe to `bs` | 30 samples at each corner | 0.772 ns (ff_cold) | | 1.521 ns (ss_hot) | | schematic | 3 |
| Start-up, `en` to both integrators within 20 mV of common mode | all four corners | 0.768 us (ff_cold) | 0.813 us | 0.874 us (ss_cold) | at most 5 us | transistors | 2 |
| Model SNDR at -6 dBFS, 16384 clocks, with thermal and latch noise, OTAs on their measured curves | ss_hot | | 58.21 dB | | at least 54 dB (57 dB stretch) | model | 2 |
| Model SNDR without thermal or latch noise | ss_hot | | 58.97 dB | | | model | 2 |
| Model SNDR with noise, each OTA its DC gain alone | ss_hot | | 58.41 dB | | | model | 2 |
| Input-referred thermal noise per clock, differential | ss_hot | | 231.5 uV rms | | | .noise estimate | 2 |
| Latch noise per decision, at its inputs | ss_hot | | 266.6 uV rms | | | .noise estimate | 2 |
| Model DC agreement with the transistors, -0.5 to +0.5 FS | tt, code 68 | | 0.036 % FS (-0.5 FS) | | at most 0.5 % FS | model and transistors | 2 |
| Transistor SNDR at -6 dBFS, bin 17 of 4096 clocks, no noise in transient | ss_hot, code 58 | | 58.70 dB | | | transistors | 4 |
| Third and second harmonic, same record | ss_hot | | -76.3 dBc, -76.5 dBc | | | transistors | 4 |
| Transistor SNDR, same tone | tt, code 68 | | 47.96 dB | | | transistors | 4 |
| Model SNDR of the same tone, linear OTAs, no noise, 16 records | tt, ss_hot | | 59.56 dB (tt), 59.49 dB (ss_hot) | | | model | 4 |

1. The `latch_threshold` testbench on the latch alone, commit 0182e0a (design note Latch power-down).
2. The CI run of commit 20a093b (`.ci/run` on a clean clone). The model's parameters come from decks of the extracted trim core and the other schematics at the row's corner, with OTA1 held at code 64 at ss_hot and at the searched code 68 in `model_dc`. Each OTA's summing-node error follows the static transfer that a DC sweep of its loop testbench measures. The thermal noise is kT/C of Cs1 and OTA1's integrated output noise, and the latch noise the preamplifier's output noise with the StrongARM core's share, all taken back to their inputs (guide Latch noise in the model).
3. `make trim-record` (`doc/trim_record.md`), outside CI, with `TRIM_RECORD_CORNERS=tt,ss_hot` on commit 3803eb8 and `TRIM_RECORD_CORNERS=ss_cold,ff_cold` on commit 3b29925, whose circuits and trim bench are the same, before both integrators were scaled by one half. The worst samples read 0.371 mV at tt, 0.486 mV at ss_cold, 0.619 mV at ss_hot and 0.368 mV at ff_cold, and the mean magnitudes are 0.156, 0.215, 0.220 and 0.168 mV.

4. `make tone-record` on commit f96f023 (record Tone record). The standard deviation of the 16 linear records is 0.93 dB at tt and 1.01 dB at ss_hot. At tt, `bs` rose once at a falling clock edge, so the DAC took the wrong sign for one integrating phase and the in-band floor rose by about 11 dB (design note Latch output at the falling clock edge). `signoff/pending` keeps the tt record open.

Every row of the specification is met in run 2. `signoff/pending` lists the work that is still open.

## Curves

Trimmed input offset of each mismatch sample at each corner, with the code found at 27 C and 1.8 V (run 2). `make plots TRIM_RUNS="..."` draws it from the spec folders of trim runs (`scripts/plot_trim.tcl`, gnuplot).

![Trimmed offset](plots/trimmed_offset.png)

The same for 30 mismatch samples at each corner (run 3), drawn from the trim record (`make plots TRIM_RECORD=doc/trim_record.md`, the default).

![Trimmed offset, 30 samples](plots/trim_record.png)

Output spectrum of the model at ss_hot with a -6 dBFS tone, thermal and latch noise included (run 2). `make plots MODEL_RUN=...` draws it from the model bench's run folder (`scripts/plot_spectrum.tcl`).

![Model spectrum](plots/model_spectrum.png)

Output spectra of the transistors at ss_hot and tt, and of the linear, noiseless model at tt, with a -6 dBFS tone at bin 17 of 4096 clocks (run 4). The tt spectrum shows the floor raised by the one wrong DAC charge. `make tone-record` draws them with `scripts/plot_spectrum.tcl`.

![Transistor spectrum at ss_hot](plots/tone_transistors_ss_hot.png)

![Transistor spectrum at tt](plots/tone_transistors_tt.png)

![Linear model spectrum at tt](plots/tone_model_tt.png)

DC transfer of the transistors and the model at tt, as the bitstream average less the input (run 2). The slope is the gain error of the loop, which the model follows. `make plots MODEL_DC_RUN=...` draws it from the bench's run folder (`scripts/plot_dc.tcl`).

![DC transfer](plots/dc_transfer.png)

OTA1's differential loop gain at tt with code 64 in the integrating phase (phase 2), with the trim core as its schematic and as its extracted layout (capacitance only). The bias and integrator 1's switches and capacitors are schematics in both views. The dotted lines mark each view's unity-gain frequency, and the labels give the phase margin there. These agree with the bench's own figures for this configuration (212.6 MHz and 96.0 deg on the schematic, 181.5 MHz and 93.8 deg extracted). The worst phase margin over codes and phases is in phase 1, which the table gives. The extracted view comes from run 2, and the schematic from `signoff sim signoff/abetrim.toml ota1_loop --corner tt --schematic -j 1` on commit 20a093b. `make plots LOOP_SCHEMATIC_RUN=... LOOP_EXTRACTED_RUN=...` draws it from the two run folders (`scripts/plot_loop.tcl`).

![OTA1 loop gain](plots/ota1_loop_gain.png)

Trial code on the ladder during the trim search at tt on the nominal die, at 27 C and 1.8 V, in clocks from the rise of `trim_en`. The view is the extracted trim core with every other block as its schematic. Each step of 16 clocks tries one bit, most significant first, and the search ends on code 68, which the tester reads on `trim_result`. The search is that of the `modulator` bench at tt in run 2 (its `search` folder). `make plots SEARCH_RUN=...` draws it from a folder holding the search deck's log and `search_code.txt` (`scripts/plot_search.tcl`).

![Trim search](plots/trim_search.png)

## Production trim

1. Power up with `en` and `rst_n` high and `trim_en` low, and run the clock for 100 clocks.
2. Raise `trim_en` on a falling edge of `clk`.
3. Read `trim_result` at the 113th rising edge after `trim_en` rose, with `trim_en` still high. `trim_done` is high then.
4. Drive the result on `trim_code` and release `trim_en` on a falling edge.

Trim at 27 C and 1.8 V. In the trim bench, the code found there held the offset within 0.66 mV for 8 mismatch samples at each of the four corners (run 2), and within 0.62 mV for 30 samples at each corner on the design before the integrators were scaled (run 3). A step of the search is 16 clocks: the outputs of OTA1 are shorted during its first clock, and the latch reads them on the rising edge of its 16th. Where the residual at a step lies within about 0.05 mV of zero at OTA1's input, the latch can take that decision either way, and the result moves by one step of the ladder (in the record Truncation tolerance comparison, made before the integrators were scaled, sample 2 at tt read 0.437 mV with one decision and 0.173 mV with the other). In use, keep the code on `trim_code` from power-up with `trim_en` low.
