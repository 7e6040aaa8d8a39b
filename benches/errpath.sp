errpath: LO1 leak products through err_mult, err_lpf and comparator
.param vdd=1.8
.param th1=0 e1=0 selv=0 ios=0 ires=0
.param leak=0.075 gleak={leak*pwr(10, e1/20)} flo=330e6 fhi=430e6

* SUPPLY
vvdd vdd 0 {vdd}
vith vdd vdd_th 0
vidl vdd vdd_dl 0
vicm vdd vdd_cmp 0

* BIAS
* Ideal 20 uA sources stand in for the PMOS mirror outputs of the bias cell.
iibt vdd ib_th 20u
iibd vdd ib_dl 20u
iibc vdd ib_cmp 20u

* LEAK PRODUCTS
* Each pin carries half of bk, one sine per tone, behind 1 kohm for the IF mixer output.
* Phases in degrees: cos is written as sin(+90), and th1 and e1 act on b3 and b4 only.
vb1plo s1pa 0 sin(0 {leak} {flo} 0 0 90)
vb1phi s1p s1pa sin(0 {leak} {fhi} 0 0 90)
vb1nlo s1na 0 sin(0 {leak} {flo} 0 0 270)
vb1nhi s1n s1na sin(0 {leak} {fhi} 0 0 270)
vb2plo s2pa 0 sin(0 {leak} {flo} 0 0 180)
vb2phi s2p s2pa sin(0 {leak} {fhi} 0 0 0)
vb2nlo s2na 0 sin(0 {leak} {flo} 0 0 0)
vb2nhi s2n s2na sin(0 {leak} {fhi} 0 0 180)
vb3plo s3pa 0 sin(0 {gleak} {flo} 0 0 {-th1})
vb3phi s3p s3pa sin(0 {gleak} {fhi} 0 0 {-th1})
vb3nlo s3na 0 sin(0 {gleak} {flo} 0 0 {180-th1})
vb3nhi s3n s3na sin(0 {gleak} {fhi} 0 0 {180-th1})
vb4plo s4pa 0 sin(0 {gleak} {flo} 0 0 {90-th1})
vb4phi s4p s4pa sin(0 {gleak} {fhi} 0 0 {270-th1})
vb4nlo s4na 0 sin(0 {gleak} {flo} 0 0 {270-th1})
vb4nhi s4n s4na sin(0 {gleak} {fhi} 0 0 {90-th1})
rb1p s1p b1_p 1k
rb1n s1n b1_n 1k
rb2p s2p b2_p 1k
rb2n s2n b2_n 1k
rb3p s3p b3_p 1k
rb3n s3n b3_n 1k
rb4p s4p b4_p 1k
rb4n s4n b4_n 1k

* OTHER LOADS ON THE B NODES
* Plain capacitors stand in for what if_out puts on the b nodes: 20 fF per pin for its output
* network on b1 and b4, and on b2 and b3 the dummies of that network and of two err_mult ports
* (33 fF each). The err_mult ports themselves are the real cells below.
cb1p b1_p 0 20f
cb1n b1_n 0 20f
cb4p b4_p 0 20f
cb4n b4_n 0 20f
cb2p b2_p 0 86f
cb2n b2_n 0 86f
cb3p b3_p 0 86f
cb3n b3_n 0 86f

* ERROR MULTIPLIERS
xth vdd_th 0 b4_p b4_n b1_p b1_n b2_p b2_n b3_n b3_p mth_p mth_n ib_th az err_mult
xdl vdd_dl 0 b4_p b4_n b1_p b1_n b4_p b4_n b1_p b1_n mdl_p mdl_n ib_dl az err_mult

* MULTIPLIER OFFSET AND RESOLUTION STEPS
* ios is pulled from out_p of both multipliers, like a load or quad mismatch that the auto-zero must
* take out. ires is steered from mth_n into mth_p in steps of alternating sign, 2 ns after the
* rising clock edges, so each decision sees a value set 500 ns before.
ioth mth_p 0 {ios}
iodl mdl_p 0 {ios}
ires mth_n mth_p pwl(0 0 1.252u 0 1.253u {ires} 1.752u {ires} 1.753u {-ires} 2.252u {-ires} 2.253u {ires}
+ 2.752u {ires} 2.753u {-ires} 3.252u {-ires} 3.253u {ires})
iacm mth_n mth_p dc 0 ac 1

* LOW-PASS
xlth mth_p mth_n th_p th_n 0 err_lpf
xldl mdl_p mdl_n dl_p dl_n 0 err_lpf

