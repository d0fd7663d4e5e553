# Trim search reset held from time zero

The first run of the trim search testbench held `rst_n` low from time zero and released it 10 ns later, before any clock edge. The first search then returned X on every output. The flip-flops take their asynchronous reset on a falling edge of `rst_n` or on a clock edge while it is low, and a net that starts low has no falling edge, so no flip-flop was ever reset.

The co-simulation in ngspice shows the same thing. d_cosim sets every Icarus input to 0 before the processes wait on an edge, so a reset held from time zero takes effect only at the first clock edge. Until then every output stays at the 0 that d_cosim starts it with, including `sec8` and `code`, and the operating point sees those zeros as well. In a throwaway deck with the clock's first rising edge at 25 ns, `sec8` rose at 25.65 ns rather than at reset.

The testbench now drives `rst_n` from unknown to low after 1 ns and releases it 10 ns later. The reset test also starts with `rst_n` unknown and then drives it low. A bench that co-simulates the logic must give it at least one clock edge with `rst_n` low before it relies on the outputs. The production sequence, with 100 clocks before `trim_en` rises, does so.
