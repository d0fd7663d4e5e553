# OTA loop testbench operating point

The testbenches `ota1_loop` and `ota2_loop` break each OTA's differential loop at its inputs inside its integrator and take the loop gain and the CMFB loop gain with `.ac`. The model bench takes the gain, time constant, slew, swing and noise of both OTAs from the same fixtures. Both OTAs have a switched-capacitor CMFB, which `.op` and `.ac` cannot run, so the fixture must give the CMFB gate its DC value in some other way.

## Failure

The fixtures used to run a clocked transient of 6 us in every phase and code, then hold the CMFB gate at its settled mean for `.op` and `.ac`. `ota1_loop` on the schematic trim core then gave no figure at ss_cold and at three crossings, because the operating point of phase 1 landed 0.20 to 0.58 V from vcm (design note OTA1 loop testbench on the schematic trim core). On the extracted core at the crossing ff_rc_high, the transient of phase 2 at code 64 stopped at 2.17 us (guide Corner crossings, run G). The six transients also made the bench slow.

| Deck of commit 8bf4c97, extracted core | Corner | Run time |
|---|---|---|
| `ota1_loop` | tt | 222 s |
| `ota1_loop` | ss_cold | 304 s |

These decks ran through a scratch configuration under build/ (not kept), two runs sharing two cores.

## Cause

The operating points on the schematic fail in the solver, not in the circuit. With KLU, Newton, gmin stepping and source stepping all fail in some settings of phase 1, and ngspice falls back to its transient operating point, which steps 100 ns at a time for 10 us. The 1e9 H inductors that hold the CMFB gate and the DC return at DC keep their currents over that time, so the fallback ends with the output common mode hundreds of millivolts from vcm. The deck of commit 8bf4c97 on the schematic at ss_cold shows it. With nothing changed, phase 1 at codes 0 and 127 fell back to the transient operating point and landed 0.483 and 0.528 V from vcm. With `option sparse` added and nothing else, all six operating points converged and the deck gave every figure (UGF 182.16 MHz, PM 91.48 deg, cm_pm 80.06 deg).

An ideal CMFB alone does not place the output where the switched-capacitor CMFB settles. Charge injection and the wiring of the sense nodes (design note OTA1 output common mode) leave the clocked circuit 0.4 to 10 mV from the ideal charge balance. OTA1's phase margin in phase 1 at code 64 is sensitive to that difference. At ss_cold on the extracted core, an operating point 0.63 mV below the settled one gave a phase margin of 87.44 deg there instead of 87.52 deg, and `pm_shift_pct` 0.348 instead of 0.265.

## Fix

The fixture now lets the circuit set the operating point. A behavioural source gives the ideal CMFB's charge balance, v(cmfb) = v(vbn) + (v(outp) + v(outn))/2 - v(vcm), where vbn is the net to which the sense capacitors are charged in c1 (vbn1 at the trim core's vbn port for OTA1, vbn for OTA2). It drives the CMFB gate through 1 kOhm and 1e9 H. The inductor is a short in `.op`, is open in `.ac`, and holds its current in a short transient. The DC return keeps its inductors at 1e9 H throughout.

Each run starts with one clocked run of 40 clocks in phase 2 at code 64 (OTA2 in phase 2), from the operating point, in which the switched-capacitor CMFB alone holds the gate. The run prints how far the output common mode (`cm_settle_mv`) and the gate (`cmfb_settle_mv`) settle from the operating point, both as the mean of the last whole clock. Forty clocks are enough. In every run at the CI corners and at the crossings, the output common mode after 20 clocks lies within 5 uV of its value after 40. A source in series with the behavioural source then moves every operating point by `cm_settle_mv`, so the AC runs at the output common mode where the clocked circuit settles. The bench refuses a run whose output common mode settles more than 20 mV from the operating point, or whose operating point in any setting lies more than 20 mV from vcm (`cm_op_error_mv`). The held CMFB loop gain for `cm_pm_deg` still ties the gate to its value at the operating point through vhold and compares it with the gate free.

In the loop benches, the operating points and the AC runs use the sparse solver. The clocked run keeps KLU, because with the sparse solver the clocked run of `ota2_loop` at ss_hot stopped at 5.6 ps with a time step too small at node iref. Both loop benches also print `dc_gain_db`, the least open-loop differential gain (outp - outn)/(inp - inn) at 1 kHz over the settings, from the voltage injection.

