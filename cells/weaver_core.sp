.subckt weaver_core vdd vss dvdd dvss rf_in lo1_ip lo1_in lo1_qp lo1_qn lo2_ip lo2_in lo2_qp lo2_qn if_p if_n
+ cal_en ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 sel az azth azdl strobe cmp

* BIAS
xbias vdd vss cal ib_rfi ib_rfq ib_quad ib_out ib_dacp ib_dacg ib_mth ib_mdl ib_cmp bias

* RF MIXERS
xlo1 vdd vss lo1_ip lo1_in lo1_qp lo1_qn lo1d_ip lo1d_in lo1d_qp lo1d_qn ib_rfq lo1_limiter
xrf vdd vss rf_in lo1d_ip lo1d_in lo1d_qp lo1d_qn ii_p ii_n iq_p iq_n ib_rfi cal cal_b rf_mixer

* LO2 TRIM
xapi vdd vss lo2_ip lo2_in li_p li_n api_ph api_gm allpass
xapq vdd vss lo2_qp lo2_qn lq_p lq_n apq_ph apq_gm allpass
xdacp vdd vss ib_dacp ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d ph5_b ph4_b ph3_b ph2_b ph1_b ph0_b api_ph apq_ph trim_dac
xdacg vdd vss ib_dacg gn5_d gn4_d gn3_d gn2_d gn1_d gn0_d gn5_b gn4_b gn3_b gn2_b gn1_b gn0_b api_gm apq_gm trim_dac

* IF MIXERS AND OUTPUT
* ML1 to ML4 are drawn, and the benches simulate their extraction.
xcoupling vdd vss ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail ib_quad if_coupling
xquad vdd vss fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ml_quad
xout vdd vss b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n if_p if_n ib_out if_out

* ERROR PATH
* theta takes (b4 - b1)(b2 - b3), so b3 enters the y port crossed
xmth vdd vss b4_p b4_n b1_p b1_n b2_p b2_n b3_n b3_p eth_p eth_n ib_mth azth_d err_mult
xmdl vdd vss b4_p b4_n b1_p b1_n b4_p b4_n b1_p b1_n edl_p edl_n ib_mdl azdl_d err_mult
xlth eth_p eth_n th_p th_n vss err_lpf
xldl edl_p edl_n dl_p dl_n vss err_lpf
* The comparator answers 1 for "raise the code": V_theta rises with the phase code, so it enters crossed,
* and V_Delta falls with the gain code, so it enters straight.
xcmp vdd vss th_n th_p dl_p dl_n sel_d az_d strobe_d q ib_cmp comparator

* CODE DRIVERS
xip5 ph5 dvss dvss dvdd dvdd ph5_b sky130_fd_sc_hd__inv_1
xip4 ph4 dvss dvss dvdd dvdd ph4_b sky130_fd_sc_hd__inv_1
xip3 ph3 dvss dvss dvdd dvdd ph3_b sky130_fd_sc_hd__inv_1
xip2 ph2 dvss dvss dvdd dvdd ph2_b sky130_fd_sc_hd__inv_1
xip1 ph1 dvss dvss dvdd dvdd ph1_b sky130_fd_sc_hd__inv_1
xip0 ph0 dvss dvss dvdd dvdd ph0_b sky130_fd_sc_hd__inv_1
xjp5 ph5_b dvss dvss dvdd dvdd ph5_d sky130_fd_sc_hd__inv_1
xjp4 ph4_b dvss dvss dvdd dvdd ph4_d sky130_fd_sc_hd__inv_1
xjp3 ph3_b dvss dvss dvdd dvdd ph3_d sky130_fd_sc_hd__inv_1
xjp2 ph2_b dvss dvss dvdd dvdd ph2_d sky130_fd_sc_hd__inv_1
xjp1 ph1_b dvss dvss dvdd dvdd ph1_d sky130_fd_sc_hd__inv_1
xjp0 ph0_b dvss dvss dvdd dvdd ph0_d sky130_fd_sc_hd__inv_1
xig5 gn5 dvss dvss dvdd dvdd gn5_b sky130_fd_sc_hd__inv_1
xig4 gn4 dvss dvss dvdd dvdd gn4_b sky130_fd_sc_hd__inv_1
xig3 gn3 dvss dvss dvdd dvdd gn3_b sky130_fd_sc_hd__inv_1
xig2 gn2 dvss dvss dvdd dvdd gn2_b sky130_fd_sc_hd__inv_1
xig1 gn1 dvss dvss dvdd dvdd gn1_b sky130_fd_sc_hd__inv_1
xig0 gn0 dvss dvss dvdd dvdd gn0_b sky130_fd_sc_hd__inv_1
xjg5 gn5_b dvss dvss dvdd dvdd gn5_d sky130_fd_sc_hd__inv_1
xjg4 gn4_b dvss dvss dvdd dvdd gn4_d sky130_fd_sc_hd__inv_1
xjg3 gn3_b dvss dvss dvdd dvdd gn3_d sky130_fd_sc_hd__inv_1
xjg2 gn2_b dvss dvss dvdd dvdd gn2_d sky130_fd_sc_hd__inv_1
xjg1 gn1_b dvss dvss dvdd dvdd gn1_d sky130_fd_sc_hd__inv_1
xjg0 gn0_b dvss dvss dvdd dvdd gn0_d sky130_fd_sc_hd__inv_1

