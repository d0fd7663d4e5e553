# Run time at ff_cold

In the first full CI run the modulator bench at ff_cold was stopped by signoff after 30 minutes, the default limit of a run, so dc_tracking had no value there. The trim search took 18 minutes at ff_cold against 4 to 6 minutes at the other corners, and start-up 13 minutes against 5.

The clock generator alone shows the cause. Over 2 us it needs 125,000 Newton iterations for 9,100 time points at ff_cold, against 20,600 for 4,600 at tt. The same block at ff and 27 C needs 22,800, and at tt and -40 C 50,000, so the cost comes from the cold models, not from the faster edges or the higher supply. Waveforms show no oscillation. The options method=gear, trtol, xmu, vntol, abstol, gmin and rshunt changed the count by less than 10 %, and chgtol=1e-13 costs about 15 % here.

The modulator bench now has a limit of 120 minutes a run and the trim bench 60 minutes, so the ff_cold runs finish. Other corners are not affected.
