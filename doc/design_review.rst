Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row gives the failing case they showed, its severity, the fix taken into the plan and the test or run in this project that covers it. Rows 10 to 12 come from a second reading of the plan. Rows 13 to 16 come from a review of the trim held over temperature, rows 17 to 23 from a review of the constant-gm bias that answers it, by a reviewer who had only the specification and the changed plan, and row 24 from the second reading of the plan for model_dc.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the summing nodes at mid-rail (0.855 V at ss_cold, 1.71 V), a pfet_01v8 pair needs about 1.2 V of Vsg, so its source would sit above the rail and both OTAs are cut off.
     - high
     - Summing nodes at vcmi = 0.4 V from a second divider tap; pfet_01v8_lvt pair in its own n-well; at least 0.25 V of tail headroom at ss_cold.
     - ``ota2_loop`` at ss_cold prints ``tail_headroom_v`` (0.40 V); ``ota1_loop`` on the extracted core prints only the tail's source-drain voltage ``tail_vsd_v``, since its devices can't be probed; rows ota1_pm and ota2_pm at ss_cold.
   * - 2
     - The SC CMFB control node and the summing nodes touch only capacitors and gates, so the .ac operating point is singular and ngspice silently falls back to an arbitrary bias.
     - high
     - An ideal CMFB at DC drives the CMFB gate, and the DC return the summing nodes, each through a fixture inductor that .ac cannot see. A 40-clock run from that operating point shows where the switched-capacitor CMFB settles, and the run fails with an ``Error:`` line when the output common mode lies more than 20 mV from vcm at an operating point, or settles more than 20 mV from it.
     - ``ota1_loop`` and ``ota2_loop``; the OTA decks of the ``model`` bench, whose operating point, loop gain and .noise are taken the same way.
   * - 3
     - In phase 1 OTA1 holds through Ci1 while driving Cs2, with a higher feedback factor (0.87 against 0.71), so crossover is about 30 % higher and 60 degrees becomes about 53 degrees.
     - medium
     - ``ota1_loop`` measures both phase configurations and prints the worse figure of each.
     - ``ota1_loop``, rows ota1_ugf and ota1_pm.
   * - 4
     - Moving the code with alterparam and reset skips the section 8 flip, the code and latch multiplexers and OTA1 leaving saturation; a bench that holds trim_en high reads the trim-mode residual, up to 0.96 mV at ss_hot.
     - medium
     - The production sequence runs in one transient: start-up, trim, a bench register capturing trim_result and driving trim_code while trim_en falls, then conversion or the offset read.
     - ``modulator`` and ``trim`` (its first transient).
   * - 5
     - Strobe and capture on the same edge capture the previous decision; with the capture one edge later the seventh decision misses the 112-clock window, leaving bit 7 at its trial value (up to 1.5 mV at ss_hot).
     - high
     - Strobe on the rising edge of a step's 16th clock, capture on its falling edge, next step on the following rising edge.
     - The logic's Icarus bench reads the result at the 113th rising edge; ``trim`` and ``modulator`` read it there.
   * - 6
     - Comparing with the lower bits at -1 tests the bottom edge of the upper sub-range, so a wrong keep is never recovered (0.3 mV wrong at bit 2 gives 0.84 mV at ss_hot).
     - medium
     - For bits 1 to 3 the trial sets the lower bits to the fixed pattern nearest -w_k, so the latch compares at the centre of the overlap.
     - The logic's Icarus bench forces wrong decisions of both signs at bits 1 to 3.
   * - 7
     - The planned loop without a resonator gives 54.8 to 55.1 dB at -6 dBFS and OSR 32, leaving 1 dB for every circuit error and no way to the 57 dB stretch row.
     - medium
     - A resonator branch g = 0.0064 from OTA2's output into integrator 1 (58.3 to 58.8 dB) and an SNDR budget split into quantization, thermal and circuit parts.
     - The ``model`` bench at ss_hot, rows model_sndr and model_sndr_stretch, which prints the SNDR with and without the thermal noise of its .noise estimate.
   * - 8
     - With ordinary 10 um2 devices the NMOS sinks and PMOS sources add 2.3 and 1.9 mV to the pair's 2.4 mV, so the range covers 4.9 sigma instead of 6.
     - medium
     - A 3.0 mV budget: pair at least 12 um2, sinks at least 30 um2, sources at least 24 um2.
     - ``trim_range`` with 30 mismatch samples (untrimmed_sigma) and the goal range_sigmas.
   * - 9
     - The five DC inputs of model_dc in one run need 26 minutes, the planted faults were not counted, and a fault aimed at trimmed_offset alone costs 96 core-minutes.
     - medium
     - model_dc runs five decks in parallel; faults aim at short rows; the total is recounted.
     - CI wall time, recorded in the README with the run that made it.
   * - 10
     - A code found on the tester at 27 C is used over -40 to 85 C, but the correction I_lad/gm1 moves with gm1; a 10 % move shifts a 9 mV correction by 0.9 mV, while a bench that searches afresh at every corner never sees it.
     - medium
     - The ``trim`` bench searches at 27 C and 1.8 V in the corner's process and mismatch sample, then holds the code on the static pins and reads the offset at the corner's temperature and supply. The co-simulated logic can't be started again after ngspice's ``reset``, so these are two decks of one command bench, and both draw the same mismatch sample (checked at tt, where the two reads agree within 1 uV).
     - ``trim``, row trimmed_offset at every corner, with the ladder on a constant-gm reference (rows 13 to 23); the terms of each corner are in the trim budget (``doc/trim_budget.md``).
   * - 11
     - The loop centres OTA2's output on the latch threshold, so a 20 mV latch offset reaches integrator 1 through Cg as g/a1 = 0.0256 of it (0.51 mV at the input), which neither the trim nor its offset read sees.
     - medium
     - A preamplifier ahead of the StrongARM core sets the threshold. The ``latch_threshold`` deck of ``trim`` drives the latch alone through an up and down ramp of its input and takes the threshold from the decisions. The figure subtracts Cg/Cs1 times that threshold, with Cg/Cs1 measured from the capacitors of ``sc1`` in the simulated netlist at each corner.
     - ``trim``, row trimmed_offset, which prints ``latch_threshold_mv``, ``resonator_ratio`` and ``latch_share_mv`` for every sample at every corner.
   * - 12
     - A read exactly 112 clocks after trim_en coincides with the capture of the last bit, so a tester strobing on that edge can store bit 7 at its trial value.
     - high
     - The read point is the 113th rising edge after trim_en rises, with trim_en still high and the result held.
     - ``trim`` and ``modulator`` read there; the logic's Icarus bench checks the result there.
   * - 13
     - A resistor-based gm reference brings the resistor's spread (res_high_po +-12.5 % at res high and low) into the reach A, which then spans about 1.35 times from ff_cold to ss_hot; holding 18 mV at ff_cold, a 3.5-sigma die at ss_hot reaches 1.06 mV.
     - high
     - The reach is scaled to 24 mV at tt so that the least-range corner keeps 19.3 mV, and the trim budget is written per corner with its measured terms (``doc/trim_budget.md``). The resistor's temperature coefficient is not nulled, because res_xhigh_po has none in ngspice (row 17).
     - ``trim`` at every corner (8 samples); ``trim_range`` of ``signoff/trimcore.toml`` prints ``reach_tracking_pct`` on the extracted core; ``make trim-record`` (30 samples at each of the four corners, all 120 within 1 mV, worst 0.619 mV at ss_hot).
   * - 14
     - A latch with a threshold of a few millivolts has many times the input area, loads OTA2 in phase 2 and slows the decision, leaving no time for the set-reset latch and the DAC switches.
     - high
     - ``ota2_loop`` loads OTA2 with the latch leaf and sc2; the latch's strobe-to-``bs`` delay is printed at every corner.
     - ``ota2_loop``; ``strobe_delay_ns`` of ``trim`` (from the latch deck) at ss_cold and ss_hot.
   * - 15
     - Drawing ota1, trim_ladder and trim_mirror as three cells leaves trimp, trimn, outa and outb out of LVS and extraction, so a mirror output crossed to the wrong folding node passes.
     - high
     - ``trimcore`` is one drawn cell in place of its three leaves, and the layout fault is aimed at its LVS.
     - ``lvs`` of ``signoff/trimcore.toml`` and its planted fault.
   * - 16
     - Splitting the modulator alone does not bring CI to 30 minutes: the 32 whole-macro searches and the cold clock generator take most of the core-minutes.
     - medium
     - The clock generator's drivers are sized to their loads. The search deck holds integrator 2 as its load only and waits 30 clocks before trim_en, the held code is read in decks of the trim core and of the latch alone, ``modulator`` searches once and runs its two DC inputs from power-up as two decks side by side, and every simulation uses KLU (design note Run time of the trim bench).
     - CI wall time and the bench-time table in the README.
   * - 17
     - res_xhigh_po shows no temperature coefficient in ngspice, because its body is an expression resistor whose tc1 and tc2 ngspice ignores, so a mix of res_high_po and res_xhigh_po would look flat in simulation and drift on silicon.
     - medium
     - The core's resistor is res_high_po alone, and its coefficient (-2.6 % at -40 C, +3.1 % at 85 C at tt) is carried in the budget.
     - ``make resistor-tc`` (``tests/cases/resistor_tc.sp``), recorded in ``doc/trim_budget.md``.
   * - 18
     - The plan's drift term counts only the resistor's coefficient; with gm1's own drift against 1/R and the supply, a stand-in of the core moved A by -9.7 % at ff_cold and +7.5 % at ss_hot, and a 3.5-sigma die came to about 1.55 mV.
     - high
     - The drift was measured in the trim core with the real ladder and mirrors instead of the stand-in.
     - ``trim_range`` of ``signoff/trimcore.toml`` prints ``reach_tracking_pct`` at every corner; ``trim`` holds the searched code at the corner.
   * - 19
     - The range row at ff_cold with the supply and gm1's drift included comes to 18.2 mV in the stand-in, 1 % above the limit before extraction.
     - medium
     - Measured in the real core instead.
     - ``trim_range`` and the drawn core's ``core_trim_range`` at ff_cold, schematic and extracted.
   * - 20
     - gm1 follows 1/R and takes res_high_po's spread, and the core current falls to about 0.6 times its typical value at ss_cold, so UGF at ss_hot and slew at ss_cold must be checked again.
     - medium
     - Checked on the schematics at every corner before the change was taken.
     - ``ota1_loop`` (ota1_ugf at ss_hot), ``modulator`` at every corner (settling and slew in the loop).
   * - 21
     - The trim figure adds only OTA1's unity-gain offset and the latch share, so OTA2's offset, charge injection and the mode difference (0.25 mV in the budget) are not measured.
     - medium
     - No fix in the trim bench. OTA2's offset reaches the input divided by integrator 1's gain, and the charge injection of the trim short is gone once trim_en falls; the whole-loop error is measured by ``modulator`` at +-0.25 FS.
     - ``modulator`` (dc_error_pct at every corner); ``model_dc`` compares the model's DC transfer with the transistors at tt (row model_agreement).
   * - 22
     - A 4 mV latch threshold for each of 8 samples is about 1.8 sigma, so a 3.5-sigma latch reaches about 7.8 mV and 0.2 mV at the input.
     - low
     - The preamplifier brings the threshold's spread to about 1 mV (one sigma), so a 3.5-sigma latch reaches about 3.5 mV and 0.1 mV at the input, which the budget carries.
     - ``doc/trim_budget.md``; ``latch_threshold_mv`` of ``trim``.
   * - 23
     - The ladder's path from iref stays on while ``en`` is low, so the mirrors keep sinking current from the folding nodes.
     - low
     - vbl is pulled to vdd and the reference diode to ground while ``en`` is low (switches MOFF9 and MOFF1 in ``bias``).
     - ``startup`` starts from ``en`` low with every node reset.
   * - 24
     - model_dc's mid code 64 is no zero code: it sets about -0.11 A, 2.3 to 3.8 mV (0.13 to 0.21 % FS) against the 0.5 % FS row, while the model would hold only the residual.
     - medium
     - Both views hold the code that the search finds on the nominal die at tt, and the model takes OTA1's offset at that code from the trim core's deck.
     - ``model_dc`` at tt (row model_agreement; ``make model-dc`` writes its record, ``doc/model_dc.md``).

