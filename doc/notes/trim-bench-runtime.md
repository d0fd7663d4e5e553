# Run time of the trim bench

With the trim core extracted and the latch's preamplifier in place, one run of the `trim` bench took about 25 minutes at tt. `signoff sim signoff/abetrim.toml trim --corner tt` ran its 8 samples at once in 27 min and 207 CPU minutes (commit aa14211), so the 32 runs of trimmed_offset alone would have kept the 8 cores of CI busy for about 100 minutes. Nearly all of it was the search deck, which held the whole macro for 12.5 us: 100 clocks of power-up, the 112-clock search, and a unity-gain fixture on OTA1 after the clock stopped.

## Where the time went

The search deck of sample 1 at tt was cut to 1 us and run with parts changed, one thread a run, five or six runs at a time. The counts are exact, and the times are a guide only, because the runs shared the machine.

| Search deck, first 1 us | Iterations | Time points | Analysis time (s) |
|---|---|---|---|
| As it was | 23,427 | 4,621 | 78 to 91 |
| KLU solver | 23,153 | 4,592 | 66.5 |
| OTA2 left out, sc2 kept with its summing nodes and outputs held | 22,368 | 4,418 | 68.7 |
| Both | 22,746 | 4,480 | 62.6 |
| Integrator 2 left out altogether, KLU | 22,087 | 4,377 | 55.2 |
| Trim logic replaced by resistors (diagnostic only) | 23,366 | 4,571 | 75.3 |
| chgtol at the kit's default of 1e-14 | 39,237 | 9,636 | 135.7 |
| reltol 2e-3 | 17,887 | 3,341 | 80.9 |

Over 3 us, the schematic trim core in place of the extracted one took 215 s against 274 s. The extraction gives each finger its own device, so the core holds 196 transistors against 99 in the schematic, and the macro about 520 in all. Every Newton iteration costs about 3 ms, almost all of it in device evaluation, and the edges of the clock generator set the number of time points (about 230 a clock). A larger maximum step (5 ns) saved 7 % of the points and 2 % of the time.

The option bypass=1 saved another 18 % of the time. It also moved the operating point of `ota1_loop` at tt, whose output common mode error grew from under 20 mV to 26 mV, so it is not used.

## What was changed

- The search deck now holds integrator 2 as its load only: the `sc2` leaf on OTA1's outputs, the clocks and the DAC lines, with OTA2's summing nodes and outputs held at common mode. Trim mode holds OTA1's summing nodes at vcmi, so integrator 2 reaches the search only through Cg into held nodes.
- The residual at 27 C and 1.8 V is read in the deck of the trim core and bias (`trim_hold`) with the found code, at the tester's conditions, as the offset at the corner already was. In the run before the change, the search deck's own fixture and the trim core deck agreed within 3.4 uV on all 8 samples at tt. The search deck now stops once the tester has read the code.
- trim_en rises 30 clocks after `en` instead of the production procedure's 100. Start-up takes 0.97 us at tt, and trim mode shorts OTA1's outputs at every step. At ff_cold integrator 1 ends 27 mV from its common mode (design note OTA1 output common mode), so the start-up argument holds there only as far as the shorts reset OTA1's outputs. No bench simulates the full 100 clocks.
- Every simulation of the macro configuration uses the KLU solver (`[spice] options`).

## Result

`signoff sim signoff/abetrim.toml trim --corner tt -j 4` on commit 52586df took 19 min 53 s in two waves of four, 76.5 CPU minutes, so 9.6 minutes a run (search 8.8 minutes, each trim core deck 14 s, the latch deck 54 s). All 8 samples found the same code as before the change (51, 45, 74, 69, 70, 77, 73 and 83), and their offsets agree to the 0.1 uV that the log prints.

## The modulator bench

The `modulator` bench had the same cost. Each of its two decks ran the production procedure with the whole macro, 100 clocks of power-up, the search and then its DC input, 25.2 us in all. At tt, with the extracted core and the loaded machine, it did not finish within its 30 minutes (commit 52586df). The bench now runs the search deck of the `trim` bench once, at 27 C and 1.8 V as on the tester, and then starts its two DC decks at once. Each of them powers up with the found code on the static pins and trim_en low, as the macro does in use, and records 20 clocks after `en` (32 settling clocks and 256 averaged clocks). A DC deck is 15.6 us of simulated time.
