# OTA1 gain against output swing

Integrator 1's OTA is a folded cascode whose output stack leaves little room at either end. At the operating point of tt, the PMOS top source (`MTOPP`, W 48 um, L 1 um, 0.21 mA) has 0.33 V across it against a saturation voltage of 0.36 V, and its cascode (`MPCN`, W 24 um, L 0.5 um) needs 0.34 V more. The NMOS cascode (`MCN`) sits on a folding node at 0.50 V and needs 0.18 V. Each output can therefore move only from about 0.68 to 1.14 V before one of the cascodes leaves saturation, while the loop as first scaled drove integrator 1 from 0.39 to 1.43 V a side with a -6 dBFS tone.

## Failure

A -6 dBFS tone at bin 17 of a 4096-clock record, converted on the whole macro with the extracted trim core, gave 54.85 dB SNDR at tt with the third harmonic at -61.3 dBc, and 54.59 dB at ss_hot with -59.1 dBc. The model, whose OTAs had one DC gain each, gave 58.81 dB at ss_hot. At -12 dBFS the transistors and the model agreed.

## Cause

The static transfer of each OTA is measured in its own loop testbench. A DC sweep of a source in the fixture's DC return forces the differential output across its whole range while the CMFB is held ideal at DC, and the incremental gain is d(vout)/d(vin). These are the `ota1_curve` and `ota2_curve` decks of the model's parameter bench, which print the gain at three outputs (the lesser of the two signs).

| Differential output | OTA1, tt | OTA1, ss_hot | OTA2, tt | OTA2, ss_hot |
|---|---|---|---|---|
| 0 V | 125 | 92.2 | 136 | 96.7 |
| 0.25 V | 99.1 | 58.0 | 106 | 56.9 |
| 0.5 V | 36.6 | 20.7 | 37.6 | 20.8 |

The figures come from the tone record's runs (`make tone-record` on commit f96f023, record Tone record). The OTAs are the same before and after the fix below. A copy of the sweep that also saves the inner node voltages, run on the schematic trim core at tt and ss_hot outside the project, shows where the gain goes. Towards 0.5 V differential the PMOS cascode of the rising side and the NMOS cascode of the falling side both leave saturation, and the top source is in triode even at the operating point, which is why the DC gain is only 42 dB at tt.

In a Boser-Wooley loop, integrator 1 carries the in-band signal at about b2/a2 times the DAC level, so its output holds about half the input as well as the quantization noise. The summing-node error v1/A(v1) enters at the input unshaped, and its cubic part makes the third harmonic. The model on each OTA's measured curve gives the loss the transistors showed. With the parameters of the model bench's ss_hot run and the capacitors of the first scaling (Ci1 of 8 units, Cg 13 fF, Cd2 125 fF), 16 noiseless records of the bin-17 tone at evenly spaced phases give 54.0 dB (standard deviation 1.1 dB) with the third harmonic at -59.7 dBc, against 59.0 dB and -70.5 dBc with the OTAs linear. With OTA1's curve alone and OTA2 linear the same records give 54.9 dB and -60.9 dBc, and with OTA2's curve alone 58.8 dB and -68.8 dBc, so integrator 1 is the block that bends.

## Fix

Both integrators are scaled by one half with the NTF kept. Ci1 is 16 units of 250 fF a side instead of 8, Cg is doubled to 26 fF so that Cg/Ci1 stays 0.0064, and Cd2 is halved to 63 fF. Cs1, Cs2 and Ci2 are unchanged, so a1 = b1 = 0.125, a2 = 0.5 and b2 = 0.125. The OTA, its bias and the drawn trim core are unchanged. The same model records on the new capacitors give 59.1 dB and -71.2 dBc on the curves, and 59.1 dB and -70.2 dBc linear.

Resizing the output stack for a wider range was the alternative. It would need wider PMOS top sources at a lower current density than the tail, which shares their gate, and a redrawn trim core, for a range that still ends near 1.35 V a side at 1.71 V.

## Result

The tone record on commit f96f023 (`make tone-record`, record Tone record) gives at ss_hot 58.70 dB SNDR with the third harmonic at -76.3 dBc and the second at -76.5 dBc, against 59.49 dB (standard deviation 1.01 dB, range 57.35 to 61.39 dB) and -70.7 dBc for 16 linear, noiseless model records of the same tone. Integrator 1 swings from 0.55 to 1.17 V a side. At ss_hot the transistors are therefore within the model's spread, with the third harmonic below the floor of the model's records.

At tt the same record gives 47.96 dB, because of one wrong DAC charge at clock 3626 (design note Latch output at the falling clock edge), which raises the in-band floor and with it both harmonic bins to -58.8 dBc. A run of the same circuit and tone at tt, in a deck equivalent to the record's but with 78 settling clocks in place of 64, run outside the project, saw no such event and gave 57.81 dB with the third harmonic at -72.4 dBc and the second at -81.5 dBc, against 59.56 +- 0.93 dB for the linear records at tt. That is 1.8 standard deviations below their mean, within their range of 57.32 to 61.73 dB. The tt record stays open in `signoff/pending` until the glitch is understood.

Every row was run again at the four corners in CI (the CI run of commit 20a093b). OTA1's unity-gain frequency rose from 133.0 to 144.0 MHz at ss_hot, because Ci1 raises its feedback factor in the integrating phase, and the other rows moved by less than their margins (README, section Results).
