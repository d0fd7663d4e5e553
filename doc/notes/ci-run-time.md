# CI run time

## Failure

`.ci/run` takes 105 to 108 minutes on the 8 cores of CI against the 30 minutes aimed at, and single runs take longer than the 25 minutes aimed at. The `modulator` bench takes 39 to 61 minutes a corner and `model_dc` 28 minutes. The figures come from the CI run of commit 4999c22 (108 minutes in its rehearsal on a clean clone). CI took 105 minutes for commit f121422, and the rehearsal of commit f684036 took 97 minutes.

## Cause

The work is set by the rows, and every row is judged on transistors. The rows need 37 runs of the trim search over 7.25 us (32 for trimmed_offset, one in each `modulator` run and one in `model_dc`), 13 decks of the whole macro over 15.6 us (two a corner in `modulator`, five in `model_dc`), 4 start-up transients of 6.5 us, and 4 OTA1 loop runs with six 6 us transients each.

The whole-macro decks of the CI run of 4999c22, from their own `rusage` lines:

| Decks | Newton iterations | Time points | Analysis time (s) |
|---|---|---|---|
| `modulator`, tt, ss_cold, ss_hot (6 decks) | 354,624 to 391,202 | 69,285 to 76,257 | 1,905 to 2,080 |
| `modulator`, ff_cold (2 decks) | 678,067 and 683,401 | 86,478 and 86,679 | 3,211 and 3,247 |
| `model_dc`, tt (5 decks) | 389,083 to 392,192 | 76,028 to 76,487 | 1,130 to 1,161 |

The tt decks of the two benches hold the same number of iterations, but `model_dc`'s ran at 2.95 ms an iteration, with five decks on the machine at the end of the run, and `modulator`'s at 5.3 ms, with every core busy. The machine's throughput saturates: six copies of one deck at once gave 3.8 times the throughput of one alone (README, CI time). So the wall time follows the total work. The 13 decks alone hold 5.6 million iterations. At the best rate seen, five decks at 2.95 ms, that is 1.7 iterations a millisecond for the machine, or 55 minutes before any search deck runs. The 30 minutes cannot be met with these benches on this machine. A single 15.6 us deck at tt takes 19 minutes at the best rate and 34 minutes on a loaded machine, so the 25 minutes for one run holds only on an idle machine, and never for a `modulator` run, which adds its search deck (6 to 8 minutes).

The 15.6 us are fixed by the measurement: power-up and 20 clocks after `en`, 32 clocks to settle and the 256-clock triangular average of the architecture's `modulator` bench. The clock generator's edges set about 230 time points a clock, and each Newton iteration of the macro (about 520 transistors with the extracted trim core) costs about 3 ms on an idle machine, almost all of it in device evaluation.

## What was tried

| Attempt | Effect | Record |
|---|---|---|
| Search deck cut from 12.5 us to 7.25 us (trim_en 30 clocks after `en`, stop once the tester has read the code), integrator 2 held as a load only, KLU solver | one `trim` run from about 25 minutes to 8 to 15 minutes | design note Run time of the trim bench |
| `modulator` in two decks side by side, one for each input, instead of one transient through both | each transient from 39.7 us to 25.2 us, then to 15.6 us once the search had a deck of its own; the ff_cold run took 48 minutes before the split and 24.5 minutes after it on a lightly loaded machine, and 61 minutes in the CI run of 4999c22 | design note Run time at ff_cold |
| Phase drivers of the clock generator sized to their measured loads | fewer iterations at ff_cold; ff_cold still needs 1.8 times those of tt | design note Run time at ff_cold |
| OTA2 loop bench with its latch on a wire load and the decision lines held | `ota2_loop` from over 30 minutes to 1 to 3 minutes a corner | design note OTA2 loop testbench run time |
| Simulator settings on a 2.5 us modulator deck: trtol=15 and a 5 ns maximum step under 2 %; itl4=40, vntol=1e-5, abstol=1e-10 and method=gear slower; reltol=2e-3 14 % faster, and bypass=1 18 % faster on the search deck, both at a cost in accuracy (bypass moved `ota1_loop`'s output common mode from under 20 mV to 26 mV) | none taken | README, CI time; design note Run time of the trim bench |

None of these brings the total work under what 8 cores do in 30 minutes, and none keeps a `modulator` run under 25 minutes.

## Fix

None found that keeps every row on transistors at every corner. The row ci-time in `signoff/pending` holds the CI time open with its figure.