Third round: beyond the specification
-------------------------------------

Once every locked row was met on the extracted trim core, the plan to cut the CI time, to record the converter's tone on transistors and to draw the rest of the signal path was reviewed once more. The rows below keep the numbers of that review, which are not those of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - An acceptance test of xtrtol=7 that allows a code to flip where two residuals straddle zero accepts a bias of a whole step (0.32 to 0.46 mV in the sample seen), more than the row's margin, and the comparison left out ss_cold and ff_cold.
     - high
     - At each of the seven strobes of the search, OTA1's differential output under xtrtol=7 and under trtol 1, referred to its input through its open-loop gain, may differ by at most 0.05 mV, at all four corners on four samples. A search that ends on another code is accepted only where the residual at the strobe in which the codes part lies within 0.05 mV of zero. Otherwise the ``trim`` bench keeps a lower xtrtol.
     - ``make trtol-compare`` and its record Truncation tolerance comparison; the design note CI run time.
   * - 18
     - The 30-minute CI target did not follow from the plan's own numbers: the bench table was estimated at 250 core-minutes before any run, and CI measured 97 to 108 minutes on 8 cores.
     - medium
     - The plan carries measured times. The README's bench-time table gives each bench's time with the CI run that made it. An overrun of the 30 minutes would stand in ``signoff/pending`` with its cause, and there is none, since the CI run of commit ccb3ce5 took 24 minutes.
     - README, section CI time, with the CI run of commit ccb3ce5 (24 minutes on 8 cores, the longest run 21.3 minutes).
   * - 19
     - A 4096-clock SNDR record cannot tell a 1 dB difference from its own scatter, and the third harmonic lands in band only for a tone at bin 21 or below.
     - medium
     - The tone sits at bin 17 of 4096 clocks, so both harmonics fall in band, and the record reports SNR, HD2 and HD3 beside the SNDR. Each transistor record is compared with the mean, standard deviation and range of 16 model records of the same tone and length at evenly spaced starting phases, linear and noiseless, and the same records on the OTAs' measured curves, without and with noise, stand beside them.
     - ``make tone-record`` and its record Tone record (commit f96f023), with the spectrum code's tests in ``tests/test_spectrum.tcl``.
   * - 20
     - Every deck that holds the co-simulated logic ran with trtol 1, because ngspice cuts trtol from 7 to 1 for any XSPICE device and overrides an ``.option trtol``.
     - high
     - ``modulator.sp``, ``trim_search.sp`` and ``startup.sp`` set xtrtol=7 in their control blocks unless the run's ``.spiceinit`` sets its own, and the comparison of row 17 accepts it. A ``modulator`` deck at tt took 150,398 Newton iterations and 28,241 time points against 390,405 and 76,257 with trtol 1.
     - The comparison record of row 17; the CI run of commit ccb3ce5, 24 minutes on 8 cores against 97 to 108 before (README, section CI time).
   * - 21
     - The transistors convert a -6 dBFS tone 2 to 4 dB below the model, with a third harmonic at -61.3 dBc (tt) and -59.1 dBc (ss_hot).
     - high
     - OTA1's gain falls with its output swing, from 125 at zero to 36 at 0.5 V differential at tt, because its top source is in triode and both cascodes leave saturation at about 0.25 V a side. The model on each OTA's measured static transfer gives the same loss (54.0 dB and -59.7 dBc at ss_hot, mean of 16 records), and with OTA1's curve alone nearly all of it. Both integrators are scaled by one half with the NTF kept: Ci1 is 16 units of 250 fF a side, Cg 26 fF and Cd2 63 fF, so integrator 1 swings within about 0.3 V a side. The tone record then gives 58.70 dB and -76.3 dBc at ss_hot, within the linear model records' 59.49 +- 1.01 dB and below their -70.7 dBc floor. At tt it gives 47.96 dB, because the latch's output rose once at a falling clock edge and the DAC took the wrong sign for one phase (design note Latch output at the falling clock edge), so the tt record stays open in ``signoff/pending``. The model now takes each OTA's curve from a DC sweep of its loop testbench at the row's corner, and the SNDR row is judged on it.
     - Tone record at tt and ss_hot (commit f96f023); design note OTA1 gain against output swing; ``model.sndr_linear_db`` and ``model_dc.agreement_linear_pct`` beside the rows' figures in CI.
