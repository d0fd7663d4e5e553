# Analog core: first-cut failures

## Output common mode set by the bias replica

The SC CMFB settles the sink gates at vbn plus the output common-mode error, so vbn must be the gate voltage at which the sinks balance the PMOS currents. With a plain replica (a PMOS at vbp feeding an NMOS diode) the output common mode of OTA1 was 28 mV low at tt and 66 mV high at ss_cold. The replica devices saw drain voltages far from those in the OTA, and because only half of each sink was then driven by cmfb, a vbn error appeared twice at the outputs. The replica branch in `bias` now has a PMOS and an NMOS cascode, so MPR and MNB sit at the source and folding-node voltages of the OTA, and MNB was resized to 1.8 um. The error that remained after this change is described under the ota1_loop check below.

## Slow CMFB start-up at ss_cold

With the switched capacitor at a quarter of the sense capacitor, the output common mode of OTA1 was still moving by 18 mV between 4 and 6 us after `en` rose at ss_cold. The switched capacitor is now two thirds of the sense capacitor (5 by 5 um against 6 by 6 um), and the common mode settles within about 4 us at ss_cold. The ratio was not the real limit, as the section on the CMFB switches below shows.

## Common-mode check of ota1_loop at ff_cold

At ff_cold, ota1_loop printed its error line because the output common mode at the operating point of the .ac runs was 24.6 mV from vcm (13.9 mV at tt). The operating point was not at fault. The clocked transient of ota1_loop settles at the same value to within 0.15 mV, and the trim_range transient gives 14.1 mV at tt and 24.6 mV at ff_cold once the common mode is taken as (outp + outn)/2. The lower figures quoted before came from v(outp) alone, which includes half of the differential offset. trim_range now prints the true common-mode error.

The error was real and came from the bias replica. In the steady state the SC CMFB makes the output common-mode error equal to cmfb - vbn, and because only half of each sink was on cmfb, a replica error in vbn was doubled at the outputs. Every sink half of ota1 and ota2 is now driven from cmfb, while vbn still sets the precharge of the switched capacitors. The operating-point errors from ota1_loop and ota2_loop (schematic) are listed below in mV, with the range over phases and codes. The CMFB phase margin stays above 74 degrees.

| Corner | ota1_loop before | ota1_loop now | ota2_loop before | ota2_loop now |
|---|---|---|---|---|
| tt | 14.0 | 7.3 to 7.4 | -5.7 | -2.7 |
| ss_cold | | 4.9 to 5.8 | -14.7 | -7.1 |
| ss_hot | | 1.0 to 1.2 | -19.5 | -9.9 |
| ff_cold | 24.6 | 13.2 to 13.3 | 7.0 | 4.2 |

Both loop benches now settle for 6 us instead of 4 us and print the transient and operating-point errors side by side, so you can see that the .op reproduces the transient. The 20 mV check itself is unchanged.

After this change the common mode of ota1 started up slowly at ss_cold. The cause and the fix are described in the next section.

## CMFB switches dead at mid-rail at ss_cold

With every sink half on cmfb, the output common mode of OTA1 was still 54 mV off at 2 us after `en` rose at ss_cold and within 1 mV only after about 5 us, so the code-0 window of trim_range was not settled. The larger gate capacitance on cmfb was not the main cause. During the share phase cmfb moved by only a fraction of a millivolt against an expected step of several tens of millivolts, because the CMFB switches pass vcm and vbn (0.86 and 0.90 V at ss_cold), where the standard-threshold transmission gates barely conduct at 1.71 V and -40 C. Every CMFB switch of ota1 and ota2 is now a low-threshold pair (nfet_01v8_lvt 0.5/0.15, pfet_01v8_lvt 1/0.35), and the reset of cmfb to vss while `en` is low is unchanged.

The figures below come from the schematic, with runs of `signoff sim` at the corner given.

| Bench | Corner | Result |
|---|---|---|
| startup | ss_cold | settle_us = 0.79 (was over 5 us), CM error at 8 us 5.6 mV (OTA1) and 6.6 mV (OTA2) |
| trim_range | ss_cold | CM within 0.1 mV of its final value 1.1 us after `en` |
| trim_range | ff_cold | CM within 0.1 mV of its final value 1.1 us after `en` |
| ota1_loop | tt, ss_cold, ff_cold | CM error 3.5 to 3.6, 3.6 to 3.7 and 5.0 to 5.1 mV, cm_pm_deg 80.0, 77.6 and 81.9 |
| ota2_loop | tt, ss_cold, ff_cold | CM error -6.5, -6.5 and -4.1 mV, cm_pm_deg 75.9, 76.8 and 77.1 |

Because the common mode now settles within about 1.1 us, trim_range reads code 0 from 1.9 to 1.95 us and code 127 from 2.9 to 2.95 us, and the transient stops at 3 us instead of 4 us. The deck also prints the common-mode error in the code-127 window.

## Loop-gain method check

