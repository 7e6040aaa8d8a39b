* Supply current in calibration mode, averaged over two bits of the phase search
.include $ROOT/cells/weaver_core.sp
.include $ROOT/benches/weaver_logic.inc
.include $ROOT/benches/weaver_bench.inc
.param vdd=1.8
.param rf_volts=0 cal_at=0.3u

.control
* XSPICE would cut trtol to 1 for the whole circuit; the bridges have explicit edges.
set xtrtol=7
save i(vvdd) i(vdvdd) v(done)
tran 0.1n 4.07u 0 0.1n

* SEARCH WINDOW
* With cal_en at 0.3 us the phase search tries its first bit at 2.55 us. The window holds two whole
* bits of 0.75 us, which are three whole clock cycles, with the strobes at 3.05 and 3.80 us (one on
* each clock edge) and the decisions and DAC steps at 3.30 and 4.05 us.
meas tran ianalog avg i(vvdd) from=2.56u to=4.06u
meas tran idigital avg i(vdvdd) from=2.56u to=4.06u
let idd = -1000 * (ianalog + idigital)
echo "idd_ma = $&idd"

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
