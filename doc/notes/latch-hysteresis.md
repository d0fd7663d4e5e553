# Latch hysteresis from the set-reset latch

The first latch schematic drove a NAND set-reset latch straight from the StrongARM outputs. At tt with a 1 mV input of alternating sign it returned the first decision on every strobe, so it was useless below several millivolts.

The cause is the load on the two core outputs, which depended on the stored state. In the NAND whose lower input is high, the upper transistor's source is held at ground and its full gate capacitance loads the core output. In the other NAND that source floats. The side with more capacitance falls later, so the latch favoured its previous decision.

Each core output now drives an equal inverter, and a NOR set-reset latch follows the inverters. Both inverters sit in the same state during reset, so the core sees equal loads. The schematic then decided 1 mV and 50 uV inputs of alternating sign correctly at tt, with both input multiplexer settings.