* CONTROL DRIVERS
xical cal_en dvss dvss dvdd dvdd cal_b sky130_fd_sc_hd__inv_1
xjcal cal_b dvss dvss dvdd dvdd cal sky130_fd_sc_hd__inv_1
xbsel sel dvss dvss dvdd dvdd sel_d sky130_fd_sc_hd__buf_1
xbaz az dvss dvss dvdd dvdd az_d sky130_fd_sc_hd__buf_1
xbazth azth dvss dvss dvdd dvdd azth_d sky130_fd_sc_hd__buf_1
xbazdl azdl dvss dvss dvdd dvdd azdl_d sky130_fd_sc_hd__buf_1
xbstb strobe dvss dvss dvdd dvdd strobe_d sky130_fd_sc_hd__buf_2
xbcmp q dvss dvss dvdd dvdd cmp sky130_fd_sc_hd__buf_1

* WIRE LOADS
* Estimated from the floorplan, one capacitor a net. The four b nets carry equal loads.
cw_ii_p ii_p vss 15f
cw_ii_n ii_n vss 15f
cw_iq_p iq_p vss 15f
cw_iq_n iq_n vss 15f
cw_li_p li_p vss 20f
cw_li_n li_n vss 20f
cw_lq_p lq_p vss 20f
cw_lq_n lq_n vss 20f
cw_fi_p fi_p vss 10f
cw_fi_n fi_n vss 10f
cw_fq_p fq_p vss 10f
cw_fq_n fq_n vss 10f
cw_gi_p gi_p vss 10f
cw_gi_n gi_n vss 10f
cw_gq_p gq_p vss 10f
cw_gq_n gq_n vss 10f
cw_b1_p b1_p vss 25f
cw_b1_n b1_n vss 25f
cw_b2_p b2_p vss 25f
cw_b2_n b2_n vss 25f
cw_b3_p b3_p vss 25f
cw_b3_n b3_n vss 25f
cw_b4_p b4_p vss 25f
cw_b4_n b4_n vss 25f
cw_eth_p eth_p vss 5f
cw_eth_n eth_n vss 5f
cw_edl_p edl_p vss 5f
cw_edl_n edl_n vss 5f
cw_th_p th_p vss 10f
cw_th_n th_n vss 10f
cw_dl_p dl_p vss 10f
cw_dl_n dl_n vss 10f
cw_api_ph api_ph vss 10f
cw_apq_ph apq_ph vss 10f
cw_api_gm api_gm vss 10f
cw_apq_gm apq_gm vss 10f
cw_strobe strobe_d vss 10f
cw_q q vss 5f
.ends weaver_core
