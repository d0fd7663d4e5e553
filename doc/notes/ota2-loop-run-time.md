# OTA2 loop testbench run time

## Failure

`ota2_loop` does not finish within its 30 minutes at tt. With the `latch` leaf on OTA2's outputs, the clocked settling transient advances only about 2 ns of simulated time a second in phase 1 and about 5 ns a second in phase 2, after the first 0.2 us with `en` low. At a time step of about 0.3 ns that is some 60 ms a time point for about 250 devices, so Newton needs many iterations or rejects many steps at each point. Each phase settles for 6 us, so a run needs more than an hour at tt.

The deck that the CI run of commit ac4a25c wrote at tt is as slow when it is run again by hand, so the change of the OTA1 sink bias is not the cause. That CI run gave OTA2's figures at ss_cold and ff_cold only. The earlier figure at tt (PM 90.6 deg) comes from commit 0182e0a.

## What was tried

Each change below was made to a copy of the deck at tt, and its progress was read after the same wall time as that of the unchanged deck.

| Change | Effect |
|---|---|
| Phase 2 first | Over the first microsecond phase 2 advanced about 2.5 times faster than phase 1, which would still take about 20 minutes for its 6 us if the rate held |
| `method=gear` | Slower than the default trapezoidal method |
| Latch leaf left out, 20 fF on each output | The transient operating point failed, and the output common mode ended 1 V from vcm |

## Fix

None yet. The row stands in `signoff/pending` as abetrim:spec:ota2_*. The next step is to find the nodes that hold the step size down (the strobed latch with equal inputs, the preamplifier's tail switch and the set-reset latch are the candidates) with a run that prints the rejected time points.