The .ac loop break of ota1_loop (voltage and current injection at the OTA inputs, combined as T = (Tv Ti - 1)/(Tv + Ti + 2)) was checked in a scratch copy in which the OTA was replaced by a behavioural model with known gm, output resistance, load, input capacitance and a second pole, and the integrator load was made of ideal capacitors. The hand result is T = gm beta Ro/((1 + s Ro Ceff)(1 + s/p2)), where beta = Ci/(Ci + Csum) and Ceff = CL + Cs2 (phase 1 only) + Ci Csum/(Ci + Csum). Csum is the capacitance at the summing node (Cg, the input capacitance, and Cs1 in phase 2 only).

| Model (gm, Ro, CL, second pole, input C) | Phase | UGF measured / hand (MHz) | PM measured / hand (deg) |
|---|---|---|---|
| 2.5 mS, 500 kOhm, 0.5 pF, 600 MHz, 0.15 pF | 1 | 352.29 / 352.24 | 59.65 / 59.64 |
| same | 2 | 272.71 / 272.62 | 65.65 / 65.63 |
| 2 mS, 200 kOhm, 0.3 pF, 300 MHz, 0.3 pF | 1 | 255.44 / 255.38 | 49.82 / 49.81 |
| same | 2 | 210.88 / 210.87 | 55.16 / 55.14 |

The method agrees with the hand result to within 0.03 % in UGF and 0.02 degrees in phase margin, so the benches were left as they were. The voltage ratio Tv alone would read the UGF 8 to 16 % high, because the input capacitance loads the break point.


## Loop benches with the switch network

ota1_loop and ota2_loop used to load the OTAs with kit MIM capacitors in the bench and 1-ohm phase resistors. They now hold the `sc1` and `sc2` leaves, joined as in the macro, so the switch resistance, the switch and DAC decode parasitics and the capacitors' own parasitics are in the loop gain. ota2_loop also holds the `latch` leaf on OTA2's outputs, driving the DAC decode of both leaves. The other OTA of each bench is a fixture. Its summing nodes are tied to vcmi and its outputs to vcm.

The integrator phases are parked through 500 ohm, which is about the output resistance of the clock generator's drivers, in one phase configuration for the whole run, and the CMFB clocks are parked in the matching phase (c1 in phase 1, c2 in phase 2) for .op and .ac. In phase 1 the strobe is high, as in the macro. The latch's inputs are equal at the operating point, so a first version of ota2_loop left .op to pick the latch state, and at ff_cold it found the balanced state of the StrongARM core (both outputs at 0.72 V) in phase 1, and the set-reset latch came out in either state in phase 2. The bench now holds the core and the set-reset latch on one decision (dec high) with pull-downs on nodes that then sit at 0 V. The decision selects which DAC switch, pfet or nfet, ties Cd2 and Cs1 to their references in phase 2. At ss_hot it moved OTA2's phase-2 UGF from 102 MHz (dec low, in the first version) to 85 MHz (dec high), while the phase margin stayed at 87.2 degrees. Both OTAs are measured with dec high only.

The figures below come from `signoff sim signoff/abetrim.toml BENCH --corner CORNER -j 2` on the schematic, with the clock drivers sized to their loads. The figures before the change are those of the CI run of commit a150d3e.

| Row | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| ota1_ugf (MHz) | 183.3 | 179.9 | 151.1 | 151.4 | 237.9 | 230.5 |
| ota1_pm (deg) | 85.7 | 88.5 | 85.9 | 90.6 | 84.9 | 87.0 |
| ota1_ugf_shift (%) | 0.76 | 0.84 | 0.76 | 0.85 | 0.76 | 0.78 |
| ota1_pm_shift (%) | 0.10 | 0.05 | 0.10 | 0.07 | 0.10 | 0.04 |
| ota1_cm_pm (deg) | 80.0 | 83.8 | 78.3 | 82.4 | 81.9 | 85.0 |
| ota2_pm (deg) | 87.2 | 86.2 | 87.4 | 87.2 | 86.2 | 85.6 |
| ota2_cm_pm (deg) | 75.9 | 79.6 | 75.8 | 78.9 | 77.1 | 80.6 |

OTA1's worse phase is phase 1 at every corner (UGF 241, 202 and 309 MHz at tt, ss_hot and ff_cold, against 180, 151 and 231 MHz in phase 2, which sets ota1_ugf). The output common mode at the operating point is 3.5 to 3.7 mV from vcm at tt, -1.2 to -1.5 mV at ss_hot and 5.1 to 5.3 mV at ff_cold for OTA1, and -6.5, -12.3 and -4.1 mV for OTA2. OTA1's tail headroom is 0.51, 0.39 and 0.63 V. At ss_cold, run once as well, OTA1 gives 227.1 MHz, 91.7 degrees, shifts of 1.02 % and 0.19 %, a CMFB margin of 81.2 degrees and 0.33 V of tail headroom, and OTA2 87.5 and 79.4 degrees.