* COMPARATOR
xcmp vdd_cmp 0 th_p th_n dl_p dl_n sel az clk q ib_cmp comparator

* Copy of the sky130_fd_sc_hd__inv_1 input that q drives
xqn qy q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xqp qy q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCK AND CONTROL
* Rising clock edges at 0.25 us + k 0.5 us. Like every other control input, az changes 2 ns after
* a rising edge, and the first decision after the auto-zero is taken 500 ns after it falls.
vclk clk_s 0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
rclk clk_s clk 200
vaz az_s 0 pwl(0 0 0.252u 0 0.253u {vdd} 1.252u {vdd} 1.253u 0)
raz az_s az 200
vsel sel_s 0 {selv*vdd}
rsel sel_s sel 200

.control
set wr_singlescale
save v(vdd) v(th_p) v(th_n) v(dl_p) v(dl_n) v(mth_p) v(mth_n) v(q) i(vith) i(vidl) i(vicm)

* THETA AT ZERO ERROR
reset
tran 0.1n 2u 0 0.1n
let vth = v(th_p) - v(th_n)
meas tran th_zero avg vth from=1.65u to=1.75u
meas tran th_ripple pp vth from=1.65u to=1.75u
let vcm_in = (v(th_p) + v(th_n)) / 2
let vcm_mult = (v(mth_p) + v(mth_n)) / 2
meas tran cm_in avg vcm_in from=1.65u to=1.75u
meas tran cm_mult avg vcm_mult from=1.65u to=1.75u
meas tran i_th avg i(vith) from=1.65u to=1.75u
meas tran i_dl avg i(vidl) from=1.65u to=1.75u
meas tran i_cmp avg i(vicm) from=1.25u to=1.75u
meas tran vdd_level find v(vdd) at=1u
meas tran th_s0 find vth at=1.750u
meas tran th_s1 find vth at=1.751u
meas tran th_s2 find vth at=1.752u
meas tran th_s3 find vth at=1.753u
meas tran th_s4 find vth at=1.754u
meas tran th_s5 find vth at=1.755u
meas tran th_s6 find vth at=1.756u
meas tran th_s7 find vth at=1.757u
meas tran th_s8 find vth at=1.758u
meas tran th_s9 find vth at=1.759u

* THETA AT ONE DEGREE
alterparam th1=1
reset
tran 0.1n 2u 0 0.1n
let vth = v(th_p) - v(th_n)
meas tran th_one avg vth from=1.65u to=1.75u
meas tran th_one_az avg vth from=1.1u to=1.2u
meas tran q_th_one find v(q) at=1.95u
let th63 = 0.632 * th_one
meas tran t63 when vth=$&th63 cross=1 from=1.252u
meas tran th_one_500 find vth at=1.752u

* DELTA AT ZERO ERROR
alterparam th1=0
alterparam selv=1
reset
tran 0.1n 2u 0 0.1n
let vdl = v(dl_p) - v(dl_n)
meas tran dl_zero avg vdl from=1.65u to=1.75u
meas tran dl_ripple pp vdl from=1.65u to=1.75u
meas tran dl_s0 find vdl at=1.750u
meas tran dl_s1 find vdl at=1.751u
meas tran dl_s2 find vdl at=1.752u
meas tran dl_s3 find vdl at=1.753u
meas tran dl_s4 find vdl at=1.754u
meas tran dl_s5 find vdl at=1.755u
meas tran dl_s6 find vdl at=1.756u
meas tran dl_s7 find vdl at=1.757u
meas tran dl_s8 find vdl at=1.758u
meas tran dl_s9 find vdl at=1.759u

* DELTA AT 0.1 DB
alterparam e1=0.1
reset
tran 0.1n 2u 0 0.1n
let vdl = v(dl_p) - v(dl_n)
meas tran dl_one avg vdl from=1.65u to=1.75u
meas tran q_dl_one find v(q) at=1.95u

* DELTA NULL AT +5 AND -5 DEGREES
alterparam e1=0
alterparam th1=5
reset
tran 0.1n 2u 0 0.1n
let vdl = v(dl_p) - v(dl_n)
meas tran dl_plus avg vdl from=1.65u to=1.75u
alterparam th1=-5
reset
tran 0.1n 2u 0 0.1n
let vdl = v(dl_p) - v(dl_n)
meas tran dl_minus avg vdl from=1.65u to=1.75u

