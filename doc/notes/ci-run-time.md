# CI run time

## Failure

`.ci/run` took 97 to 108 minutes on the 8 cores of CI against the 30 minutes aimed at, and single runs took longer than the 25 minutes aimed at (CI of commit f121422 and the rehearsals of commits 4999c22 and f684036). The `modulator` bench took 39 to 61 minutes a corner and `model_dc` 28 minutes.

## Cause

Two causes lay outside the circuits.

Every deck that holds the co-simulated trim logic ran with a truncation tolerance of 1. ngspice cuts trtol from its default of 7 to 1 for the whole circuit as soon as a deck holds an XSPICE device, and it overrides an `.option trtol=` the same way, which is why the trtol tried earlier changed nothing. The logic sits in d_cosim with its bridges, so `modulator.sp`, `trim_search.sp` and `startup.sp` were affected, and they carry almost all of the work.

| `modulator` deck at tt, +0.25 FS | Newton iterations | Time points | Analysis time (s) |
|---|---|---|---|
| trtol 1 | 391,202 | 76,229 | 800 |
| xtrtol=7 | 150,575 | 28,259 | 254 |

The figures come from the decks' own `rusage` lines in the comparison runs of the record Truncation tolerance comparison, with about ten runs on the 8 cores.

The OTA loop fixtures settled their switched-capacitor CMFB with six clocked transients of 6 us, one for each phase and code, before holding the gate for `.op` and `.ac`. `ota1_loop` took 13 to 19 minutes a corner in CI, and the model bench's OTA1 deck took as long inside `model` and `model_dc` (design note OTA loop testbench operating point).

## What was tried

| Attempt | Effect | Record |
|---|---|---|
| Search deck cut from 12.5 us to 7.25 us, integrator 2 held as a load only, KLU solver | one `trim` run from about 25 minutes to 8 to 15 minutes | design note Run time of the trim bench |
| `modulator` in two decks side by side, one for each input | each transient from 39.7 us to 15.6 us | design note Run time at ff_cold |
| Phase drivers of the clock generator sized to their measured loads | fewer iterations at ff_cold | design note Run time at ff_cold |
| OTA2 loop bench with its latch on a wire load and the decision lines held | `ota2_loop` from over 30 minutes to 1 to 3 minutes a corner | design note OTA2 loop testbench run time |
| Simulator settings on a 2.5 us modulator deck: trtol=15, a 5 ns maximum step, itl4=40, vntol=1e-5, abstol=1e-10, method=gear, reltol=2e-3 and bypass=1 | none taken, the trtol having no effect under XSPICE | README, CI time; design note Run time of the trim bench |
| `set xtrtol=7` in the control block of every deck that holds the logic | 2.6 times fewer iterations in each whole-macro deck, the same figures within the comparison's bounds | record Truncation tolerance comparison |
| OTA loop fixtures with the operating point set by an ideal CMFB at DC and one 40-clock run | `ota1_loop` from 13 to 19 minutes to about 30 s a corner, the OTA1 rows within 0.06 % | design note OTA loop testbench operating point |

## Fix

The three decks set `xtrtol=7` in their control blocks, unless the run's `.spiceinit` sets its own, and the OTA loop fixtures take their operating point from the circuit. The command benches share one deck runner (`scripts/decks.tcl`). CI now takes 24 minutes on 8 cores (`.ci/run` on a clean clone of commit ccb3ce5, 1453 s for `make test`), and the longest single run is `modulator` at ff_cold with 21.3 minutes. That run is now the critical path. Its decks take 701,824 Newton iterations for 50,623 time points, almost 14 an accepted point, against 150,575 iterations and 28,259 points at tt, so the Newton failures of the kit's ff nfet model at -40 C (design note Clock generator run time at ff_rc_high) cost more there than the time step does.

## Truncation tolerance comparison

`make trtol-compare` runs every deck that holds the logic once as the decks set it and once with `set xtrtol=1` in signoff's `.spiceinit` (`sweeps/trtol1.toml`), and writes the record Truncation tolerance comparison. It runs `trim` on four mismatch samples at each of the four corners, `modulator`, `startup` and `model_dc` on the nominal die at tt and ss_cold, and `ota1_loop` at 27 C and 1.8 V for OTA1's open-loop gain, through which OTA1's differential output at each of the seven strobes of a search is referred to its input. The search runs at 27 C and 1.8 V, so the searches at ss_cold and ss_hot are the same simulation.

Every one of the 20 searches compared meets the test of the design review (third round, row 17). The worst difference at a strobe is 0.011 mV at OTA1's input (ff_cold, sample 1, strobe 2). The largest differences come at strobes where OTA1's output lies 300 to 800 mV from zero (0.82 mV there at most, tt sample 1, strobe 2). There the small-signal gain of the operating point overstates the gain, so the figure at OTA1's input is an estimate, while the decision at such a strobe is not in doubt. At every strobe compared with less than 60 mV at OTA1's output, the two settings differ by at most 0.093 mV at the output (ff_cold sample 4, strobe 3), 0.0014 mV at the input. Seventeen searches end on the same code both ways. Three part where the latch took another decision on the same OTA1 output.

| Die | Step in which the codes part | OTA1 output there, xtrtol 7 and trtol 1 (mV) | At OTA1's input (mV) | Codes |
|---|---|---|---|---|
| tt, sample 2 | 5 | 1.834 and 1.817 | 0.015 | 60 and 59 |
| tt, nominal (`modulator` and `model_dc`) | 1 | 5.797 and 5.797 | 0.047 | 69 and 58 |

A run of the nominal die's search deck cut to 2.45 us shows why. Before trim_en rises, the modulator converts for 30 clocks, and its bitstream differs between the two settings as any two runs of the loop do. In trim mode the latch then reads OTA1's outputs at every clock. With 2 to 6 mV there, its decision is not set by that output alone. With xtrtol=7 it changed at 2.2, 4.7 and 5.3 mV, and with trtol 1 it stayed high from 1.68 us on at about 5.5 mV. OTA1's output at the first strobe agrees to 0.5 uV, so the codes part on the latch, at a residual of 0.047 mV at OTA1's input. The runs were copies of the `trim` bench's search deck run with ngspice directly under signoff's `.spiceinit`, with the latch output saved. The test accepts both cases, so `trim` keeps xtrtol=7.

Every bench figure moved by less than a tenth of its margin. The largest shares are 0.088 for `modulator` at tt (dc_error_pct 0.375 against 0.315 % FS, with codes 69 and 58) and 0.081 for `model_dc` at ss_cold (agreement_pct 0.085 against 0.048 % FS).

The nominal die's code at tt moves from 58 to 69 with xtrtol=7, so the figures of CI at tt move with it (dc_tracking 0.375 % FS, model_agreement 0.315 % FS). Sample 2 at tt moves from code 59 to 60, so trimmed_offset at tt reads 0.437 mV in CI where it read 0.226 mV before. Both moves are one decision taken the other way on a residual below 0.05 mV at OTA1's input, which the test of row 17 accepts.
