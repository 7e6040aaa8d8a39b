* Conversion gain from the RF port to the IF output, mid-scale codes
.include $ROOT/cells/weaver_core.sp
.include $ROOT/benches/weaver_logic.inc
.include $ROOT/benches/weaver_bench.inc
.param vdd=1.8
.param rf_hz=435Meg rf_volts=0.01 phase_code=32 gain_code=32 cal_at=1

.control
* XSPICE would cut trtol to 1 for the whole circuit; the bridges have explicit edges.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_in)
* At 0.1 ns steps the 5 MHz output carried up to 2 % of integration error that moved with the time
* points: 50 ohm and 1 pF on the reset line alone took ff_hot from 7.06 to 6.894 dB. The same two
* decks at 20 ps steps gave 6.936 dB both.
tran 20p 600n 0 20p
wrdata conversion.dat v(if_p) v(if_n) v(rf_in)

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
