* Error-path offset with mismatch, multipliers through comparator, found by the on-chip search
.include $ROOT/benches/weaver_logic.inc
.param vdd=1.8
.param leak=0.2 bcm=1.25 lo1hz=380e6 lo2hz=50e6
.param phase_lsb=0.05 gain_lsb=0.01
.csparam phase_lsb={phase_lsb}
.csparam gain_lsb={gain_lsb}

* SUPPLIES
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* CLOCK, RESET AND MODE
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 249n 500n)
rclk clk_source clk 50
cclk clk 0 1p
vrst rst_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 100n 0 101n {vdd})
rrst rst_source rst_n 50
crst rst_n 0 1p
vcal cal_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rcal cal_source cal_en 50
ccal cal_en 0 1p
vpc5 pc5_source 0 {vdd}
rpc5 pc5_source pc5 50
vpc4 pc4_source 0 0
rpc4 pc4_source pc4 50
vpc3 pc3_source 0 0
rpc3 pc3_source pc3 50
vpc2 pc2_source 0 0
rpc2 pc2_source pc2 50
vpc1 pc1_source 0 0
rpc1 pc1_source pc1 50
vpc0 pc0_source 0 0
rpc0 pc0_source pc0 50
vgc5 gc5_source 0 {vdd}
rgc5 gc5_source gc5 50
vgc4 gc4_source 0 0
rgc4 gc4_source gc4 50
vgc3 gc3_source 0 0
rgc3 gc3_source gc3 50
vgc2 gc2_source 0 0
rgc2 gc2_source gc2 50
vgc1 gc1_source 0 0
rgc1 gc1_source gc1 50
vgc0 gc0_source 0 0
rgc0 gc0_source gc0 50

* SEARCH LOGIC
xlogic clk rst_n cal_en cmp pc5 pc4 pc3 pc2 pc1 pc0 gc5 gc4 gc3 gc2 gc1 gc0
+ ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 cp5 cp4 cp3 cp2 cp1 cp0 cg5 cg4 cg3 cg2 cg1 cg0
+ done sel az azth azdl strobe trim_logic

* LO2 ERRORS FROM THE DAC CODES
* The code bits are read as levels, not thresholds, so each step follows the 0.2 ns bridge edge.
* The slope step after the search adds 1 degree to th2 and 0.1 dB to the Q2 amplitude.
vstep step 0 pwl(0 0 12.81u 0 12.811u 1)
bth2 th2 0 v = ((32*v(ph5) + 16*v(ph4) + 8*v(ph3) + 4*v(ph2) + 2*v(ph1) + v(ph0)) / {vdd} - 32)
+ * {phase_lsb*3.14159265358979/180} + v(step) * {3.14159265358979/180}
bg2 g2 0 v = pwr(10, -((32*v(gn5) + 16*v(gn4) + 8*v(gn3) + 4*v(gn2) + 2*v(gn1) + v(gn0)) / {vdd} - 32)
+ * {gain_lsb/20} + v(step) * 0.005)

* LEAK PRODUCTS
* I1 = leak cos(w1 t), Q1 = leak sin(w1 t), I2 = cos(w2 t), Q2 = g2 sin(w2 t - th2), so each bk
* holds 0.1 V peak at 330 and at 430 MHz. Half of bk sits on each pin.
.param w1={2*3.14159265358979*lo1hz} w2={2*3.14159265358979*lo2hz}
bb1p s1p 0 v = {bcm} + {leak/2} * cos({w1}*time) * cos({w2}*time)
bb1n s1n 0 v = {bcm} - {leak/2} * cos({w1}*time) * cos({w2}*time)
bb2p s2p 0 v = {bcm} + {leak/2} * cos({w1}*time) * v(g2) * sin({w2}*time - v(th2))
bb2n s2n 0 v = {bcm} - {leak/2} * cos({w1}*time) * v(g2) * sin({w2}*time - v(th2))
bb3p s3p 0 v = {bcm} + {leak/2} * sin({w1}*time) * cos({w2}*time)
bb3n s3n 0 v = {bcm} - {leak/2} * sin({w1}*time) * cos({w2}*time)
bb4p s4p 0 v = {bcm} + {leak/2} * sin({w1}*time) * v(g2) * sin({w2}*time - v(th2))
bb4n s4n 0 v = {bcm} - {leak/2} * sin({w1}*time) * v(g2) * sin({w2}*time - v(th2))
rb1p s1p b1_p 1.5k
rb1n s1n b1_n 1.5k
rb2p s2p b2_p 1.5k
rb2n s2n b2_n 1.5k
rb3p s3p b3_p 1.5k
rb3n s3n b3_n 1.5k
rb4p s4p b4_p 1.5k
rb4n s4n b4_n 1.5k

* BIAS AND IF OUTPUT LOAD
xbias vdd 0 cal ib_rfi ib_rfq ib_quad ib_out ib_dacp ib_dacg ib_mth ib_mdl ib_cmp bias
xout vdd 0 b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n if_p if_n ib_out if_out
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 50k

* ERROR PATH
xmth vdd 0 b4_p b4_n b1_p b1_n b2_p b2_n b3_n b3_p eth_p eth_n ib_mth azth_d err_mult
xmdl vdd 0 b4_p b4_n b1_p b1_n b4_p b4_n b1_p b1_n edl_p edl_n ib_mdl azdl_d err_mult
xlth eth_p eth_n th_p th_n 0 err_lpf
xldl edl_p edl_n dl_p dl_n 0 err_lpf
xcmp vdd 0 th_n th_p dl_p dl_n sel_d az_d strobe_d q ib_cmp comparator

