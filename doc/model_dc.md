# DC agreement of transistors and model

Written by `make model-dc` (scripts/model_dc_record.tcl) at commit 572da19, on 2026-12-26, at tt. The transistor view is the extracted trim core with the schematics of the other blocks. Both views hold the code that the search finds on the nominal die at 27 C and 1.8 V, and each average is the 256-clock triangular average after 32 settling clocks. The model's thermal noise is a .noise estimate. The worst difference is 0.3028 % FS at code 58, which meets the 0.5 % FS of the specification.

| Input (FS) | Transistors (FS) | Model (FS) | Difference (% FS) |
|---|---|---|---|
| -0.5 | -0.4924 | -0.4950 | 0.2665 |
| -0.25 | -0.2469 | -0.2475 | 0.0606 |
| 0 | 0.0000 | 0.0000 | 0.0000 |
| 0.25 | 0.2471 | 0.2476 | 0.0484 |
| 0.5 | 0.4925 | 0.4955 | 0.3028 |