* MULTIPLIER OFFSET AGAINST AUTO-ZERO
* The offset is opposite in sign and six times the signal of one degree.
alterparam th1=1
alterparam selv=0
alterparam ios=-2u
reset
tran 0.1n 2u 0 0.1n
let vth = v(th_p) - v(th_n)
meas tran th_offset avg vth from=1.65u to=1.75u
meas tran th_offset_az avg vth from=1.1u to=1.2u
meas tran q_th_offset find v(q) at=1.95u

* RESOLUTION WITHOUT LEAK
* The leak is off, so only the stored 5 mV offset and the +-0.1 mV steps reach the comparator.
alterparam th1=0
alterparam e1=0
alterparam leak=0
alterparam ios=0.54u
alterparam ires=5.4n
reset
tran 0.1n 4u 0 0.1n
let vth = v(th_p) - v(th_n)
meas tran rq1 find v(q) at=1.95u
meas tran rin1 find vth at=1.75u
meas tran rq2 find v(q) at=2.45u
meas tran rin2 find vth at=2.25u
meas tran rq3 find v(q) at=2.95u
meas tran rin3 find vth at=2.75u
meas tran rq4 find v(q) at=3.45u
meas tran rin4 find vth at=3.25u
meas tran rq5 find v(q) at=3.95u
meas tran rin5 find vth at=3.75u

* SMALL-SIGNAL RESPONSE FROM THE MULTIPLIER OUTPUT CURRENT
alterparam ios=0
alterparam ires=0
reset
ac dec 50 100k 1g
let hin = db(v(th_p) - v(th_n))
let hmult = db(v(mth_p) - v(mth_n))
let hin_rel = hin - hin[0]
let hmult_rel = hmult - hmult[0]
meas ac f3_in when hin_rel=-3
meas ac f3_mult when hmult_rel=-3
meas ac att_in find hin_rel at=100e6

