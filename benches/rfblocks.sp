Signal chain from the RF pin to the IF output, with the LO1 leak through the IF mixers
.param vdd=1.8
.param cal=0
.param lo2=0.15
.param lo1=0.4
.param q_gain=1.0593
.param q_phase=3
vvdd vdd 0 {vdd}

* SUPPLY CURRENT SENSE
vsense_rfi vdd vdd_rfi 0
vsense_rfq vdd vdd_rfq 0
vsense_quad vdd vdd_quad 0
vsense_out vdd vdd_out 0

* BIAS AND CONTROL
ibias_rfi vdd ib_rfi 20u
ibias_rfq vdd ib_rfq 20u
ibias_quad vdd ib_quad 20u
ibias_out vdd ib_out 20u
vcal cal 0 {cal*vdd}
vcal_b cal_b 0 {(1-cal)*vdd}

* RF PORT
vrf rf_source 0 sin(0 10m 435e6)
rrf rf_source rf 50

* LO1, Q WITH 0.5 dB GAIN AND 3 DEGREE PHASE ERROR
vlo1ip lo1ip_source 0 sin(0 {lo1} 380e6 0 0 90)
vlo1in lo1in_source 0 sin(0 {-lo1} 380e6 0 0 90)
vlo1qp lo1qp_source 0 sin(0 {lo1*q_gain} 380e6 0 0 {-q_phase})
vlo1qn lo1qn_source 0 sin(0 {-lo1*q_gain} 380e6 0 0 {-q_phase})
rlo1ip lo1ip_source lo1i_p 50
rlo1in lo1in_source lo1i_n 50
rlo1qp lo1qp_source lo1q_p 50
rlo1qn lo1qn_source lo1q_n 50

* LO2
* The all-pass stages are replaced by ideal quadrature sources of 0.15 V peak per pin
* behind 1 kohm per pin, which is the output impedance of the all-pass.
vlo2ip lo2ip_source 0 sin(0 {lo2} 50e6 0 0 90)
vlo2in lo2in_source 0 sin(0 {-lo2} 50e6 0 0 90)
vlo2qp lo2qp_source 0 sin(0 {lo2} 50e6 0 0 0)
vlo2qn lo2qn_source 0 sin(0 {-lo2} 50e6 0 0 0)
rlo2ip lo2ip_source li_p 1k
rlo2in lo2in_source li_n 1k
rlo2qp lo2qp_source lq_p 1k
rlo2qn lo2qn_source lq_n 1k

* BLOCKS UNDER TEST
xlo1 vdd_rfq 0 lo1i_p lo1i_n lo1q_p lo1q_n di_p di_n dq_p dq_n ib_rfq lo1_limiter
xrf vdd_rfi 0 rf di_p di_n dq_p dq_n ii_p ii_n iq_p iq_n ib_rfi cal cal_b rf_mixer
xcoupling vdd_quad 0 ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail ib_quad if_coupling
xquad vdd_quad 0 fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ml_quad
xout vdd_out 0 b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n if_p if_n ib_out if_out

* IF LOAD
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 50k

* MULTIPLIER INPUT PORTS
* Copies of the fixed port network of err_mult. The theta instance takes b4 - b1 and b2 - b3,
* the Delta instance b4 - b1 and b4 + b1.
.subckt multiplier_port a b bias vss
xca a node sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb b node sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr bias node vss sky130_fd_pr__res_high_po w=0.35 l=100
xm vss node vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends multiplier_port
vport port_bias 0 0.95
xtheta_xp b4_p b1_n port_bias 0 multiplier_port
xtheta_xn b4_n b1_p port_bias 0 multiplier_port
xtheta_yp b2_p b3_n port_bias 0 multiplier_port
xtheta_yn b2_n b3_p port_bias 0 multiplier_port
xdelta_xp b4_p b1_n port_bias 0 multiplier_port
xdelta_xn b4_n b1_p port_bias 0 multiplier_port
xdelta_yp b4_p b1_p port_bias 0 multiplier_port
xdelta_yn b4_n b1_n port_bias 0 multiplier_port

.control
define phasor(x, s, f) 2*mean(x*cos(2*pi*f*s)) - j(2*mean(x*sin(2*pi*f*s)))
define decibel(x) 20*log10(x)
define deg(x) 180/pi*ph(x)

* OPERATING POINT
op
let current_rf_mixer_ma = 1e3*i(vsense_rfi)
let current_lo1_limiter_ma = 1e3*i(vsense_rfq)
let current_if_quad_ma = 1e3*i(vsense_quad)
let current_if_out_ma = 1e3*i(vsense_out)
let first_if_cm = v(ii_p)
let b_cm = v(b1_p)
let if_cm = v(if_p)
let ib_rf_v = v(ib_rfi)
let ib_quad_v = v(ib_quad)
let ib_out_v = v(ib_out)
print current_rf_mixer_ma current_lo1_limiter_ma current_if_quad_ma current_if_out_ma
print first_if_cm b_cm if_cm ib_rf_v ib_quad_v ib_out_v
destroy all

