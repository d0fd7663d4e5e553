# Run time at ff_cold

In the first full CI run the modulator bench at ff_cold was stopped by signoff after 30 minutes, the default limit of a run, so dc_tracking had no value there. The trim search took 18 minutes at ff_cold against 4 to 6 minutes at the other corners, and start-up 13 minutes against 5.

The clock generator alone shows the cause. Over 2 us it needs 125,000 Newton iterations for 9,100 time points at ff_cold, against 20,600 for 4,600 at tt. The same block at ff and 27 C needs 22,800, and at tt and -40 C 50,000, so the cost comes from the cold models, not from the faster edges or the higher supply. Waveforms show no oscillation. The options method=gear, trtol, xmu, vntol, abstol, gmin and rshunt changed the count by less than 10 %, and chgtol=1e-13 costs about 15 % here.

The trim bench has a limit of 60 minutes a run, so its ff_cold runs finish. The modulator bench had 120 minutes until it was split into two decks (see below), and now has the default limit of 30 minutes.

A second look with the clock generator alone over 2 us (ngspice 45, one thread) puts the cost in the four integrator-phase drivers, not in the non-overlap core. With estimated gate loads of 20 to 120 fF on its outputs the block needs 150,800 iterations at ff_cold against 21,000 at tt; without the phase drivers it needs 51,700 at ff_cold, and the non-overlap core alone 19,100 against 12,600 at tt. Two equal inverters of 8 um and 16 um in a chain need 2.2 times the iterations at -40 C that they need at 27 C, while one such inverter into a linear 20 fF load needs 1.1 times. Splitting the devices into fingers or into parallel instances changes little, so the cost is the cold model of a wide nfet driving another wide gate, not a width bin. Halving the output inverters of the drivers cuts the count to 100,300, and leaving out the p1b and p2b drivers, which load only their wire, to 121,100; neither brings ff_cold near tt, and neither is in the design. chgtol at the kit's default of 1e-14 cuts the unloaded block's count at ff_cold by 6 % and doubles it at tt.

## Phase drivers sized to their loads

The loads of the clock lines were measured on the leaves themselves. The deck clock_loads in tests/cases steps each line once with every other net of `sc1`, `sc2`, `latch` and the CMFB switches of both OTAs held at its rest level, and takes the charge drawn over the swing. The wire loads are those of the macro. One inverter of 1 um nfet and 2 um pfet has 3.8 fF of input, which is the unit used for sizing. `make clock-timing` runs both decks.

| Line | Leaf gates (fF, tt) | Wire (fF) | Output inverter before (nfet/pfet um) | After |
|---|---|---|---|---|
| p1 | 15.4 | 20 | 8/16 | 2.4/4.8 |
| p1b | 0 | 20 | 8/16 | 1.3/2.6 |
| p1d | 37.8 | 20 | 8/16 | 3.8/7.6 |
| p1db | 84.4 | 20 | 8/16 | 6.8/13.6 |
| p2 | 16.1 | 20 | 8/16 | 2.4/4.8 |
| p2b | 0 | 20 | 8/16 | 1.3/2.6 |
| p2d | 24.2 | 20 | 8/16 | 2.9/5.8 |
| p2db | 27.4 | 20 | 8/16 | 3.1/6.2 |
| c1, c2 | 4.1, 3.9 | 15 | 2.72/5.44 | 1.3/2.6 |
| c1b, c2b | 6.3 | 15 | 2.72/5.44 | 1.4/2.8 |
| strobe | 17.2 | 10 | 2/4 | unchanged |

Each output inverter now drives its load at a fan-out of about 4. The inverter before it is a quarter of its size, the first inverter of the true path and the gating NAND are near minimum, and the first complement inverter is a fifth of its output stage. The strobe chain already ran at a fan-out of about 3.6 and was left alone. Note that the latch's strobe input will grow with a larger latch, and the strobe chain must then be sized again.

The deck clockgen in tests/cases runs the clock generator alone for 2 us with these loads as capacitors, with the clock, enable and time step (1 ns) of the modulator bench, and reports the iterations of that run. The figures below are from `signoff sim` on the schematic, one thread a run, on a machine shared with other jobs, so the times are a guide only.

| Clock generator | Corner | Iterations | Time points | Analysis time (s) |
|---|---|---|---|---|
| Before (commit dd2687e) | tt | 20,029 | 4,307 | 5.2 to 7.4 |
| Before | ff_cold | 162,181 | 9,913 | 46 to 64 |
| Drivers sized, non-overlap capacitors unchanged | tt | 19,638 | 4,101 | 6.0 |
| Drivers sized, non-overlap capacitors unchanged | ff_cold | 95,054 | 7,164 | 24 to 31 |
| Drivers sized, non-overlap capacitors at 10 um | tt | 20,239 | 4,301 | 6.4 to 7.7 |
| Drivers sized, non-overlap capacitors at 10 um | ff_cold | 80,715 | 6,514 | 23 to 24 |

