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

The trim core is simulated from its extracted layout (capacitance only) and every other block from its schematic, with junction areas and estimated wire loads. The figures come from one whole `.ci/run` on a clean clone of commit 20a093b with an empty HOME (the CI run below), on 8 cores. Every row is met in that run, and `signoff/pending` lists the work that is still open.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| function_typical, dc_tracking (% FS) | at most 1 | 0.194 | 0.170 | 0.218 | 0.182 | CI |
| supply_current (mA) | at most 3.3 | 1.989 | | | | CI |
| ota1_ugf (MHz) | at least 100 | 180.8 | 171.2 | 144.0 | 238.6 | CI |
| ota1_pm (deg) | at least 60 | 85.6 | 87.5 | 87.5 | 84.1 | CI |
| ota1_ugf_shift (%) | at most 5 | 0.37 | 1.47 | 0.58 | 0.23 | CI |
| ota1_pm_shift (%) | at most 5 | 0.16 | 0.27 | 0.12 | 0.15 | CI |
| ota1_cm_pm (deg) | at least 45 | 84.5 | 81.7 | 83.4 | 86.0 | CI |
| ota2_pm (deg) | at least 60 | 91.10 | 90.99 | 91.90 | 90.61 | CI |
| ota2_cm_pm (deg) | at least 45 | 80.68 | 79.68 | 79.97 | 81.84 | CI |
| trim_range (mV) | at least 18 | 23.69 | 27.87 | 27.30 | 19.70 | CI |
| untrimmed_sigma (mV, 30 samples, stretch) | at most 3 | 2.48 | | | | CI |
| trimmed_offset (mV, worst of 8 samples) | at most 1 | 0.487 | 0.654 | 0.603 | 0.338 | CI |
| startup (us) | at most 5 | 0.813 | 0.874 | 0.845 | 0.768 | CI |
| model_sndr, model_sndr_stretch (dB, model) | at least 54, stretch 57 | | | 58.21 | | CI, 1 |
| model_agreement (% FS, model against transistors) | at most 0.5 | 0.036 | | | | CI, 1 |

1. The model's parameters come from decks of the extracted trim core and the other schematics at the row's corner, and its noise from .noise estimates: 231.5 uV rms a clock at the input (kT/C of Cs1 and OTA1) and 266.6 uV rms a decision at the latch (guide Latch noise in the model). Each OTA's summing-node error follows the static transfer that a DC sweep of its loop testbench measures, whose incremental gain at ss_hot is 92.2 at zero output and 20.5 at 0.5 V differential for OTA1. Without either noise term the model gives 58.97 dB at ss_hot, and with each OTA's DC gain alone in place of its curve 58.41 dB (`sndr_linear_db`). `model_dc` holds code 68, which the search finds on the nominal die at tt, and its figure with the DC gains alone is 0.073 % FS.

Both integrators are scaled to half the swing of the loop as first planned, with the same NTF, because OTA1's gain falls steeply beyond about 0.25 V a side (design note OTA1 gain against output swing). The goal range_sigmas (trim range over untrimmed sigma, at least 6) is 19.70 / 2.484 = 7.93. All four planted faults were caught, and `signoff run` ended SIGNOFF PASS for both `signoff/abetrim.toml` and `signoff/trimcore.toml`. `.ci/run` exited 0 after 29 minutes. The nominal die trims to code 68 at tt and to code 58 at the other three corners.

Outside CI, `make tone-record` converted a -6 dBFS tone at bin 17 of 4096 clocks on the whole macro at tt and ss_hot on commit f96f023 (`doc/tone_record.md`). At ss_hot the transistors gave 58.70 dB SNDR with the third harmonic at -76.3 dBc, within the 59.49 +- 1.01 dB of 16 linear, noiseless model records. At tt they gave 47.96 dB, because the latch's output rose once at a falling clock edge and the DAC took the wrong sign for one phase (design note Latch output at the falling clock edge), so the tt record is open in `signoff/pending`. The record's run with trtol 1 has not been made.