* CONTROL DRIVERS
xical cal_en 0 0 dvdd dvdd cal_b sky130_fd_sc_hd__inv_1
xjcal cal_b 0 0 dvdd dvdd cal sky130_fd_sc_hd__inv_1
xbsel sel 0 0 dvdd dvdd sel_d sky130_fd_sc_hd__buf_1
xbaz az 0 0 dvdd dvdd az_d sky130_fd_sc_hd__buf_1
xbazth azth 0 0 dvdd dvdd azth_d sky130_fd_sc_hd__buf_1
xbazdl azdl 0 0 dvdd dvdd azdl_d sky130_fd_sc_hd__buf_1
xbstb strobe 0 0 dvdd dvdd strobe_d sky130_fd_sc_hd__buf_2
xbcmp q 0 0 dvdd dvdd cmp sky130_fd_sc_hd__buf_1

* WIRE LOADS
cw_b1_p b1_p 0 25f
cw_b1_n b1_n 0 25f
cw_b2_p b2_p 0 25f
cw_b2_n b2_n 0 25f
cw_b3_p b3_p 0 25f
cw_b3_n b3_n 0 25f
cw_b4_p b4_p 0 25f
cw_b4_n b4_n 0 25f
cw_eth_p eth_p 0 5f
cw_eth_n eth_n 0 5f
cw_edl_p edl_p 0 5f
cw_edl_n edl_n 0 5f
cw_th_p th_p 0 10f
cw_th_n th_n 0 10f
cw_dl_p dl_p 0 10f
cw_dl_n dl_n 0 10f
cw_strobe strobe_d 0 10f
cw_q q 0 5f

.control
* XSPICE would cut trtol to 1 for the whole circuit; the bridges have explicit edges.
set xtrtol=7
* Steps of 0.2 ns gave the codes of 0.1 ns steps within one code on two ss_cold samples (bench
* steps of 0.05 degree and 0.02 dB then), at 60% of the time.
save v(vdd) v(done) v(eth_p) v(eth_n) v(edl_p) v(edl_n)
+ v(cp5) v(cp4) v(cp3) v(cp2) v(cp1) v(cp0) v(cg5) v(cg4) v(cg3) v(cg2) v(cg1) v(cg0)
tran 1n 13.11u 0 0.2n

* FOUND CODES
let phase_word = (32*v(cp5) + 16*v(cp4) + 8*v(cp3) + 4*v(cp2) + 2*v(cp1) + v(cp0)) / v(vdd)
let gain_word = (32*v(cg5) + 16*v(cg4) + 8*v(cg3) + 4*v(cg2) + 2*v(cg1) + v(cg0)) / v(vdd)
meas tran phase_code find phase_word at=13.1u
meas tran gain_code find gain_word at=13.1u
meas tran vdd_level find v(vdd) at=13.1u
let half = vdd_level / 2
meas tran done_rise when v(done)=$&half rise=1 td=0.2u

* MULTIPLIER OUTPUTS
* Offsets over the last 200 ns of each auto-zero (1.55 to 2.55 us and 7.05 to 8.05 us). The codes
* are final from 12.55 us, where the last gain decision and cal_done share an edge, so the windows
* before the step start 150 ns later. The 100 ns windows hold whole periods of every product.
let eth = v(eth_p) - v(eth_n)
let edl = v(edl_p) - v(edl_n)
meas tran theta_zeroed avg eth from=2.34u to=2.54u
meas tran delta_zeroed avg edl from=7.84u to=8.04u
meas tran theta_before avg eth from=12.7u to=12.8u
meas tran theta_after avg eth from=13.01u to=13.11u
meas tran delta_before avg edl from=12.7u to=12.8u
meas tran delta_after avg edl from=13.01u to=13.11u

* FIGURES
* Full scale is the output per radian or per unit of gain error, K a^2/2, which two in-phase b-node
* tones give. A search that ends on its first or last code has not found the flip, so its
* offset is not printed and the sample shows as not measured.
let offset_deg = (phase_code + 0.5 - 32) * phase_lsb
let offset_db = -(gain_code + 0.5 - 32) * gain_lsb
let phase_saturated = (phase_code lt 0.5) + (phase_code gt 62.5)
let gain_saturated = (gain_code lt 0.5) + (gain_code gt 62.5)
let theta_full_scale = (theta_after - theta_before) * 180 / 3.14159265358979
let delta_full_scale = (delta_after - delta_before) / (10^(0.005) - 1)
let theta_mult_offset_pct = 100 * theta_zeroed / theta_full_scale
let delta_mult_offset_pct = 100 * delta_zeroed / delta_full_scale
let theta_mult_offset_mv = 1e3 * theta_zeroed
let delta_mult_offset_mv = 1e3 * delta_zeroed
let theta_mult_slope_mv_per_deg = 1e3 * (theta_after - theta_before)
let delta_mult_slope_mv_per_db = 1e4 * (delta_after - delta_before)
let cal_done_us = 1e6 * done_rise
if phase_saturated eq 0
  print offset_deg
else
  echo "phase search saturated at code $&phase_code, offset_deg not measured"
end
if gain_saturated eq 0
  print offset_db
else
  echo "gain search saturated at code $&gain_code, offset_db not measured"
end
print phase_saturated gain_saturated
print theta_mult_offset_pct delta_mult_offset_pct theta_mult_offset_mv delta_mult_offset_mv
print theta_mult_slope_mv_per_deg delta_mult_slope_mv_per_db cal_done_us

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
