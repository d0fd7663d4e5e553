# OTA1 loop testbench on the schematic trim core

## Failure

`ota1_loop` on the schematic trim core gave no figure at the CI corner ss_cold (`signoff sim signoff/abetrim.toml ota1_loop --corner ss_cold --schematic --samples 0`, commit e115244) and at the crossings ss_cold_hv, ff_rc_high and ss_rc_low (run H of the guide Corner crossings, commit 5a50afc). The extracted core, on which the OTA1 rows are judged, passed at every CI corner and at three of the four crossings.

## Cause

The bench settles the CMFB and summing nodes with a clocked transient, then holds the CMFB gate at its settled value and takes an operating point for the AC analysis. Every settling transient ends within 3.4 mV of vcm. The operating points are where the runs fail, in one or two of the six phase and code settings of each run, all of them in phase 1.

| Run | Setting | Transient, output common mode from vcm | Operating point |
|---|---|---|---|
| ss_cold | phase 1, code 0 | 2.9 mV | 0.483 V |
| ss_cold | phase 1, code 127 | 2.9 mV | 0.528 V |
| ss_cold_hv | phase 1, code 0 | 2.5 mV | -0.200 V |
| ss_cold_hv | phase 1, code 64 | 2.4 mV | no convergence |
| ff_rc_high | phase 1, code 127 | -1.9 mV | 0.584 V |
| ss_rc_low | phase 1, code 0 | -3.3 mV | 0.229 V |

Each failing operating point comes after dynamic gmin stepping, true gmin stepping and source stepping have failed, and ngspice has fallen back to its transient operating point. That fallback steps 100 ns at a time for 10 us, and the 1e9 H inductors that hold the CMFB gate and the DC return at DC keep their currents over that time, so it ends far from the circuit's operating point. The failure lies in KLU, the solver that the bench used. The deck of commit 8bf4c97, run on the schematic at ss_cold through a scratch configuration under build/ (not kept), again landed 0.483 and 0.528 V from vcm in phase 1 at codes 0 and 127. With `option sparse` as its only change, all six operating points converged without the fallback, and it gave every figure (UGF 182.16 MHz, PM 91.48 deg, ugf_shift 1.54 %, pm_shift 0.116 %, cm_pm 80.06 deg).

## What was tried

The bench's DC return drives each summing node from the opposite output less vcm plus vcmi, so it feeds the output common-mode error back to OTA1's inputs as well as the differential output. With the CMFB gate held, that input common-mode path is the only DC loop around the output common mode, which made it a candidate for a second solution. A return of the differential output only, around vcmi, was tried in `benches/ota1_loop.sp` itself on commit 2a803e9, through signoff (runs M to P of the guide Corner crossings give the commands).

| Run | View | Corners | Result |
|---|---|---|---|
| M | schematic | four crossings | every OTA1 row met |
| O | extracted | four CI corners | every OTA1 row met, UGF within 0.1 %, phase margins within 0.02 deg and shifts within 0.01 percentage points of the CI run |
| N | extracted | four crossings | met at ss_cold_hv, ff_rc_high (UGF 144.6 MHz, PM 85.5 deg) and ss_rc_low; at ff_hot_lv the transient of phase 2 at code 127 stopped at 5 ps with a time step too small at node p1 |
| P | schematic | ss_cold | the operating point of phase 1 at code 127 landed 0.775 V from vcm |

The model bench, whose OTA1 decks take the same circuit, gave 58.45 dB at ss_hot with the change against 58.81 dB in CI. Earlier copies of the ss_cold deck run with ngspice directly in a scratch folder had suggested that the change cures the operating point, but they ran without the `.spiceinit` that signoff writes (ngbehavior=hsa among others), so they were not the same simulation. The change moved the failures rather than removing them, and it stopped the extracted core at ff_hot_lv, so the bench kept its return.

## Fix

The bench now takes its operating points and AC runs with the sparse solver, and the circuit sets the operating point through an ideal CMFB at DC in place of the held gate (design note OTA loop testbench operating point). `signoff sim signoff/abetrim.toml ota1_loop --corner ss_cold --schematic -j 1` gives every figure (UGF 182.16 MHz, PM 91.48 deg, ugf_shift 1.54 %, pm_shift 0.117 %, cm_pm 80.06 deg), and so does `signoff sim sweeps/crossings.toml ota1_loop --corner ss_cold_hv,ff_hot_lv,ff_rc_high,ss_rc_low --samples 0 --schematic -j 1` at all four crossings. The bench still refuses every operating point more than 20 mV from vcm.
