# Trimmed offset at the cold corners

The trim bench searches at 27 C and 1.8 V, as the tester does, and then holds the code on the static pins at the corner. In the CI run of commit 90d6ff7, mismatch sample 7 read 1.33 mV at ss_cold and 1.34 mV at ff_cold against the specification's 1 mV. Every other sample stayed within 0.48 mV at tt, ss_cold and ss_hot, and within 0.28 mV at ff_cold.

The terms of sample 7 add up as follows:

| Term | ss, 27 C (search) | ss_cold | ff, 27 C (search) | ff_cold |
|---|---|---|---|---|
| OTA1 offset with the held code | 0.29 mV | 0.73 mV | 0.65 mV | 1.16 mV |
| Latch threshold | | -21.9 mV | | -6.0 mV |
| Latch share through Cg, 0.026 of the threshold | | 0.57 mV | | 0.16 mV |

The sample needs code 40, so its untrimmed offset is one of the largest of the eight. The correction I_lad/gm1 moves with temperature because the ladder current follows the bias current while gm1 of the input pair does not, so a large correction drifts by about 0.45 to 0.5 mV between 27 C and -40 C. The StrongARM latch was sized for speed only, and its threshold spreads far more at -40 C than at 85 C (21.9 mV against 10.5 mV in the same sample).

The fix is in two parts. The latch threshold must stay within about 4 mV at the extreme corners, which a preamplifier ahead of the StrongARM core now does (see the design note Latch threshold and the preamplifier). The ladder current must track gm1 over temperature, which a constant-gm bias of OTA1's pair with the ladder on the reference current now does (design review, rows 13 to 23).

With both in place and the trim core extracted, the row holds at every corner. The worst of the 8 samples reads 0.358 mV at tt, 0.372 mV at ss_cold, 0.476 mV at ss_hot and 0.284 mV at ff_cold, from `signoff sim signoff/abetrim.toml trim` on commits 52586df (tt) and c358328 (the other corners). The extracted netlist numbers its devices by position, so its mismatch samples are not those of the schematic, and sample 7 is no longer the die with the largest correction. The terms of each corner are in the trim budget.