* FIGURES
let sth = tran2.th_one - tran1.th_zero
let sdl = (tran4.dl_one - tran3.dl_zero) / 0.1
let theta_slope_mv_per_deg = 1e3 * sth
let delta_slope_mv_per_db = 1e3 * sdl
let theta_zero_deg = -tran1.th_zero / sth
let delta_zero_db = -tran3.dl_zero / sdl
let theta_ripple_mv_pp = 1e3 * tran1.th_ripple
let theta_ripple_deg_pp = tran1.th_ripple / abs(sth)
let delta_ripple_mv_pp = 1e3 * tran3.dl_ripple
let delta_ripple_db_pp = tran3.dl_ripple / abs(sdl)
let flip_theta_0_deg = -tran1.th_s0 / sth
let flip_theta_1_deg = -tran1.th_s1 / sth
let flip_theta_2_deg = -tran1.th_s2 / sth
let flip_theta_3_deg = -tran1.th_s3 / sth
let flip_theta_4_deg = -tran1.th_s4 / sth
let flip_theta_5_deg = -tran1.th_s5 / sth
let flip_theta_6_deg = -tran1.th_s6 / sth
let flip_theta_7_deg = -tran1.th_s7 / sth
let flip_theta_8_deg = -tran1.th_s8 / sth
let flip_theta_9_deg = -tran1.th_s9 / sth
let flip_eps_0_db = -tran3.dl_s0 / sdl
let flip_eps_1_db = -tran3.dl_s1 / sdl
let flip_eps_2_db = -tran3.dl_s2 / sdl
let flip_eps_3_db = -tran3.dl_s3 / sdl
let flip_eps_4_db = -tran3.dl_s4 / sdl
let flip_eps_5_db = -tran3.dl_s5 / sdl
let flip_eps_6_db = -tran3.dl_s6 / sdl
let flip_eps_7_db = -tran3.dl_s7 / sdl
let flip_eps_8_db = -tran3.dl_s8 / sdl
let flip_eps_9_db = -tran3.dl_s9 / sdl
let flip_theta_all = vector(10)
let flip_eps_all = vector(10)
let flip_theta_all[0] = flip_theta_0_deg
let flip_eps_all[0] = flip_eps_0_db
let flip_theta_all[1] = flip_theta_1_deg
let flip_eps_all[1] = flip_eps_1_db
let flip_theta_all[2] = flip_theta_2_deg
let flip_eps_all[2] = flip_eps_2_db
let flip_theta_all[3] = flip_theta_3_deg
let flip_eps_all[3] = flip_eps_3_db
let flip_theta_all[4] = flip_theta_4_deg
let flip_eps_all[4] = flip_eps_4_db
let flip_theta_all[5] = flip_theta_5_deg
let flip_eps_all[5] = flip_eps_5_db
let flip_theta_all[6] = flip_theta_6_deg
let flip_eps_all[6] = flip_eps_6_db
let flip_theta_all[7] = flip_theta_7_deg
let flip_eps_all[7] = flip_eps_7_db
let flip_theta_all[8] = flip_theta_8_deg
let flip_eps_all[8] = flip_eps_8_db
let flip_theta_all[9] = flip_theta_9_deg
let flip_eps_all[9] = flip_eps_9_db
let flip_theta_spread_deg = vecmax(flip_theta_all) - vecmin(flip_theta_all)
let flip_theta_max_deg = vecmax(abs(flip_theta_all))
let flip_eps_spread_db = vecmax(flip_eps_all) - vecmin(flip_eps_all)
let flip_eps_max_db = vecmax(abs(flip_eps_all))
let delta_null_plus5_db = -(tran5.dl_plus - tran3.dl_zero) / sdl
let delta_null_minus5_db = -(tran6.dl_minus - tran3.dl_zero) / sdl
let settle_tau_ns = 1e9 * (tran2.t63 - 1.252e-6)
let settle_error_500ns_deg = (tran2.th_one_500 - tran2.th_one) / sth
let comparator_in_cm_v = tran1.cm_in
let mult_out_dc_v = tran1.cm_mult
let err_mult_theta_ma = 1e3 * tran1.i_th
let err_mult_delta_ma = 1e3 * tran1.i_dl
let comparator_ma = 1e3 * tran1.i_cmp
let offset_theta_in_mv = 1e3 * tran7.th_offset
let offset_stored_mv = 1e3 * tran7.th_offset_az
let offset_left_deg = ((tran7.th_offset - tran7.th_offset_az) - (tran2.th_one - tran2.th_one_az)) / sth
let q_offset_plus1deg = tran7.q_th_offset / tran1.vdd_level
let q_theta_plus1deg = tran2.q_th_one / tran1.vdd_level
let q_delta_plus01db = tran4.q_dl_one / tran1.vdd_level
let path_f3db_mhz = 1e-6 * f3_in
let mult_out_f3db_mhz = 1e-6 * f3_mult
let beat_att_100mhz_db = -att_in
let resolve_1_in_mv = 1e3 * tran8.rin1
let resolve_1_q = tran8.rq1 / tran1.vdd_level
let resolve_2_in_mv = 1e3 * tran8.rin2
let resolve_2_q = tran8.rq2 / tran1.vdd_level
let resolve_3_in_mv = 1e3 * tran8.rin3
let resolve_3_q = tran8.rq3 / tran1.vdd_level
let resolve_4_in_mv = 1e3 * tran8.rin4
let resolve_4_q = tran8.rq4 / tran1.vdd_level
let resolve_5_in_mv = 1e3 * tran8.rin5
let resolve_5_q = tran8.rq5 / tran1.vdd_level
print theta_slope_mv_per_deg delta_slope_mv_per_db theta_zero_deg delta_zero_db
print theta_ripple_mv_pp theta_ripple_deg_pp delta_ripple_mv_pp delta_ripple_db_pp
print flip_theta_max_deg flip_theta_spread_deg flip_eps_max_db flip_eps_spread_db
print delta_null_plus5_db delta_null_minus5_db settle_tau_ns settle_error_500ns_deg
print comparator_in_cm_v mult_out_dc_v err_mult_theta_ma err_mult_delta_ma comparator_ma
print offset_theta_in_mv offset_stored_mv offset_left_deg q_offset_plus1deg q_theta_plus1deg q_delta_plus01db
print path_f3db_mhz mult_out_f3db_mhz beat_att_100mhz_db
print flip_theta_0_deg flip_theta_1_deg flip_theta_2_deg flip_theta_3_deg flip_theta_4_deg flip_theta_5_deg flip_theta_6_deg flip_theta_7_deg flip_theta_8_deg flip_theta_9_deg
print flip_eps_0_db flip_eps_1_db flip_eps_2_db flip_eps_3_db flip_eps_4_db flip_eps_5_db flip_eps_6_db flip_eps_7_db flip_eps_8_db flip_eps_9_db
print resolve_1_in_mv resolve_1_q resolve_2_in_mv resolve_2_q resolve_3_in_mv resolve_3_q resolve_4_in_mv resolve_4_q resolve_5_in_mv resolve_5_q

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