* SIGNAL, RF PORT ON
* Every DFT runs over the last 200 ns. The 5 MHz output needs 600 ns first, five time constants of the
* coupling into the IF amplifier.
save rf ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n b1_p b1_n b4_p b4_n if_p if_n xout.sum_p xout.sum_n
save @m.xquad.xml1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xquad.xml1b.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 800n 600n 20p
linearize
let n = length(time) - 1
let t = time[0,n-1]
let z_rf = phasor(v(rf)[0,n-1], t, 435e6)
let z_i = phasor(v(ii_p)[0,n-1] - v(ii_n)[0,n-1], t, 55e6)
let z_q = phasor(v(iq_p)[0,n-1] - v(iq_n)[0,n-1], t, 55e6)
let z_b1 = phasor(v(b1_p)[0,n-1] - v(b1_n)[0,n-1], t, 5e6)
let z_b4 = phasor(v(b4_p)[0,n-1] - v(b4_n)[0,n-1], t, 5e6)
let z_if = phasor(v(if_p)[0,n-1] - v(if_n)[0,n-1], t, 5e6)
let z_sum = phasor(v(xout.sum_p)[0,n-1] - v(xout.sum_n)[0,n-1], t, 5e6)
let first_if_gain_db = decibel(mag(z_i)/mag(z_rf))
let iq_gain_error_db = decibel(mag(z_q)/mag(z_i))
let iq_phase_error_deg = deg(z_q/z_i) - 90
let if_mixer_gain_ml1_db = decibel(mag(z_b1)/mag(z_i))
let if_mixer_gain_ml4_db = decibel(mag(z_b4)/mag(z_q))
let summing_gain_db = decibel(2*mag(z_sum)/mag(z_b4 - z_b1))
let if_amplifier_gain_db = decibel(mag(z_if)/mag(z_sum))
let conversion_gain_db = decibel(mag(z_if)/mag(z_rf))
let signal_first_if = mag(z_i)
set signal_first_if = $&signal_first_if
echo first_if_gain_db = $&first_if_gain_db
echo iq_gain_error_db = $&iq_gain_error_db
echo iq_phase_error_deg = $&iq_phase_error_deg
echo if_mixer_gain_ml1_db = $&if_mixer_gain_ml1_db
echo if_mixer_gain_ml4_db = $&if_mixer_gain_ml4_db
echo summing_gain_db = $&summing_gain_db
echo if_amplifier_gain_db = $&if_amplifier_gain_db
echo conversion_gain_db = $&conversion_gain_db
let id_a = @m.xquad.xml1a.msky130_fd_pr__nfet_01v8_lvt[id]
let id_b = @m.xquad.xml1b.msky130_fd_pr__nfet_01v8_lvt[id]
let steer_ml1_with_signal = maximum(abs((id_a - id_b)/(id_a + id_b)))
echo steer_ml1_with_signal = $&steer_ml1_with_signal
destroy all

* LEAK, RF PORT OFF
alterparam cal=1
reset
save rf ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n
save @m.xquad.xml1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xquad.xml1b.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xquad.xml2a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xquad.xml2b.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xquad.xml3a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xquad.xml3b.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xquad.xml4a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xquad.xml4b.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 800n 600n 20p
linearize
let n = length(time) - 1
let t = time[0,n-1]
let first_i = v(ii_p)[0,n-1] - v(ii_n)[0,n-1]
let first_q = v(iq_p)[0,n-1] - v(iq_n)[0,n-1]
let z_i = phasor(first_i, t, 380e6)
let z_q = phasor(first_q, t, 380e6)
let rf_off_db = decibel(mag(phasor(first_i, t, 55e6))/$signal_first_if)
let leak_first_if_i = mag(z_i)
let leak_first_if_q = mag(z_q)
let leak_third_i_db = decibel(mag(phasor(first_i, t, 1140e6))/leak_first_if_i)
let leak_third_q_db = decibel(mag(phasor(first_q, t, 1140e6))/leak_first_if_q)
echo rf_off_db = $&rf_off_db
echo leak_first_if_i = $&leak_first_if_i
echo leak_first_if_q = $&leak_first_if_q
echo leak_third_i_db = $&leak_third_i_db
echo leak_third_q_db = $&leak_third_q_db

* I/Q ERRORS OF THE LEAK AT THE FIRST IF
* The leak follows LO1, which lags on Q, while the 55 MHz signal follows RF - LO1 and leads on Q.
let leak_iq_gain_error_db = decibel(mag(z_q)/mag(z_i))
let leak_iq_phase_error_deg = -deg(z_q/z_i) - 90
echo leak_iq_gain_error_db = $&leak_iq_gain_error_db
echo leak_iq_phase_error_deg = $&leak_iq_phase_error_deg
let z_li = phasor(v(li_p)[0,n-1] - v(li_n)[0,n-1], t, 50e6)
let z_lq = phasor(v(lq_p)[0,n-1] - v(lq_n)[0,n-1], t, 50e6)
let lo2_at_quad = mag(z_li)
echo lo2_at_quad = $&lo2_at_quad

