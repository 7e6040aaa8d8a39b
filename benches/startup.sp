Bias reference start-up from a supply ramp
.param vdd=1.8

* SUPPLY RAMP
vvdd vdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {vdd})

* CALIBRATION MODE THROUGH THE CORE'S DRIVERS
vcal cal_source 0 pwl(0 0 1u {vdd})
rcal cal_source cal_en 50
ccal cal_en 0 1p
xical cal_en 0 0 dvdd dvdd cal_b sky130_fd_sc_hd__inv_1
xjcal cal_b 0 0 dvdd dvdd cal sky130_fd_sc_hd__inv_1

* BIAS WITH RECEIVING DIODES
xbias vdd 0 cal ib_rfi ib_rfq ib_quad ib_out ib_dacp ib_dacg ib_mth ib_mdl ib_cmp bias
vsense ib_rfi d_rfi 0
xdrfi d_rfi d_rfi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrfq ib_rfq ib_rfq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdquad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdout ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddacp ib_dacp ib_dacp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddacg ib_dacg ib_dacg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmth ib_mth ib_mth 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmdl ib_mdl ib_mdl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vsense) i(vvdd) @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
tran 5n 20u 0 5n

* SETTLING
let ib = i(vsense)
let ib_final = ib[length(ib) - 1]
let band = abs(ib - ib_final) - 0.02*abs(ib_final)
meas tran settle_time when band=0 cross=last
let half = ib - 0.5*ib_final
meas tran start_time when half=0 cross=1
let start_us = start_time*1e6
let settle_us = settle_time*1e6
let ib_ua = 1e6*ib_final
let idd_ma = -1e3*i(vvdd)[length(ib) - 1]
let startup_kick_a = @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id][length(ib) - 1]
let startup_pullup_ua = 1e6*@m.xbias.xms1.msky130_fd_pr__pfet_01v8[id][length(ib) - 1]
print settle_us start_us ib_ua idd_ma startup_kick_a startup_pullup_ua

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
