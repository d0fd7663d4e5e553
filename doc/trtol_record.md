# Truncation tolerance comparison

Written by `make trtol-compare` (scripts/trtol_record.tcl) on 2026-12-26, from runs on a copy of commit 8bf4c97 in another folder (trim and benches, with its OTA loop fixtures in model_dc) and commit 18904fd (OTA1 gain), on 2026-12-26. The view is the extracted trim core with the schematics of the other blocks. Every deck that holds the trim logic runs once with xtrtol=7, as the decks set it (signoff/abetrim.toml), and once with xtrtol=1, the setting that ngspice takes for a deck with XSPICE devices (sweeps/trtol1.toml). OTA1's differential output at each strobe of the search is referred to its input through the least open-loop DC gain of OTA1 at the corner, read by `ota1_loop` at 27 C and 1.8 V on the nominal die and 4 mismatch samples (tt 123.1, ss_cold 170.6, ss_hot 170.6, ff_cold 68.9). The samples of `ota1_loop` are not the same dies as those of `trim`, because the two decks draw their mismatch in another order, so the least gain stands for every die. Strobes after the step in which the two searches part try other codes, so they are not compared. A search is met where every strobe compared differs by at most 0.05 mV and, where the codes part, both residuals at that strobe lie within 0.05 mV of zero. A bench figure is met where it moves by at most a tenth of its margin to the row's limit at trtol 1. The limits of supply_current and model_agreement serve at ss_cold as well, though those rows are judged at tt only. 20 searches were compared and 20 were met, and 8 of 8 bench figures were met.

Gain runs left out: ff_cold_dvdd_1.8_temp_27.0_vdd_1.8: doAnalyses: TRAN:  Timestep too small; time = 1e-11, timestep = 6.25e-22: trouble with node "c1".

## Search strobes

| Corner | Die | OTA1 gain | Code, xtrtol 7 | Code, trtol 1 | Codes part | Worst difference (mV) | At strobe | Residual where they part (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | sample 1 | 68.9 | 56 | 56 | none | 0.0110 | 2 | - | met |
| ff_cold | sample 2 | 68.9 | 59 | 59 | none | 0.0070 | 2 | - | met |
| ff_cold | sample 3 | 68.9 | 74 | 74 | none | 0.0029 | 2 | - | met |
| ff_cold | sample 4 | 68.9 | 45 | 45 | none | 0.0014 | 1 | - | met |
| ss_cold | sample 1 | 170.6 | 57 | 57 | none | 0.0015 | 2 | - | met |
| ss_cold | sample 2 | 170.6 | 60 | 60 | none | 0.0029 | 2 | - | met |
| ss_cold | sample 3 | 170.6 | 72 | 72 | none | 0.0012 | 2 | - | met |
| ss_cold | sample 4 | 170.6 | 51 | 51 | none | 0.0035 | 2 | - | met |
| ss_hot | sample 1 | 170.6 | 57 | 57 | none | 0.0015 | 2 | - | met |
| ss_hot | sample 2 | 170.6 | 60 | 60 | none | 0.0029 | 2 | - | met |
| ss_hot | sample 3 | 170.6 | 72 | 72 | none | 0.0012 | 2 | - | met |
| ss_hot | sample 4 | 170.6 | 51 | 51 | none | 0.0035 | 2 | - | met |
| tt | sample 1 | 123.1 | 56 | 56 | none | 0.0067 | 2 | - | met |
| tt | sample 2 | 123.1 | 60 | 59 | step 5 | 0.0052 | 2 | 0.0149 | met |
| tt | sample 3 | 123.1 | 73 | 73 | none | 0.0032 | 2 | - | met |
| tt | sample 4 | 123.1 | 49 | 49 | none | 0.0024 | 2 | - | met |
| ss_cold | nominal (modulator) | 170.6 | 58 | 58 | none | 0.0018 | 2 | - | met |
| tt | nominal (modulator) | 123.1 | 69 | 58 | step 1 | 0.0000 | 1 | 0.0471 | met |
| ss_cold | nominal (model_dc) | 170.6 | 58 | 58 | none | 0.0018 | 2 | - | met |
| tt | nominal (model_dc) | 123.1 | 69 | 58 | step 1 | 0.0000 | 1 | 0.0471 | met |

## Bench figures

| Bench | Corner | Figure | xtrtol 7 | trtol 1 | Difference | Limit | Share of margin | Result |
|---|---|---|---|---|---|---|---|---|
| modulator | tt | dc_error_pct | 0.37548 | 0.31492 | 0.0606 | max 1 | 0.0884 | met |
| modulator | tt | idd_ma | 1.9891 | 1.9882 | 0.00087 | max 3.3 | 0.000663 | met |
| startup | tt | settle_us | 0.81314 | 0.79441 | 0.0187 | max 5 | 0.00445 | met |
| model_dc | tt | agreement_pct | 0.31492 | 0.30281 | 0.0121 | max 0.5 | 0.0614 | met |
| modulator | ss_cold | dc_error_pct | 0.23014 | 0.21802 | 0.0121 | max 1 | 0.0155 | met |
| modulator | ss_cold | idd_ma | 1.2987 | 1.2979 | 0.00084 | max 3.3 | 0.00042 | met |
| startup | ss_cold | settle_us | 0.87355 | 0.87233 | 0.00122 | max 5 | 0.000296 | met |
| model_dc | ss_cold | agreement_pct | 0.084787 | 0.04845 | 0.0363 | max 0.5 | 0.0805 | met |