The ff_cold count halved, and the analysis time with it. It is still four times the tt count. Runs of the final netlist at ff_cold with parts taken out show where the rest goes.

| Part of the final clock generator at ff_cold | Iterations |
|---|---|
| Whole block | 80,715 |
| Without the CMFB drivers and the strobe chain | 77,035 |
| Without the four integrator-phase drivers | 60,477 |
| The six gating NANDs alone on the non-overlap core, outputs unloaded | 66,195 |
| One gating NAND alone on a1 | 27,700 |
| The same with its two-device nfet stack replaced by one nfet | 27,776 |
| The non-overlap core with 10 fF on each of a1, a2, b1 and b2 | 18,836 |
| The non-overlap core alone | 18,700 |

So the cost now sits in the gates that the core's phase nodes drive, not in their load or in the NAND stack. One gate on a1 adds about 9,000 iterations at ff_cold. The count does not simply follow the number of gates on those nodes, though. A buffer of two inverters on a1 and on b1, shared by the integrator-phase and CMFB gating of each phase, raised it from 80,715 to 106,676 (19,130 at tt), and was not kept. The cause was not found.

The clock generator is still the larger part of the macro's cost at ff_cold. The startup deck, cut to 2 us with the trim logic not loaded, needs 84,993 iterations (132 s) at ff_cold and 48,937 (92 s) at tt, and 33,724 (39 s) at ff_cold when pulse sources with 0.1 ns edges stand in for the clock generator. That replacement was a diagnostic run only. The startup bench itself took 5 min 38 s at tt and 9 min 33 s at ff_cold (settle_us 0.78 and 0.73), against 5 and 13 minutes in the CI run of commit a150d3e.

The timing comes from a second transient in the same deck, over 600 ns with a 10 ps step, because the 1 ns run steps over the edges. It is read at the clock edges at 525 and 550 ns, at 50 % crossings for the gaps and 10 and 90 % for the edges. The non-overlap gap is taken from the last of the four lines of one phase turning off (true and complement) to the first of the other phase turning on. The lag is the least delay from p1 to p1d (and p2 to p2d) at the same edge, and the skew the largest offset of a complement from its true output.

| Clock generator | Corner | Non-overlap (ns) | Delayed-phase lag (ns) | Complement skew (ns) | Slowest edge (ns) |
|---|---|---|---|---|---|
| Before | tt | 1.43 | 0.87 | 0.042 | 0.11 |
| Before | ff_cold | 1.02 | 0.63 | 0.039 | 0.09 |
| Drivers sized, non-overlap capacitors unchanged | ff_cold | 0.96 | 0.59 | 0.034 | 0.10 |
| Drivers sized, non-overlap capacitors at 10 um | tt | 1.53 | 0.82 | 0.046 | 0.12 |
| Drivers sized, non-overlap capacitors at 10 um | ff_cold | 1.09 | 0.59 | 0.034 | 0.10 |

## Modulator in two decks

The `modulator` bench is now a command bench that writes one deck for each DC input and runs both at the same time. Each deck runs start-up, the production trim and then its input (-0.25 or +0.25 FS, held from the start) for 32 clocks to settle and 256 clocks of triangular average, so each transient is 25.2 us instead of 39.7 us. The figures below come from `signoff sim signoff/abetrim.toml modulator -j 2` on the schematic with the resized clock generator.

| Corner | Wall time | dc_error_pct (worse input) | idd_ma (mean) | Trim code |
|---|---|---|---|---|
| tt | 14 min 39 s | 0.254 (-0.25 FS: 0.230, +0.25 FS: 0.254) | 1.662 | 58 |
| ff_cold | 24 min 33 s | 0.218 (-0.25 FS: 0.218, +0.25 FS: 0.194) | 1.664 | 58 |

In the CI run of commit a150d3e, which ran both inputs in one transient with the old clock generator, the tt figures were 0.303 % FS and 1.672 mA, and the ff_cold run took 48 minutes. The +0.25 FS input now has its own start-up instead of a step from -0.25 FS 32 clocks before its record, and the clock generator has changed, so the figures are not expected to agree exactly. During the ff_cold run the load average of the machine was about 9 on 8 cores, so the 24.5 minutes are close to the 25 minutes that a single run may take, and the time must be watched in CI.
