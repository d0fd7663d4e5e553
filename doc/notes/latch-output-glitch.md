# Latch output at the falling clock edge

The bitstream `bs` is set once a clock. The StrongARM core decides on the rising edge of `clk`, the set-reset latch behind it holds the decision, and the DAC of both integrators takes it in the integrating phase, which starts at the falling edge.

## Failure

In the tone record at tt (record Tone record, commit f96f023, `benches/tone.sp` with code 68), `bs` rose at 181.351 us, on a falling edge of `clk`, and stayed high for the whole integrating phase. At the rising edge before it, 181.327 us, the latch had decided low, with OTA2's differential output at -0.1025 V, far from its threshold. Integrator 1 therefore took the DAC charge of the wrong sign once, which a fit of integrator 1's step to its input, the bit and OTA2's output shows as a residual of -0.444 V at clock 3626, against a residual of at most 0.006 V at every other clock of the record. The loop corrects the state within a few clocks, but the error enters at the input unshaped, so the record's in-band floor rises by about 11 dB and the SNDR falls from about 58 to 47.96 dB. At the next rising edge the latch decided low again, correctly.

The same circuit at tt, converted once before with 78 settling clocks in place of 64 (so the bitstream differs from the first clocks on), and the record at ss_hot show no such event in 4096 clocks each.

## Open

The cause is not known. It can be a race in the set-reset latch when the StrongARM core precharges at the falling edge, or a time step that xtrtol=7 lets ngspice take across that edge. A short deck of the latch leaf alone, driven at -0.1 V with the clock generator's edges and the decision held low before it, run with xtrtol=7 and with trtol 1, is the next step. Until then the tone record at tt stays open in `signoff/pending`.
