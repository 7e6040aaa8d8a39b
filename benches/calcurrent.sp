* Supply current in calibration mode, averaged over 3 us with the search running
.include $ROOT/cells/weaver_core.sp
.include $ROOT/benches/weaver_logic.inc
.include $ROOT/benches/weaver_bench.inc
.param vdd=1.8
.param rf_volts=0 cal_at=0.3u

.control
* XSPICE would cut trtol to 1 for the whole circuit; the bridges have explicit edges.
set xtrtol=7
save i(vvdd) i(vdvdd) v(done)
tran 0.1n 3.4u 0 0.1n
meas tran ianalog avg i(vvdd) from=0.35u to=3.35u
meas tran idigital avg i(vdvdd) from=0.35u to=3.35u
let idd = -1000 * (ianalog + idigital)
echo "idd_ma = $&idd"

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
