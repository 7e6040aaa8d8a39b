* BENCH AROUND THE CORE AND ITS LOGIC
* Defaults; a deck sets its own values after this include.
.param rf_hz=435Meg rf_volts=0.01 lo1_phase=3 lo1_gain=0.5
.param phase_code=32 gain_code=32 cal_at=1 logic_lag=0
.param lo2_gain=0

* SUPPLIES
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* RF PORT
vrf rf_source 0 SIN(0 {rf_volts} {rf_hz} 0 0 0)
rrf rf_source rf_in 50

* LO1
* The phase and gain error sit on Q, which lags I by 90 degrees plus lo1_phase.
vlo1ip lo1_ip_source 0 SIN(0 0.4 380Meg 0 0 90)
vlo1in lo1_in_source 0 SIN(0 0.4 380Meg 0 0 -90)
vlo1qp lo1_qp_source 0 SIN(0 {0.4*pwr(10,lo1_gain/20)} 380Meg 0 0 {-lo1_phase})
vlo1qn lo1_qn_source 0 SIN(0 {0.4*pwr(10,lo1_gain/20)} 380Meg 0 0 {180-lo1_phase})
rlo1ip lo1_ip_source lo1_ip 50
rlo1in lo1_in_source lo1_in 50
rlo1qp lo1_qp_source lo1_qp 50
rlo1qn lo1_qn_source lo1_qn 50

* LO2
* lo2_gain (dB) scales Q, for the slope of the gain detector.
vlo2ip lo2_ip_source 0 SIN(0 0.1 50Meg 0 0 90)
vlo2in lo2_in_source 0 SIN(0 0.1 50Meg 0 0 -90)
vlo2qp lo2_qp_source 0 SIN(0 {0.1*pwr(10,lo2_gain/20)} 50Meg 0 0 0)
vlo2qn lo2_qn_source 0 SIN(0 {0.1*pwr(10,lo2_gain/20)} 50Meg 0 0 180)
rlo2ip lo2_ip_source lo2_ip 50
rlo2in lo2_in_source lo2_in 50
rlo2qp lo2_qp_source lo2_qp 50
rlo2qn lo2_qn_source lo2_qn 50

* CLOCK, RESET AND MODE
vclk clk_source 0 PULSE(0 {vdd} 50n 1n 1n 249n 500n)
rclk clk_source clk 50
cclk clk 0 1p
vrst rst_source 0 PWL(0 {vdd} 20n {vdd} 21n 0 100n 0 101n {vdd})
rrst rst_source rst_n 50
crst rst_n 0 1p
vcal cal_source 0 PWL(0 0 {cal_at} 0 {cal_at+1n} {vdd})
rcal cal_source cal_en 50
ccal cal_en 0 1p
* A detector sweep holds the logic in normal mode with logic_lag, so the static codes reach the DACs
* while the analog blocks calibrate.
vlogic_cal logic_cal_source 0 PWL(0 0 {cal_at+logic_lag} 0 {cal_at+logic_lag+1n} {vdd})
rlogic_cal logic_cal_source logic_cal 50
clogic_cal logic_cal 0 1p

* STATIC CODES
vpc5 pc5_source 0 {vdd*(floor(phase_code/32)-2*floor(phase_code/64))}
rpc5 pc5_source pc5 50
vpc4 pc4_source 0 {vdd*(floor(phase_code/16)-2*floor(phase_code/32))}
rpc4 pc4_source pc4 50
vpc3 pc3_source 0 {vdd*(floor(phase_code/8)-2*floor(phase_code/16))}
rpc3 pc3_source pc3 50
vpc2 pc2_source 0 {vdd*(floor(phase_code/4)-2*floor(phase_code/8))}
rpc2 pc2_source pc2 50
vpc1 pc1_source 0 {vdd*(floor(phase_code/2)-2*floor(phase_code/4))}
rpc1 pc1_source pc1 50
vpc0 pc0_source 0 {vdd*(phase_code-2*floor(phase_code/2))}
rpc0 pc0_source pc0 50
vgc5 gc5_source 0 {vdd*(floor(gain_code/32)-2*floor(gain_code/64))}
rgc5 gc5_source gc5 50
vgc4 gc4_source 0 {vdd*(floor(gain_code/16)-2*floor(gain_code/32))}
rgc4 gc4_source gc4 50
vgc3 gc3_source 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
rgc3 gc3_source gc3 50
vgc2 gc2_source 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
rgc2 gc2_source gc2 50
vgc1 gc1_source 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
rgc1 gc1_source gc1 50
vgc0 gc0_source 0 {vdd*(gain_code-2*floor(gain_code/2))}
rgc0 gc0_source gc0 50

* CORE AND LOGIC
xcore vdd 0 dvdd 0 rf_in lo1_ip lo1_in lo1_qp lo1_qn lo2_ip lo2_in lo2_qp lo2_qn if_p if_n cal_en
+ ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 sel az azth azdl strobe cmp weaver_core
xlogic clk rst_n logic_cal cmp pc5 pc4 pc3 pc2 pc1 pc0 gc5 gc4 gc3 gc2 gc1 gc0
+ ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 cp5 cp4 cp3 cp2 cp1 cp0 cg5 cg4 cg3 cg2 cg1 cg0
+ done sel az azth azdl strobe trim_logic

* IF LOAD
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 50k
