# Clock generator non-overlap at ff_cold

The clock generator is a cross-coupled NOR pair. Each side has two RC delays made of a res_high_po resistor and a MIM capacitor between inverters, so the delays track corners less than gate delays do. In the first schematic (91 fF and 59 fF capacitors) the gap between p2d falling and p1b falling was 0.70 ns at ff_cold and 0.83 ns at tt, below the 1 ns that the switches need.

The capacitors were raised to 179 fF for the non-overlap delay and 80 fF for the delayed-phase lag. The gap is now 1.24 ns at ff_cold, 1.45 ns at tt and 1.81 ns at ss_hot (50 % crossings, complements included). The complement path was also slowed (a 1.2 um first inverter in place of 2 um), because the complements led their true outputs by 100 ps and set the worst gap.

With the gate loads measured on the leaves (deck clock_loads in tests/cases) in place of the earlier estimates, the clock generator's own deck gives 1.02 ns at ff_cold for that schematic. Sizing the phase drivers to those loads (see the note on run time at ff_cold) took the gap to 0.96 ns. The non-overlap capacitors were therefore raised from 9.3 to 10 um square (about 179 to 208 fF), which gives 1.09 ns at ff_cold and 1.53 ns at tt. The full figures are in the note on run time at ff_cold.
