# Abetrim

Abetrim is a second-order switched-capacitor delta-sigma modulator hard macro on SKY130 (sky130A, 1.8 V devices). It is the baseband ADC of one I or Q channel of a zero-IF receiver and runs at 20 MS/s with an oversampling ratio of 32, so its band is 312.5 kHz. The offset of the first integrator's OTA is trimmed on silicon. A 7-bit radix-1.77 M3M ladder of equal triode PMOS devices steers its current between two NMOS mirrors that draw from the folding nodes of the OTA's input pair, and a successive-approximation search on the chip sets the code in 112 clocks.

```
            +-------------------- DAC (rails) <---------------------+---------------+
            v                                                      |               |
vinp/vinn -> sc1 -> ota1 (trimmed) -> sc2 -> ota2 ----+---> mux -> latch -> SR ----+--> bs
            ^  ^      ^     ^                         |      ^
            |  +------|-----|------ Cg (resonator) ---+      | mode: the latch reads ota1
            |     trim_mirror <- trim_ladder <- code, section 8
 vcmi (summing nodes, trim short)        vcm (inputs, outputs, CMFB, latch)

clk -> clockgen (p1, p1d, p2, p2d, CMFB phases, strobe)      iref -> bias (vbp, vbn, cascodes, vcm, vcmi)
clk, decision, trim_en, trim_code -> trim_search -> code, section 8, short, trim_result, trim_done
```

The trim core is drawn in Magic (`make layout`, 129.2 by 191.3 um). From the bottom, the rows are the ladder, the mirrors with the folding sinks, the input pair, the NMOS cascodes and CMFB switches, the PMOS switches, the top sources and the MIM capacitors. `make layout-plot` draws the picture below from the GDS.

![Trim core layout](doc/trimcore_layout.png)

## Results

The figures below come from the schematics, simulated with junction areas and estimated wire loads. They were printed by `signoff run signoff/abetrim.toml` in the CI run of commit a150d3e on a clean clone, which ended SIGNOFF OPEN. Every row that is not met is listed in `signoff/pending` with its reason. The trim core is now drawn and signed off on its own in `signoff/trimcore.toml`, and its extracted figures are in the design note Trim core layout, section Results.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_typical (% FS) | at most 1 | 0.303 | | | | met |
| dc_tracking (% FS) | at most 1 | 0.303 | 0.230 | 0.472 | 0.218 | met |
| supply_current (mA) | at most 3.3 | 1.672 | | | | met |
| ota1_ugf (MHz) | at least 100 | 183.3 | 220.6 | 151.1 | 237.9 | met |
| ota1_pm (deg) | at least 60 | 85.7 | 84.5 | 85.9 | 84.9 | met |
| ota1_ugf_shift (%) | at most 5 | 0.76 | 0.85 | 0.76 | 0.76 | met |
| ota1_pm_shift (%) | at most 5 | 0.10 | 0.13 | 0.10 | 0.10 | met |
| ota1_cm_pm (deg) | at least 45 | 80.0 | 77.6 | 78.3 | 81.9 | met |
| ota2_pm (deg) | at least 60 | 87.2 | 85.3 | 87.4 | 86.2 | met |
| ota2_cm_pm (deg) | at least 45 | 75.9 | 76.8 | 75.8 | 77.1 | met |
| trim_range (mV) | at least 18 | 31.2 | 27.7 | 33.1 | 27.7 | met |
| untrimmed_sigma (mV, 30 samples) | at most 3 | 2.62 | | | | met |
| trimmed_offset (mV, worst of 8 samples) | at most 1 | 0.46 | 1.33 | 0.48 | 1.34 | not met at ss_cold and ff_cold |
| startup (us) | at most 5 | 0.78 | 0.79 | 0.79 | 0.75 | met |
| model_sndr, model_sndr_stretch, model_agreement | | | | | | not built |

The goal range_sigmas (trim range over untrimmed sigma, at least 6) is 10.57. The trim logic passed its Icarus bench with 0 failures in 4621 cases and no unknown output after reset, and the stock OpenROAD flow on sky130hd routed it with no violation, a worst setup slack of 12.053 ns and a worst hold slack of 0.219 ns. On the nominal die at tt the search sets code 58, and the converter draws 1.67 mA from vdd and dvdd together.

The trimmed offset misses in mismatch sample 7, which needs code 40. Its code is found at 27 C, and at -40 C OTA1's offset with that code grows to 0.73 mV (ss) and 1.16 mV (ff), because the ladder current does not track gm1 of the input pair. At ss_cold the latch threshold of that sample (-21.9 mV) adds 0.57 mV through the resonator.

## Using it

You need a machine with the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module (for the layout plot), Tcl with tcllib, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf schematics, compiles the trim logic for ngspice and runs the whole modulator at the typical corner |
| `make layout` | Draws the trim core in Magic into `build/layout/trimcore.gds` (part of `make build`); `make layout-plot` renews its picture in `doc/` |
| `make test` | Builds, runs the unit tests and the logic bench, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | Runs each block's shortest testbench at the four crossings of the corner ranges, outside CI (see the guide Corner crossings) |

CI (`.ci/run`) installs what it needs and calls `make test`. In the CI run of commit a150d3e, `make test` took 3626 s on 8 cores, far longer than the 30 minutes aimed at. Its longest run was the modulator bench at ff_cold (48 minutes), where the clock generator's phase drivers needed several times more Newton iterations at -40 C than at 27 C, and the eight cores stayed busy for the first 50 minutes of the run, so the sum of the runs bounds the wall time as much as that one run does.

