# DC agreement of transistors and model

Written by `make model-dc` (scripts/model_dc_record.tcl) at commit 057dc22, on 2026-12-26, at tt. The transistor view is the extracted trim core with the schematics of the other blocks. Both views hold the code that the search finds on the nominal die at 27 C and 1.8 V, and each average is the 256-clock triangular average after 32 settling clocks. The model's thermal noise is a .noise estimate. The worst difference is 0.3149 % FS at code 69, which meets the 0.5 % FS of the specification.

| Input (FS) | Transistors (FS) | Model (FS) | Difference (% FS) |
|---|---|---|---|
| -0.5 | -0.4921 | -0.4945 | 0.2422 |
| -0.25 | -0.2462 | -0.2473 | 0.1090 |
| 0 | 0.0000 | 0.0000 | 0.0000 |
| 0.25 | 0.2469 | 0.2477 | 0.0848 |
| 0.5 | 0.4929 | 0.4960 | 0.3149 |
