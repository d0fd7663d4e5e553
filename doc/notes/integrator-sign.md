# Integrator polarity of sc1 and sc2

OTA1 and OTA2 follow the usual convention (outp - outn rises with inp - inn), so an integrating capacitor from sump to outn gives negative feedback. With that capacitor in place, a sampling capacitor whose right plate is switched into sump during phase 2 makes the integrator inverting from its own input to outp - outn. The first sc1 schematic switched Cs1p into sump and Cgp into sumn. In a testbench with a behavioural OTA and vinp - vinn = 0.45 V, dec held low, outp - outn fell by 0.563 V a clock at tt instead of rising by 0.25 (0.45 + 1.8) V. By the same charge balance, sc2 wired the same way would have made the second DAC add to the second integrator's output when dec is high, which is positive feedback around the latch (found by analysis, not simulated).

The phase 2 switches are now crossed. Cs1p and Cs2p (with Cd2p, which shares its right plate) go to sumn, Cs1n, Cs2n and Cd2n go to sump, and the resonator capacitor Cgp goes to sump. The integrating capacitors are unchanged (Ci1p and Ci2p from sump to outn). Both integrators are then non-inverting from their inputs, the rail DAC subtracts full scale when dec is high, and the resonator subtracts g times OTA2's output.

| Check at tt, schematic, behavioural OTA | Expected per clock | Measured per clock |
|---|---|---|
| sc1, vin = +0.45 V, dec low | +0.5625 V | +0.563 V |
| sc1, vin = +0.45 V, dec high | -0.3375 V | -0.337 V |
| sc1, vin = 0, dec alternating, v2 = +0.5 V, change over two clocks against v2 = 0 | -6.4 mV | -6.5 mV |
| sc2, v1 = +0.2 V, dec low | +0.55 V | +0.550 V |
| sc2, v1 = +0.2 V, dec high | -0.35 V | -0.350 V |

At ss_hot (1.71 V) the first rows gave +0.540 V for sc1 and +0.527 V for sc2, which are the expected steps with the lower reference.