The phase drivers have since been sized to their loads, which halves the clock generator's iterations at ff_cold, and the modulator bench now runs its two DC inputs as two decks at once. The wall times below are single runs of `signoff sim -j 2` on the schematic, on a machine shared with other jobs. A whole `make test` has not been timed since.

| Bench | Cores a run | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `modulator` | 2 | 14.7 min | | 24.6 min |
| `ota1_loop` | 1 | 2.8 min | 3.0 min | 3.0 min |
| `ota2_loop` | 1 | 0.8 min | 0.8 min | 0.9 min |

The modulator run at ff_cold is close to the 25 minutes that a single run may take. The loop benches became slower with the switch network as their load (at tt, ota1_loop took 1.4 min and ota2_loop 0.2 min before).

## Testbenches

Each transient starts with `en` low and runs the production sequence of the macro through real source impedances and edges.

| Bench | What it runs | Rows |
|---|---|---|
| `modulator` | The search deck of `trim` at 27 C and 1.8 V, then two decks at the corner that run at the same time, one at -0.25 FS and one at +0.25 FS. Each powers up with the found code on the static pins and records 20 clocks after `en`, with 32 clocks to settle and a 256-clock triangular average of the bitstream. The error is the worse of the two and the supply current their mean | function_typical, dc_tracking, supply_current |
| `ota1_loop`, `ota2_loop` | The OTA with the `sc1` and `sc2` leaves on its summing nodes and outputs (OTA2 also with the `latch` leaf), with the integrator phases parked through 500 ohm in one phase configuration at a time. A clocked transient settles the CMFB and summing nodes, then .ac breaks the loop (OTA1 at codes 0, 64 and 127) | ota1 and ota2 rows |
| `trim_range` | Trim core and bias in a unity-gain fixture at codes 0 and 127 | trim_range, untrimmed_sigma |
| `trim` | Five decks of one mismatch sample. The search deck runs the production search at 27 C and 1.8 V, with trim_en 30 clocks after `en`, and holds integrator 2 as its load only (the `sc2` leaf, OTA2 left out). Decks of the trim core and bias then hold the found code on the static pins and read OTA1's offset in a unity-gain fixture, at 27 C and 1.8 V (the residual) and at the corner. The `latch_threshold` deck reads the latch alone at the corner, and a small AC deck measures Cg/Cs1 from the capacitors of `sc1` in the simulated netlist. The figure is OTA1's offset times 1 + Cg/Cs1, less Cg/Cs1 times the latch threshold | trimmed_offset |
| `startup` | `en` rises with every CMFB capacitor uncharged | startup |
| `latch_threshold` | The latch alone through real source impedances, with an up and down ramp of its input on each path and a 1 mV decision either side of the threshold, after a first stretch with `en` low. The `trim` bench runs it at each corner and sample, and the crossings configuration lists it as a bench | none of its own (prints latch_threshold_mv, latch_hysteresis_mv, trim_threshold_mv, latch_idd_ua, latch_off_ua, strobe_delay_ns) |
| `logic` | Icarus bench of the trim search with forced wrong decisions, and a reset test | logic_bench, logic_reset |
| `flow` | Stock OpenROAD flow on sky130hd at slow and fast corners with 5 % derate | logic_routed, logic_setup_slack, logic_hold_slack |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one block a file, and `gen/`, the Tcl scripts that typed them out (`make schematics` writes them again) |
| `layout/` | `trimcore.tcl`, the Magic script that draws the trim core (`make layout` writes it to `build/layout/`) |
| `spice/` | Hand-written levels: `trimcore`, `integrator1`, `integrator2`, the macro `abetrim`, and the co-simulation wrapper of the logic |
| `rtl/` | `trim_search.sv`, the trim search |
| `benches/` | ngspice testbenches, run by `signoff` |
| `scripts/` | Measurement code (the bitstream's triangular average, the trim bench figures) |
| `tests/` | Unit tests, the logic testbench, test cases and planted faults |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |

## Macro ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | Analog supply 1.71 to 1.89 V, and ground |
| `dvdd` | supply | Supply of the logic and the clock generator, same range |
| `vinp`, `vinn` | input | Differential input, common mode VDD/2, full scale +-VDD differential |
| `clk` | input | 20 MHz clock |
| `iref` | input | 10 uA reference current, sunk by the macro |
| `en` | input | High to run; low powers the bias and the latch preamplifier down, resets every CMFB and integrator node and holds `bs` high |
| `rst_n` | input | Logic reset, active low |
| `trim_en` | input | High selects trim mode |
| `trim_code[6:0]` (`tc1` to `tc7`) | input | Static trim code, used while `trim_en` is low |
| `bs` | output | Bitstream, one bit a clock, valid at the falling edge of `clk` |
| `trim_result[6:0]` (`r1` to `r7`) | output | Code found by the search |
| `trim_done` (`done`) | output | High once the search has finished, until `trim_en` falls |

## Production trim

Power up with `en` high for 100 clocks, raise `trim_en` on a falling edge of `clk`, and read `trim_result` at the 113th rising edge after it, with `trim_en` still high. Then drive the result on `trim_code` and release `trim_en` on a falling edge. The code is found at 27 C and 1.8 V and is then held on the static pins in use.