The following records were made on the design before the integrators were scaled. `make trim-record` ran the trim bench on 30 mismatch samples at each of the four corners with trtol 1 (commit 3803eb8 for tt and ss_hot, 3b29925 for ss_cold and ff_cold), and all 120 samples met the 1 mV. The worst read 0.371 mV at tt, 0.486 mV at ss_cold, 0.619 mV at ss_hot and 0.368 mV at ff_cold (`doc/trim_record.md`). `make trtol-compare` compared xtrtol=7 with trtol 1 on every deck that holds the logic (record Truncation tolerance comparison, design note CI run time), and `make model-dc` wrote `doc/model_dc.md` on commit 057dc22. At the crossings of the corner ranges (guide Corner crossings, commits 5a50afc and d15d073), every row that the crossings run is met at all four, on the extracted trim core and, for OTA1's rows, on its schematic as well. The trim logic passed its Icarus bench around the real-number trim path with 0 failures in 4621 cases and no unknown output after reset.

## Using it

You need a machine with the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module (for the layout plot), Tcl with tcllib, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf schematics, compiles the trim logic for ngspice and runs the whole modulator at the typical corner |
| `make layout` | Draws the trim core in Magic into `build/layout/trimcore.gds` (part of `make build`); `make layout-plot` renews its picture in `doc/` |
| `make plots` | Draws the datasheet's plots with gnuplot from bench run folders: the trimmed offset (`TRIM_RUNS`) and its 30-sample record (`TRIM_RECORD`, `doc/trim_record.md` unless set), the model's spectrum (`MODEL_RUN`), the DC transfer of transistors and model (`MODEL_DC_RUN`), OTA1's loop gain on the schematic and the extracted core (`LOOP_SCHEMATIC_RUN`, `LOOP_EXTRACTED_RUN`) and the search's trial code (`SEARCH_RUN`) |
| `make test` | Builds, runs the unit tests and the logic bench, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make model-dc` | Runs `model_dc` at tt alone, as CI also does, and writes its record to `doc/model_dc.md` |
| `make trim-record` | Runs `trim` on 30 mismatch samples at the corners in `TRIM_RECORD_CORNERS` (all four unless set), outside CI, and writes every sample's figures to `doc/trim_record.md`, one section a corner; the sections of corners not run are kept |
| `make crossings` | Runs each block's shortest testbench at the four crossings of the corner ranges, outside CI (see the guide Corner crossings) |
| `make trtol-compare` | Runs every deck that holds the trim logic with xtrtol=7 and with trtol 1, outside CI, and writes the comparison to `doc/trtol_record.md` (`TRTOL_CORES`, 6 unless set) |
| `make tone-record` | Converts a -6 dBFS tone at bin 17 of 4096 clocks on the whole macro at tt and ss_hot, and once more at tt with trtol 1, beside 16 model records of each kind, outside CI, and writes `doc/tone_record.md` with the two spectra in `doc/plots/` (`tclsh scripts/tone_record.tcl --short` checks the same path with 512 clocks in minutes, `--reuse` rewrites the record from the runs there, and `--without-trtol1` leaves the trtol 1 run out and says so in the record) |

CI (`.ci/run`) installs what it needs and calls `make test`.

## CI time

`make test` took 29 minutes on 8 cores in the CI run of commit 20a093b (1746 s from the build to the pending list), with nothing else on the machine. Every deck that holds the trim logic sets xtrtol=7, which keeps SPICE's truncation tolerance where ngspice would cut it to 1 for the XSPICE devices, and the OTA loop testbenches take their operating point from the circuit and run 40 clocks in place of six 6 us transients (design notes CI run time and OTA loop testbench operating point). The decks of the whole macro still set the time. At ff_cold a `modulator` deck needs about 694,000 Newton iterations against 151,000 at tt, so that run ends last, about 26 minutes into CI. signoff starts the runs in the order of the rows, so `model_dc`, whose row comes last, starts once every trim run has started, about 22 minutes into CI, and ends 6.7 minutes later.

The times below come from the CI run of commit 20a093b. Each is the time from a run's deck to its log, so it includes any wait for a core.

| Bench | Cores a run | Time |
|---|---|---|
| `modulator` | 1, then 2 | 9.0 to 9.6 min at tt, ss_cold and ss_hot (the search, then the two decks), 25.3 min at ff_cold |
| `model_dc` | 1, then 5 | 6.7 min at tt |
| `ota1_loop` | 1 | 37 to 52 s |
| `ota2_loop` | 1 | 10 to 13 s |
| `trim` | 1 | 2.3 to 4.2 min a sample, 32 samples |
| `startup` | 1 | 1.8 to 2.3 min at tt, ss_cold and ss_hot, 7.1 min at ff_cold |
| `trim_range` | 1 | 12 to 43 s a run, 30 samples at tt and the nominal die at each corner |
| `model` | 1, then 7 | 75 s at ss_hot, and once more for its planted fault |
| `flow` | 1 | 1.8 min |

The run of commit ccb3ce5, before both integrators were scaled and before the model bench took the OTAs' curves, took 24 minutes. Before the truncation tolerance and loop testbench changes CI took 97 to 108 minutes (commits f121422, 4999c22 and f684036). The design note CI run time gives the iteration counts of the whole-macro decks with both settings and what was tried.

## Testbenches

Each transient starts with `en` low and runs the production sequence of the macro through real source impedances and edges.

| Bench | What it runs | Rows |
|---|---|---|
| `modulator` | The search deck of `trim` at 27 C and 1.8 V, then two decks at the corner that run at the same time, one at -0.25 FS and one at +0.25 FS. Each powers up with the found code on the static pins and records 20 clocks after `en`, with 32 clocks to settle and a 256-clock triangular average of the bitstream. The error is the worse of the two and the supply current their mean | function_typical, dc_tracking, supply_current |
| `ota1_loop`, `ota2_loop` | The OTA with the `sc1` and `sc2` leaves on its summing nodes and outputs (OTA2 also with the `latch` leaf), with the integrator phases parked through 500 ohm in one phase configuration at a time. An ideal CMFB at DC, which .ac cannot see, lets the circuit set the operating point. One run of 40 clocks from that point shows where the switched-capacitor CMFB settles, and the operating points move there. Then .ac breaks the loop (OTA1 at codes 0, 64 and 127) and prints the open-loop DC gain as well | ota1 and ota2 rows |
| `trim_range` | Trim core and bias in a unity-gain fixture at codes 0 and 127 | trim_range, untrimmed_sigma |
| `trim` | Five decks of one mismatch sample. The search deck runs the production search at 27 C and 1.8 V, with trim_en 30 clocks after `en`, and holds integrator 2 as its load only (the `sc2` leaf, OTA2 left out). Decks of the trim core and bias then hold the found code on the static pins and read OTA1's offset in a unity-gain fixture, at 27 C and 1.8 V (the residual) and at the corner. The `latch_threshold` deck reads the latch alone at the corner, and a small AC deck measures Cg/Cs1 from the capacitors of `sc1` in the simulated netlist. The figure is OTA1's offset times 1 + Cg/Cs1, less Cg/Cs1 times the latch threshold | trimmed_offset |
| `startup` | `en` rises with every CMFB capacitor uncharged | startup |
| `latch_threshold` | The latch alone through real source impedances, with an up and down ramp of its input on each path and a 1 mV decision either side of the threshold, after a first stretch with `en` low. The `trim` bench runs it at each corner and sample, and the crossings configuration lists it as a bench | none of its own (prints latch_threshold_mv, latch_hysteresis_mv, trim_threshold_mv, latch_idd_ua, latch_off_ua, strobe_delay_ns) |
| `model` | Short decks of the blocks at ss_hot give the real-number model its parameters: the capacitors of `sc1` and `sc2` from an AC deck of the simulated netlist, each OTA in its `ota1_loop` or `ota2_loop` fixture parked in the integrating phase (loop gain at 1 kHz, crossover, charge packets each way for slew and swing, and .noise of the output), the `latch_threshold` deck, a `latch_noise` deck (.noise of the latch leaf with its inputs at OTA2's output common mode and the strobe low, and the StrongARM core's share over its window before regeneration), OTA1's offset at code 64 from the trim core's deck, and each OTA's static transfer from a DC sweep of its loop fixture, in which a source in the DC return forces the differential output across its whole range. The model's summing-node errors follow those curves. It converts a -6 dBFS tone at bin 67 for 16384 clocks, once with the thermal and latch noise of the .noise estimates, once without either, and once with each OTA's DC gain alone in place of its curve (`sndr_linear_db`), and the SNDR comes from a Hann-windowed FFT in Tcl | model_sndr, model_sndr_stretch |
| `model_dc` | The search of `trim` on the nominal die at tt, then five modulator decks at -0.5, -0.25, 0, +0.25 and +0.5 FS that run at the same time with the found code on the static pins, the parameter decks of `model` at that code, and the model at the same inputs, on the OTAs' curves and once more with their DC gains alone (`agreement_linear_pct`). Both views take the 256-clock triangular average after 32 settling clocks | model_agreement |
| `tone` | Outside CI (`sweeps/tone.toml`). The search on the nominal die, then the whole macro converts a coherent tone with the found code on the static pins, and the model converts the same tone in 16 records of evenly spaced starting phase, linear and noiseless, on the OTAs' curves without noise, and on the curves with noise. SNDR, SNR and the second and third harmonics come from the same spectrum code as the model's row | none (`make tone-record`) |
| `logic` | Icarus bench of the trim search around the real-number trim path (OTA1 open loop with the ladder's section weights, and the latch in trim mode), with forced wrong decisions, and a reset test | logic_bench, logic_reset |
| `flow` | Stock OpenROAD flow on sky130hd at slow and fast corners with 5 % derate | logic_routed, logic_setup_slack, logic_hold_slack |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one block a file, drawn as circuits in xschem. Only the ladder's regular array is typed out by a script, `gen/trim_ladder.tcl` (`make schematics` writes it again) |
| `layout/` | `trimcore.tcl`, the Magic script that draws the trim core (`make layout` writes it to `build/layout/`) |
| `spice/` | Hand-written levels: `trimcore`, `integrator1`, `integrator2`, the macro `abetrim`, and the co-simulation wrapper of the logic |
| `rtl/` | `trim_search.sv`, the trim search |
| `model/` | `abetrim.sv`, the real-number model of the modulator, its testbench, which writes the bitstream of a coherent tone or a DC input, and `trim_path.sv`, OTA1 open loop with the ladder and the latch, which drives the trim search's Icarus bench |
| `benches/` | ngspice testbenches, run by `signoff` |
| `scripts/` | Measurement code (the bitstream's triangular average, the trim bench figures, the output spectrum and SNDR, the model's parameters, the curves read from bench output, the truncation tolerance comparison), the writer of the macro levels and the deck runner of the command benches, the record scripts and the plot scripts |
| `tests/` | Unit tests, the logic testbench, test cases and planted faults |
| `signoff/` | The configuration, the locked limits and the pending list |
| `sweeps/` | Configurations run outside CI: the crossings of the corner ranges and the benches with trtol 1 |
| `doc/` | Datasheet, design review table, trim budget, crossing table, the records that the record scripts write, and design notes |

## Macro ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | Analog supply 1.71 to 1.89 V, and ground |
| `dvdd` | supply | Supply of the logic and the clock generator, same range |
| `vinp`, `vinn` | input | Differential input, common mode VDD/2, full scale +-VDD differential |
| `clk` | input | 20 MHz clock |
| `iref` | input | 10 uA reference current, sunk by the macro. Every figure assumes exactly 10 uA, constant over temperature and supply. It sets the ladder current, so the trim range and the correction of a held code scale with it |
| `en` | input | High to run; low powers the bias and the latch preamplifier down, resets every CMFB and integrator node and holds `bs` high |
| `rst_n` | input | Logic reset, active low |
| `trim_en` | input | High selects trim mode |
| `trim_code[6:0]` (`tc1` to `tc7`) | input | Static trim code, used while `trim_en` is low |
| `bs` | output | Bitstream, one bit a clock, valid at the falling edge of `clk` |
| `trim_result[6:0]` (`r1` to `r7`) | output | Code found by the search |
| `trim_done` (`done`) | output | High once the search has finished, until `trim_en` falls |

## Production trim

Power up with `en` high for 100 clocks, raise `trim_en` on a falling edge of `clk`, and read `trim_result` at the 113th rising edge after it, with `trim_en` still high. Then drive the result on `trim_code` and release `trim_en` on a falling edge. The code is found at 27 C and 1.8 V and is then held on the static pins in use.