The model bench runs the same steps once in the integrating phase and refuses the same two 20 mV cases. It keeps KLU up to its `.noise`, because no operating point of phase 2 failed with KLU in the runs below.

## Results

The figures below come from `signoff sim signoff/abetrim.toml ota1_loop --corner CORNER -j 1` on the extracted core, with the decks of commit 18904fd, two runs sharing two cores. The second table gives the figures of the old deck in CI.

| Corner | Operating point from vcm (mV) | Clocked run from operating point, output (mV) | Same, gate (mV) | UGF (MHz) | PM (deg) | cm_pm (deg) | ugf_shift (%) | pm_shift (%) | dc_gain_db | Run time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.41 | 2.07 | 0.021 | 166.89 | 85.74 | 83.48 | 0.364 | 0.160 | 41.83 | 31 s |
| ss_cold | 2.89 | 0.63 | 0.007 | 158.24 | 87.52 | 80.94 | 1.502 | 0.265 | 47.65 | 33 s |
| ss_hot | 1.78 | 1.08 | 0.012 | 133.04 | 87.58 | 82.38 | 0.582 | 0.120 | 39.14 | 29 s |
| ff_cold | 2.73 | 3.64 | 0.032 | 219.88 | 84.35 | 85.10 | 0.228 | 0.146 | 44.49 | 36 s |

| Corner | UGF, old (MHz) | PM, old (deg) | cm_pm, old (deg) | ugf_shift, old (%) | pm_shift, old (%) |
|---|---|---|---|---|---|
| tt | 166.9 | 85.7 | 83.5 | 0.36 | 0.16 |
| ss_cold | 158.2 | 87.5 | 80.9 | 1.50 | 0.27 |
| ss_hot | 133.1 | 87.6 | 82.4 | 0.58 | 0.12 |
| ff_cold | 219.9 | 84.4 | 85.1 | 0.23 | 0.15 |

`signoff sim signoff/abetrim.toml ota2_loop --corner CORNER -j 1` gave the following on the schematic of OTA2.

| Corner | Operating point from vcm (mV) | Clocked run from operating point (mV) | PM (deg) | cm_pm (deg) | UGF (MHz) | dc_gain_db | Run time |
|---|---|---|---|---|---|---|---|
| tt | 6.04 | 3.78 | 90.56 | 81.00 | 95.9 | 42.64 | 10 s |
| ss_cold | 6.93 | 0.40 | 90.38 | 79.73 | 97.4 | 48.66 | 10 s |
| ss_hot | 12.29 | 2.97 | 91.15 | 80.23 | 75.9 | 39.67 | 9 s |
| ff_cold | 2.50 | 6.93 | 90.26 | 82.14 | 127.5 | 45.41 | 11 s |

On the schematic trim core, `signoff sim signoff/abetrim.toml ota1_loop --corner ss_cold --schematic -j 1` gave every figure in 15 s (UGF 182.16 MHz, PM 91.48 deg, cm_pm 80.06 deg). With sweeps/crossings.toml, `ota1_loop` gave every figure at ss_cold_hv, ff_hot_lv, ff_rc_high and ss_rc_low, on the extracted core (`--samples 0 -j 1`, 114 s for the four) and on the schematic (`--samples 0 --schematic -j 1`, 65 s). At ff_rc_high on the extracted core it gave UGF 144.55 MHz and PM 85.49 deg. The largest distance of a clocked run from its operating point was 10.3 mV, at ff_hot_lv on the schematic.

`signoff sim signoff/abetrim.toml model --corner ss_hot -j 1` gave `sndr_db` 58.815 dB (58.81 dB in CI) and `sndr_noiseless_db` 58.411 dB in 32 s, with OTA1's gain at 87.2 and OTA2's at 89.1.

## Open

At ff, 27 C and 1.8 V, which no row runs, the clocked run of `ota1_loop` on the nominal die stops at 10 ps with a time step too small at the CMFB clock node c1 (`signoff sim signoff/abetrim.toml ota1_loop --corner ff_cold --samples 4 --at temp=27 --at vdd=1.8 --at dvdd=1.8`, commit 18904fd, the gain run of `make trtol-compare`). signoff fails that run. Its four mismatch samples pass, and so does a copy of the nominal deck with gmin raised from 1e-12 to 1e-11, run with ngspice directly under signoff's `.spiceinit`. With `method=gear` the run stops at 148 ns instead, and a 0.1 ns maximum step does not help. It resembles the Newton failure of the kit's ff nfet model at -40 C (design note Clock generator run time at ff_rc_high), and its cause is not found.
