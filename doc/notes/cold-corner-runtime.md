# Run time at ff_cold

In the first full CI run the modulator bench at ff_cold was stopped by signoff after 30 minutes, the default limit of a run, so dc_tracking had no value there. The trim search took 18 minutes at ff_cold against 4 to 6 minutes at the other corners, and start-up 13 minutes against 5.

The clock generator alone shows the cause. Over 2 us it needs 125,000 Newton iterations for 9,100 time points at ff_cold, against 20,600 for 4,600 at tt. The same block at ff and 27 C needs 22,800, and at tt and -40 C 50,000, so the cost comes from the cold models, not from the faster edges or the higher supply. Waveforms show no oscillation. The options method=gear, trtol, xmu, vntol, abstol, gmin and rshunt changed the count by less than 10 %, and chgtol=1e-13 costs about 15 % here.

The modulator bench now has a limit of 120 minutes a run and the trim bench 60 minutes, so the ff_cold runs finish. Other corners are not affected.

A second look with the clock generator alone over 2 us (ngspice 45, one thread) puts the cost in the four integrator-phase drivers, not in the non-overlap core. With estimated gate loads of 20 to 120 fF on its outputs the block needs 150,800 iterations at ff_cold against 21,000 at tt; without the phase drivers it needs 51,700 at ff_cold, and the non-overlap core alone 19,100 against 12,600 at tt. Two equal inverters of 8 um and 16 um in a chain need 2.2 times the iterations at -40 C that they need at 27 C, while one such inverter into a linear 20 fF load needs 1.1 times. Splitting the devices into fingers or into parallel instances changes little, so the cost is the cold model of a wide nfet driving another wide gate, not a width bin. Halving the output inverters of the drivers cuts the count to 100,300, and leaving out the p1b and p2b drivers, which load only their wire, to 121,100; neither brings ff_cold near tt, and neither is in the design. chgtol at the kit's default of 1e-14 cuts the unloaded block's count at ff_cold by 6 % and doubles it at tt.
