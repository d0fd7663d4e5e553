# Latch power-down

The preamplifier ahead of the StrongARM core was first given a plain resistor tail to vss, and the latch leaf had no `en` port. The preamplifier therefore drew its current (about 22 uA at tt) while `en` was low, although the Off mode of Abetrim architecture, Modes and timing, powers the bias down.

The leaf had a second fault in the same state. The clock generator holds the strobe low while `en` is low, so both core outputs are precharged high and both inputs that the set-reset latch takes from the core are low. The NOR latch then has a balanced operating point, and .op finds it. In the test case `tests/cases/latch_preamp.sp` with the strobe low, the leaf of commit aa14211 settled with dec and decb both at 11 mV at tt (27 mV at ss_cold, 5 mV at ss_hot, 30 mV at ff_cold) and drew 147 uA at tt, 37 uA at ss_cold, 93 uA at ss_hot and 273 uA at ff_cold. Beyond the preamplifier's own current, that is what the leaf without the preamplifier (commit dd2687e) drew in the same state (125 uA at tt), so it flows in the set-reset latch and the output buffers. A transient that starts from that point can stay there until the first strobe.

## Fix

An nfet switch (8/0.15 um) under the tail resistor, driven by `en`, opens the preamplifier tail, and its loads pull both outputs to vdd. An inverter makes `enb`, which is the third input of the NOR that drives qb, so the set-reset latch holds dec high and decb low while `en` is low. The latch threshold, the preamplifier gain and its common mode stay as they were (see the design note Latch threshold and the preamplifier).

With `en` low the leaf now settles with dec at vdd and decb at 0 V at every corner, and the `latch_threshold` testbench reads the following supply current before the first strobe (`latch_off_ua`, 8 mismatch samples, schematic, commit 0182e0a).

| Corner | Current with en low (nA) |
|---|---|
| tt | 1.5 to 1.9 |
| ss_cold | 0.05 |
| ss_hot | 3.9 to 5.0 |
| ff_cold | 0.33 to 0.41 |

The operating points come from `signoff sim build/abetrim-latch.toml latch_preamp --corner tt,ss_cold,ss_hot,ff_cold -j 2` on commit c216c40, from the scratch configuration described in the design note Latch threshold and the preamplifier. The leaves of commits aa14211 and dd2687e were run with a copy of the same deck that leaves out the `en` pin and the nodes those leaves lack.