* Phase of each b node against the product of its own inputs. Referred to b1, only the difference
* between the mixers and their loads remains.
foreach mixer 1 2 3 4
  let b = v(b{$mixer}_p)[0,n-1] - v(b{$mixer}_n)[0,n-1]
  let z_low = phasor(b, t, 330e6)
  let z_high = phasor(b, t, 430e6)
  let q_first = $mixer gt 2
  let q_lo2 = ($mixer eq 2) or ($mixer eq 4)
  let z_first = z_i*(1 - q_first) + z_q*q_first
  let z_lo2 = z_li*(1 - q_lo2) + z_lq*q_lo2
  let z_lo2c = real(z_lo2) - j(imag(z_lo2))
  let phase_low_{$mixer} = deg(z_low/(z_first*z_lo2c))
  let phase_high_{$mixer} = deg(z_high/(z_first*z_lo2))
  let low_{$mixer} = z_low
  let high_{$mixer} = z_high
  let value = mag(z_low)
  echo leak_b{$mixer}_330 = $&value
  let value = mag(z_high)
  echo leak_b{$mixer}_430 = $&value
  let id_a = @m.xquad.xml{$mixer}a.msky130_fd_pr__nfet_01v8_lvt[id]
  let id_b = @m.xquad.xml{$mixer}b.msky130_fd_pr__nfet_01v8_lvt[id]
  let value = maximum(abs((id_a - id_b)/(id_a + id_b)))
  echo steer_ml{$mixer} = $&value
end
echo phase_330_b1_deg = $&phase_low_1
echo phase_430_b1_deg = $&phase_high_1
foreach mixer 2 3 4
  let phase_low_{$mixer} = phase_low_{$mixer} - phase_low_1
  let phase_high_{$mixer} = phase_high_{$mixer} - phase_high_1
  let value = phase_low_{$mixer}
  echo phase_330_b{$mixer}_vs_b1_deg = $&value
  let value = phase_high_{$mixer}
  echo phase_430_b{$mixer}_vs_b1_deg = $&value
end
* Filled element by element: compose would read a minus sign between two values as a subtraction.
let phase_low = vector(4)
let phase_high = vector(4)
let phase_low[0] = 0
let phase_high[0] = 0
let phase_low[1] = phase_low_2
let phase_high[1] = phase_high_2
let phase_low[2] = phase_low_3
let phase_high[2] = phase_high_3
let phase_low[3] = phase_low_4
let phase_high[3] = phase_high_4
let phase_spread_330_deg = maximum(phase_low) - minimum(phase_low)
let phase_spread_430_deg = maximum(phase_high) - minimum(phase_high)
echo phase_spread_330_deg = $&phase_spread_330_deg
echo phase_spread_430_deg = $&phase_spread_430_deg

* IDEAL PRODUCTS OF THE b NODES
* What ideal multipliers and low-pass filters would read from these b nodes. The DC of a product
* of two tones is half the real part of one phasor times the conjugate of the other. With leak A
* at the first IF, the theta product gives -A^2/2 per radian and b1^2 gives A^2/4.
define dc(x, y) 0.5*real(x*(real(y) - j(imag(y))))
let x_low = low_4 - low_1
let x_high = high_4 - high_1
let y_low = low_2 - low_3
let y_high = high_2 - high_3
let theta_dc = dc(x_low, y_low) + dc(x_high, y_high)
let b1_square = dc(low_1, low_1) + dc(high_1, high_1)
let b4_square = dc(low_4, low_4) + dc(high_4, high_4)
let ideal_theta_deg = -180/pi*theta_dc/(b1_square + b4_square)
let ideal_delta_db = 10*log10(b4_square/b1_square)
echo ideal_theta_deg = $&ideal_theta_deg
echo ideal_delta_db = $&ideal_delta_db
destroy all

* LO2 SLOPE OF THE IF MIXERS
alterparam cal=0
let signal = vector(2)
let leak = vector(2)
set step = 0
foreach amplitude 0.1425 0.1575
  alterparam lo2=$amplitude
  reset
  save b1_p b1_n
  tran 10p 600n 400n 20p
  linearize
  let n = length(time) - 1
  let t = time[0,n-1]
  let b = v(b1_p)[0,n-1] - v(b1_n)[0,n-1]
  let value = mag(phasor(b, t, 5e6))
  set signal_$step = $&value
  let value = mag(phasor(b, t, 330e6))
  set leak_$step = $&value
  set step = 1
  destroy all
end
let lo2_slope_signal = ln($signal_1/$signal_0)/ln(0.1575/0.1425)
let lo2_slope_leak = ln($leak_1/$leak_0)/ln(0.1575/0.1425)
echo lo2_slope_signal = $&lo2_slope_signal
echo lo2_slope_leak = $&lo2_slope_leak

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
