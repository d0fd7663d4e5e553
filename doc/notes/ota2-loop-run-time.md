# OTA2 loop testbench run time

## Failure

`ota2_loop` did not finish within its 30 minutes at any corner. With the `latch` leaf on OTA2's outputs, the clocked settling transient advanced only about 2 ns of simulated time a second in phase 1 and about 5 ns a second in phase 2, after the first 0.2 us with `en` low. Each phase settles for 6 us, so a run needed more than an hour at tt. The deck of commit ac4a25c was as slow, so the change of the OTA1 sink bias was not the cause.

## Cause

The latch's set-reset stage held its decision while its decision lines drove the DAC switch logic of `sc1` and `sc2`. That logic switches with the integrator phases every clock, and its gate charge kicks `dec` and `decb`. The kicks reach the set-reset stage through the output buffers, where the high output is held only through a series pair of PMOS devices carrying almost no current. Newton then needed about 25 iterations a time point, and about one time point in six was rejected.

The cause was found by bisection on copies of the deck that signoff wrote at tt, each running the first 0.6 us of phase 1 (`rusage all`, one thread, no other change).

| Copy of the deck | Newton iterations | Rejected time points | Transient time (s) |
|---|---|---|---|
| As written | 89,790 | 616 | 49.3 |
| Preamplifier and StrongARM left out | 32,346 | 170 | 16.4 |
| Set-reset stage and buffers left out | 5,210 | 0 | 2.7 |
| Latch whole, its outputs on a wire load, bench resistors on `dec` and `decb` | 5,208 | 0 | 3.7 |
| Latch whole, 1 kOhm from `dec` to vdd beside the buffer | 87,769 | 589 | 50.5 |
| Latch without preamplifier, its high output `q` also pulled to vdd by 1 kOhm | 8,655 | 0 | 4.6 |
| As written, abstol 1e-10 | 23,438 | 60 | 13.9 |

Over the first microsecond, the deck as written took 241 s and a copy with the latch left out, with bench resistors on `dec` and `decb` and 20 fF on each output, took 3.6 s.
Phase 2 first, `method=gear` and a larger vntol or gmin gave no gain.

## Fix

The bench holds the decision lines with 200 Ohm to dvdd and ground, as `ota1_loop` does, and the latch's outputs drive a 20 fF wire load of their own. The latch is still on OTA2's outputs with its strobe parked in each phase, so its input load and the DAC switch configuration are those of the macro. A run now takes about a minute a corner.

| Corner | PM (deg) | CMFB PM (deg) | UGF (MHz) |
|---|---|---|---|
| tt | 90.56 | 81.00 | 95.9 |
| ss_cold | 90.38 | 79.73 | 97.4 |
| ss_hot | 91.15 | 80.23 | 75.9 |
| ff_cold | 90.26 | 82.14 | 127.5 |

These figures come from the schematic, with `signoff sim signoff/abetrim.toml ota2_loop --corner CORNER -j 1` on commit cc9e7db.

In the macro the set-reset stage changes state every clock, and a modulator deck needs about 5 iterations a time point at tt, so this fixture is the one place where the held state dominated the run time.
