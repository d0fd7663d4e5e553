# Clock generator run time at ff_rc_high

## Failure

At the crossing ff_rc_high (ff, 1.89 V, -40 C, high resistors and capacitors) the `startup` bench did not finish within its time limit, and the `clockgen` bench needs five to six times the Newton iterations of the other crossings. The clockgen figures below come from `signoff sim sweeps/crossings.toml clockgen --corner ff_rc_high,ff_hot_lv --samples 0 -j 2` on the schematic at commit cc9e7db (ngspice 45, one thread).

| Crossing | Iterations | Time points | Analysis time (s) |
|---|---|---|---|
| ff_rc_high | 110,530 | 7,951 | 33.3 |
| ff_hot_lv | 19,075 | 4,105 | 6.0 |

## Cause

Newton fails to converge at single time steps. Each failure costs about 100 iterations before the step is cut, and it happens only at ff and -40 C. No one node or device is responsible. Every lightly loaded node that is driven by a short-channel nfet of 0.84 um or more can fail, and the clock generator has dozens of them.

The figures in this section come from copies of the clockgen deck that signoff wrote at the commit above, with the tran cut short (`tran 1n 300n`) and `rusage all` added. They are schematic figures. The uncut deck takes 11,055 iterations for 875 time points over 300 ns at ff_rc_high and 2,268 for 531 at ff_hot_lv. The runs in the tables put 1 GOhm from each output to ground, so that outputs can be left undriven. That resistor alone moves the ff_rc_high count to 10,223, so differences of about 10 % are noise of the time-step control.

### Where the iterations go

A run that stops after every time point and prints the running count shows the failures. Over the first 200 ns at ff_rc_high, 71 % of the 5,099 iterations fall in 27 steps of 105 to 365 iterations each. The rest take 2 to 25 iterations a step. At ff_hot_lv no step takes more than 20. Failures come at the start of each logic transition after a clock edge, while a delay capacitor's node ramps through the threshold of the inverter after it. Some come at points where no saved node moves.

| Part of the clock generator at ff_rc_high, 300 ns | Iterations | At ff_hot_lv |
|---|---|---|
| Whole block | 10,223 | 2,268 |
| Without the CMFB drivers and strobe chain | 9,689 | 2,217 |
| Without the integrator-phase drivers | 7,980 | 1,716 |
| Non-overlap core alone | 2,323 | 1,662 |
| Core and one gating NAND on a1 | 3,641 | 1,678 |
| Core and the NAND's two nfets alone | 3,736 | 1,671 |
| Core and one 1 um nfet on a1, drain on nothing else | 3,857 | 1,675 |
| The same nfet with its drain on dvdd | 2,317 | 1,658 |
| Core and an unloaded inverter (1 um and 2 um) on a1 | 3,601 | 1,669 |
| The same inverter with 10 fF on its output | 3,295 | |
| The same inverter with 100 fF on its output | 2,357 | |

So a gate costs iterations at ff_rc_high only when one of its nfets drives a small capacitance, and a large load capacitance removes the cost. The load on a1 itself does not matter.

### A single transistor

One nfet with a 100 kOhm pull-up and an ideal gate ramp of 1 ns, pulsed every 50 ns for 300 ns, shows the same failures with no clock generator around it, so an ideal input edge does not prevent them. Steps of about 100 iterations come at turn-on and also just after the ramp ends, where the gate is at 1.89 V and Vds is 10 mV and nothing moves. The DC current and output conductance of the device are smooth there.

| nfet (L 0.15 um unless given) | Iterations | Time points |
|---|---|---|
| W 1 um, ff, -40 C | 2,198 | 428 |
| W 1 um, ff, 0 C | 944 | 380 |
| W 1 um, ff, 27 C | 944 | 380 |
| W 1 um, ff, 85 C | 908 | 380 |
| W 1 um, tt, -40 C | 1,592 | 404 |
| W 1 um, ss, -40 C | 938 | 380 |
| W 0.42 to 0.7 um, ff, -40 C | 926 to 950 | 380 |
| W 0.84 um, ff, -40 C | 1,634 | 404 |
| W 0.95 to 4 um, ff, -40 C | 2,198 to 2,222 | 428 |
| W 1 um, L 0.18 to 0.5 um, ff, -40 C | 890 to 932 | 380 |
| W 1 um, ff, -40 C, 20 fF on the drain | 986 | 398 |
| pfet W 2 um, ff, -40 C | 902 | 380 |

The W 0.6 um and W 1 um devices use the same model bin (nshort_model.40), so the limit in width is not a bin edge. This explains why ss_cold_hv is not slow although it is also at -40 C.

ff_rc_high is slower than ff_cold because its delay capacitors are larger, and the minimum inverters that charge them set most of the delay (their resistors count for little). The ramps are slower, so every transition spends more steps near the inverters' thresholds. Over 400 ns, ff_rc_high takes 16,806 iterations, ff_cold 12,031 and ff_hot_lv 3,226. Cutting the delay capacitors to a tenth, which would destroy the non-overlap, halves the ff_rc_high count (5,401).

## What was tried

None of the circuit changes below cures the failures. Each was run on the 300 ns cut at ff_rc_high (10,223 unchanged).

| Change | Iterations |
|---|---|
| Gating NAND nfets 0.5 um instead of 1 um | 10,029 |
| Gating NAND nfets 0.7 um | 9,811 |
| Every 1 um nfet of the block at 0.7 um | 10,994 |
| 20 fF on each gating NAND output | 10,611 |
| 20 fF on every inner node of the phase drivers and the strobe chain | 8,587 |
| 1 MOhm to dvdd on the inner nodes of the NOR pfet stacks, which float between off devices | 10,597 |
| Delay resistors at a tenth of their value | 9,839 |

The nfets that fail are in every gate of the block, and only loads of tens of femtofarads on every node would remove the failures. Such loads would slow every edge and add power, so no change was made to the clock generator.

Simulator options were tried on the same cut. None of them cures the failures. They are listed for the record and are not used in any bench.

| Option | Iterations | Time points |
|---|---|---|
| None | 10,223 | 861 |
| `method=gear` | 11,411 | 1,026 |
| `abstol=1e-10` | 10,208 | 869 |
| `abstol=1e-6` | 11,057 | 777 |
| `vntol=1e-3` | 9,859 | 855 |
| `reltol=1e-2` | 11,576 | 721 |
| `gmin=1e-9` | 10,122 | 858 |
| `itl4=5` or `itl4=40` | 10,223 | 861 |
| Sparse solver in place of KLU | 10,223 | 861 |
| Maximum step 0.1 ns | 10,560 | 3,142 |

With a maximum step of 0.1 ns the failures are gone and both crossings need about 3 iterations a point (9,067 iterations at ff_hot_lv), but the extra time points use up the saving, so the ff_rc_high count does not fall.

## Status

The cause lies in the ff nfet model at -40 C, not in the clock generator, and no fix was found in the circuit. The `startup` bench at ff_rc_high was not run again, because nothing changed. It stays open until it is given more time or the model's behaviour is cured.
