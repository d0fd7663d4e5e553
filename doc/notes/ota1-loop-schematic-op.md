# OTA1 loop testbench on the schematic trim core

## Failure

`ota1_loop` on the schematic trim core gives no figure at the CI corner ss_cold (`signoff sim signoff/abetrim.toml ota1_loop --corner ss_cold --schematic --samples 0`, commit e115244) and at the crossings ss_cold_hv, ff_rc_high and ss_rc_low (run H of the guide Corner crossings, commit 5a50afc). The extracted core, on which the OTA1 rows are judged, passes at every CI corner and at three of the four crossings.

## What is known

The bench settles the CMFB and summing nodes with a clocked transient, then holds the CMFB gate at its settled value and takes an operating point for the AC analysis. Every settling transient ends within 3.4 mV of vcm. The operating points are where the runs fail, in one or two of the six phase and code settings of each run, all of them in phase 1.

| Run | Setting | Transient, output common mode from vcm | Operating point |
|---|---|---|---|
| ss_cold | phase 1, code 0 | 2.9 mV | 0.483 V |
| ss_cold | phase 1, code 127 | 2.9 mV | 0.528 V |
| ss_cold_hv | phase 1, code 0 | 2.5 mV | -0.200 V |
| ss_cold_hv | phase 1, code 64 | 2.4 mV | no convergence |
| ff_rc_high | phase 1, code 127 | -1.9 mV | 0.584 V |
| ss_rc_low | phase 1, code 0 | -3.3 mV | 0.229 V |

Each failing operating point comes after dynamic gmin stepping, true gmin stepping and source stepping have failed, and ngspice has fallen back to its transient operating point. The operating points of the extracted core need no stepping at these corners. A second solution of the operating point with the CMFB gate held is suspected, but it is not shown.

## What was tried

The bench's DC return drives each summing node from the opposite output less vcm plus vcmi, so it feeds the output common-mode error back to OTA1's inputs as well as the differential output. With the CMFB gate held, that input common-mode path is the only DC loop around the output common mode, which makes it a candidate for the second solution. A return of the differential output only, around vcmi, was tried in `benches/ota1_loop.sp` itself on commit 2a803e9, through signoff (runs M to P of the guide Corner crossings give the commands).

| Run | View | Corners | Result |
|---|---|---|---|
| M | schematic | four crossings | every OTA1 row met |
| O | extracted | four CI corners | every OTA1 row met, UGF within 0.1 %, phase margins within 0.02 deg and shifts within 0.01 percentage points of the CI run |
| N | extracted | four crossings | met at ss_cold_hv, ff_rc_high (UGF 144.6 MHz, PM 85.5 deg) and ss_rc_low; at ff_hot_lv the transient of phase 2 at code 127 stopped at 5 ps with a time step too small at node p1 |
| P | schematic | ss_cold | the operating point of phase 1 at code 127 landed 0.775 V from vcm |

The model bench, whose OTA1 decks take the same circuit, gave 58.45 dB at ss_hot with the change against 58.81 dB in CI. Earlier copies of the ss_cold deck run with ngspice directly in a scratch folder had suggested that the change cures the operating point, but they ran without the `.spiceinit` that signoff writes (ngbehavior=hsa among others), so they were not the same simulation.

## Fix

None taken. The change moved the failures rather than removing them, and it stopped the extracted core, which the rows are judged on, at ff_hot_lv, so the bench keeps its return. The bench refuses every operating point more than 20 mV from vcm, so no wrong figure is printed. The row ota1-loop-schematic in `signoff/pending` holds the failure open.
