# Latch noise in the model

The latch leaf holds the input multiplexer, a resistively loaded preamplifier and the StrongARM core. The preamplifier runs without a clock while `en` is high, and the core takes its output at the rising edge of the strobe. The noise of one decision is therefore the preamplifier's output noise at that instant, plus what the core's input pair adds while it integrates, both referred to the latch inputs through the preamplifier gain. The model adds this as a seeded normal sample to OTA2's output at every decision (`noise_latch`, V rms).

Devices are silent in an ngspice transient, so every latch noise figure is a .noise estimate and is marked as one.

## How the figure is made

The `model` bench runs `benches/latch_noise.sp` at its corner after the OTA2 deck, because the deck needs OTA2's output common mode (`output_cm_v` of the OTA2 deck, in the integrating phase with the CMFB held). The deck holds the latch leaf as follows:

- Both inputs of the normal path sit at that common mode, each through 3 kOhm with 0.5 pF as in the threshold testbench, and the multiplexer selects the normal path. The trim path inputs sit at the same level.
- The bench's own resistors carry `noisy=0`, so only the leaf's devices, including its res_high_po loads and tail, add noise.
- The strobe is low, so the core is precharged and the preamplifier sits at the operating point it has when the strobe rises.
- The decision lines carry the loads of the threshold testbench (79 fF and 27 fF).

The deck then measures three things:

1. The preamplifier gain, `preamp_gain`, with an AC drive at 100 kHz. The input is quasi-static over a clock, so the gain well below the preamplifier's pole is the one that applies to the signal.
2. The preamplifier's output noise, `preamp_noise_uv`, from `.noise` of v(pp, pn), integrated from 1 kHz to 10 GHz. The core samples the preamplifier output at the strobe edge, so the whole output spectrum counts, and its bandwidth is the preamplifier's own noise bandwidth. The lower limit is close to the 1.22 kHz bin of the 16384-clock record, below which noise acts as a slow offset. The upper limit lies far above the preamplifier's pole. The core's integration window of about 0.8 ns would roll off the part above several hundred MHz, which the estimate leaves in, so the figure errs high. The deck switches to the sparse solver and deletes its save lines before `.noise`, because KLU breaks that analysis.
3. The integral of the core input pair's gm, `core_gm_integral_ff`, from a transient in which the strobe rises once with a 1 mV input. The window runs from the strobe crossing half of dvdd until the common mode of the core outputs has fallen by the threshold of the core's PMOS loads, where regeneration takes over (`core_window_ns`).

A .noise run of the regenerating core is not meaningful, so the core's share is an estimate from that integral. Each input device's channel noise current charges its output node over the window, and against the signal charge it gives 4 k T gamma over the gm integral at the core inputs. The channel noise factor gamma is taken as 1 rather than 2/3. The bench adds this in quadrature to the preamplifier's output noise and divides by the preamplifier gain (`modelfig::core_noise` and `modelfig::latch_noise` in `scripts/model_figures.tcl`).

## Results at ss_hot

The figures come from `signoff sim signoff/abetrim.toml model --corner ss_hot -j 1 --out build/signoff/noise-model` on commit 85da851. The trim core is extracted and the other blocks are schematics, on the nominal die.

| Figure | Value |
|---|---|
| OTA2 output common mode, latch input | 0.839 V |
| Preamplifier output common mode | 1.118 V |
| Preamplifier gain at 100 kHz | 10.15 |
| Preamplifier output noise, 1 kHz to 10 GHz (.noise estimate) | 2696 uV rms |
| Core window, strobe edge to regeneration | 0.79 ns |
| Core gm integral over the window | 384 fF |
| Preamplifier share at the latch inputs (.noise estimate) | 265.5 uV rms |
| Core share at the latch inputs (estimate from the gm integral) | 22.4 uV rms |
| `latch_noise_uv`, latch noise per decision at its inputs (.noise estimate) | 266.5 uV rms |

With this latch noise and the 222 uV rms input-referred thermal noise, the model gives `sndr_db` = 58.81 dB at -6 dBFS. Without either noise term, `sndr_noiseless_db` is 58.41 dB, the same figure that the bench gave on commit cc9e7db, before the latch noise was added (run in the same way with `--out build/signoff/noise-model-base`, `sndr_db` 58.44 dB there). The latch noise changes the sequence of decisions, so the difference between the two figures is not the latch's share of the noise. The loop shapes noise at the latch by its second-order noise transfer, so a term of this size lies far below the quantization noise in the 312.5 kHz band.

## What the figure leaves out

- OTA2's own output noise reaches the latch in the same way, and the model does not hold it.
- Flicker noise of the preamplifier is part of the integrated figure, but the model draws an independent sample at every decision, so its correlation from clock to clock is not modelled.
- The figures are for the nominal die. The deck is not run with mismatch samples.
