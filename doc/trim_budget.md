# Trim budget

The tester searches the code at 27 C and 1.8 V and drives it on the static pins, and the macro must then hold its input-referred offset within 1 mV at every corner (row trimmed_offset). The `trim` bench reads the terms of that offset one by one for each mismatch sample, so you can compare each term with its share of the 1 mV.

The printed figure is

offset = | V_ota (1 + Cg/Cs1) - (Cg/Cs1) V_latch |

where V_ota is OTA1's offset with the held code at the corner and V_latch the latch threshold. V_ota is the residual after the search (`residual_mv`, the same deck at 27 C and 1.8 V) plus the drift from 27 C to the corner (`drift_mv`). The residual holds the quantization of the search, the ladder's mismatch and the mode difference of section 8.

## Budget

The search ends within -0.87 w7 A to +1.13 w7 A of zero, where w7 = 1.41 % is the weight of the last decided section and A = I_lad/gm1 is the one-sided reach at the tester's conditions. The drift has two parts. The first is the tracking error of the correction, which is the reach's change from 27 C to the corner times the correction that the die needs (3.5 untrimmed sigma for a 3.5-sigma die). The second is the change of OTA1's own offset with temperature. The latch share is Cg/Cs1 times a 3.5-sigma latch threshold, and OTA2's offset and the charge injection of the trim short stay below 0.05 mV (architecture, Trim).

| Term | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Reach A at 27 C and 1.8 V, same process (mV) | 24.47 | 28.77 | 28.77 | 20.29 |
| Tracking of the reach from 27 C to the corner (%) | 0 | -1.85 | -1.64 | -0.18 |
| Residual bound, 1.13 w7 A (mV) | 0.39 | 0.46 | 0.46 | 0.32 |
| Tracking drift at 3.5 sigma, sigma 2.92 mV (mV) | 0 | 0.19 | 0.17 | 0.02 |
| Latch share at 3.5 sigma, sigma 1.0 mV (mV) | 0.09 | 0.10 | 0.10 | 0.09 |
| OTA2 and charge injection (mV) | 0.05 | 0.05 | 0.05 | 0.05 |
| Sum times 1 + Cg/Cs1 (mV) | 0.54 | 0.82 | 0.80 | 0.49 |

The tracking term leaves out OTA1's own drift with temperature, which no model predicts. The bench measures the two together (`drift_mv`), and on the 8 samples below the total reaches 0.35 mV at ss_hot. Taken in place of the tracking term, it brings the ss_hot column to (0.46 + 0.35 + 0.10 + 0.05) x 1.028 = 0.99 mV, so the budget closes only just, and a 3.5-sigma die may drift further than these 8 samples did. The residual is spread evenly over its range, and the other terms are independent of it, so all terms at their bounds together is rare. The 30-sample record (`make trim-record`, `doc/trim_record.md`) shows more of the tail. It was run at tt and ss_hot on commit 3803eb8 and at ss_cold and ff_cold on commit 3b29925, whose circuits and trim bench are the same. All 120 samples met the 1 mV. The worst offsets are 0.371 mV at tt, 0.486 mV at ss_cold, 0.619 mV at ss_hot (the same ss_hot sample as above) and 0.368 mV at ff_cold, and the measured drift from 27 C stays within -0.38 to +0.44 mV. Each ss sample finds the same code at ss_cold as at ss_hot, because both searches run at 27 C and 1.8 V in the ss process.

The reach and its tracking come from `signoff sim signoff/trimcore.toml trim_range --corner tt,ss_cold,ss_hot,ff_cold` on commit 0e6ce28 (extracted trim core, bias schematic, nominal die). The untrimmed sigma is the largest of row untrimmed_sigma over 30 samples at each corner (2.74 mV at tt, 2.92 mV at ss_cold, 2.77 mV at ss_hot and 2.73 mV at ff_cold), from `signoff sim signoff/abetrim.toml trim_range` on commit f243fe1. The latch sigma is that of the 8 thresholds at each corner, listed in the design note Latch threshold and the preamplifier.

## Measured terms

The worst of the 8 mismatch samples at each corner, from `signoff sim signoff/abetrim.toml trim --corner tt -j 4` on commit 52586df and `--corner ss_cold,ff_cold,ss_hot -j 4` on commit c358328. The trim core is extracted and every other block is a schematic. ss_cold and ss_hot search in the same process, so they find the same codes and residuals.

| Figure (worst of 8) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Codes found | 45 to 83 | 49 to 81 | 49 to 81 | 42 to 85 |
| Residual at 27 C (mV) | 0.381 | 0.324 | 0.324 | 0.339 |
| Drift to the corner (mV) | 0 | -0.183 | -0.352 | -0.171 |
| Latch threshold (mV) | -1.50 | -1.75 | -1.75 | -1.50 |
| Cg/Cs1 | 0.0260 to 0.0261 | 0.0275 to 0.0276 | 0.0275 to 0.0276 | 0.0245 to 0.0246 |
| Latch share (mV) | -0.039 | -0.048 | -0.048 | -0.037 |
| Strobe to bs (ns) | 1.15 | 1.30 | 1.51 | 0.87 |
| Offset (mV), against 1 | 0.358 | 0.372 | 0.476 | 0.284 |

At ff_cold, sample 1 has a residual of 0.339 mV against the quantization bound of 0.32 mV, which is the ladder's mismatch at that code.

## Resistor

The constant-gm core sets gm1 from res_high_po, so the reach follows that resistor's spread and temperature coefficient. `make resistor-tc` (test case `tests/cases/resistor_tc.sp`, on commit 03ea562) gives, for one unit of W 1.41 um and L 10 um:

| Resistor | -40 C | 85 C |
|---|---|---|
| res_high_po | -2.61 % | +3.07 % |
| res_xhigh_po | -0.02 % | -0.07 % |

The res_xhigh_po model has no temperature coefficient in ngspice, so a mix of the two that looks flat in simulation would drift on silicon (design review, row 17). The core uses res_high_po alone, and the measured tracking of -1.85 % at ss_cold is smaller than the resistor's own -2.6 %, because gm1's temperature dependence at a constant-gm bias partly offsets it.
