* Trim search logic, co-simulated with Icarus

.subckt trim_logic clk rst_n trim_en dec tc1 tc2 tc3 tc4 tc5 tc6 tc7
+ b1 b2 b3 b4 b5 b6 b7 s8 mode short r1 r2 r3 r4 r5 r6 r7 done dvdd vss

* Sample the inputs at half the logic supply
* One threshold and no undefined band, because a clock passing through X would
* give Icarus two rising edges.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(trim_en vss) %vd(dec vss)
+ %vd(tc1 vss) %vd(tc2 vss) %vd(tc3 vss) %vd(tc4 vss) %vd(tc5 vss) %vd(tc6 vss) %vd(tc7 vss)]
+ [d_clk d_rst_n d_trim_en d_dec d_tc1 d_tc2 d_tc3 d_tc4 d_tc5 d_tc6 d_tc7] logic_input
.model logic_input adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=50p fall_delay=50p

* Load each input with one standard-cell pin
cclk clk vss 2f
crst_n rst_n vss 2f
ctrim_en trim_en vss 2f
cdec dec vss 2f
ctc1 tc1 vss 2f
ctc2 tc2 vss 2f
ctc3 tc3 vss 2f
ctc4 tc4 vss 2f
ctc5 tc5 vss 2f
ctc6 tc6 vss 2f
ctc7 tc7 vss 2f

* Run trim_search
* The flip-flops take reset on an edge of rst_n or clk, not on its level, so
* every output stays at the 0 that d_cosim starts with until the first edge.
asearch [d_clk d_rst_n d_trim_en d_dec d_tc1 d_tc2 d_tc3 d_tc4 d_tc5 d_tc6 d_tc7]
+ [d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_s8 d_mode d_short d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_r7 d_done]
+ trim_search_image
* signoff links the image named with $ROOT into each run folder. ngspice hands
* the path to vvp lowercased and unexpanded, so a plain run started in the
* project root includes build/logic/trim_logic.spice, which make logic writes
* with a relative path. A missing image is only a warning in ngspice.
.model trim_search_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_search.vvp"]
+ delay=300p

* Drive the outputs between the logic rails
aoutputs [d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7 d_s8 d_mode d_short d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_r7 d_done]
+ [%vd(b1 vss) %vd(b2 vss) %vd(b3 vss) %vd(b4 vss) %vd(b5 vss) %vd(b6 vss) %vd(b7 vss)
+ %vd(s8 vss) %vd(mode vss) %vd(short vss)
+ %vd(r1 vss) %vd(r2 vss) %vd(r3 vss) %vd(r4 vss) %vd(r5 vss) %vd(r6 vss) %vd(r7 vss) %vd(done vss)]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=2f t_rise=300p t_fall=300p

.ends trim_logic
