* TRIM LOGIC THROUGH D_COSIM
* The search runs as compiled Verilog in Icarus. Inputs cross at half the supply with 0.2 ns delay;
* one threshold, because a band between two would pass each rising clock edge as 0-x-1, which Verilog
* counts as two rising edges. Outputs leave with 0.2 ns edges into the kit standard cells of weaver_core.
.subckt trim_logic clk rst_n cal_en cmp pc5 pc4 pc3 pc2 pc1 pc0 gc5 gc4 gc3 gc2 gc1 gc0
+ ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 cp5 cp4 cp3 cp2 cp1 cp0 cg5 cg4 cg3 cg2 cg1 cg0
+ done sel az azth azdl strobe
ain [clk rst_n cal_en cmp pc5 pc4 pc3 pc2 pc1 pc0 gc5 gc4 gc3 gc2 gc1 gc0]
+ [dclk drst dcal dcmp dpc5 dpc4 dpc3 dpc2 dpc1 dpc0 dgc5 dgc4 dgc3 dgc2 dgc1 dgc0] to_logic
asearch [dclk drst dcal dcmp dpc5 dpc4 dpc3 dpc2 dpc1 dpc0 dgc5 dgc4 dgc3 dgc2 dgc1 dgc0]
+ [dph5 dph4 dph3 dph2 dph1 dph0 dgn5 dgn4 dgn3 dgn2 dgn1 dgn0 dcp5 dcp4 dcp3 dcp2 dcp1 dcp0 dcg5 dcg4 dcg3 dcg2 dcg1 dcg0
+ ddone dsel daz dazth dazdl dstrobe] null search
aout [dph5 dph4 dph3 dph2 dph1 dph0 dgn5 dgn4 dgn3 dgn2 dgn1 dgn0 dcp5 dcp4 dcp3 dcp2 dcp1 dcp0 dcg5 dcg4 dcg3 dcg2 dcg1 dcg0
+ ddone dsel daz dazth dazdl dstrobe]
+ [ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 cp5 cp4 cp3 cp2 cp1 cp0 cg5 cg4 cg3 cg2 cg1 cg0
+ done sel az azth azdl strobe] from_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.2n fall_delay=0.2n)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"]
.ends trim_logic
