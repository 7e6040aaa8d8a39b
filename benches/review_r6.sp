I/Q ratio of the LO1 leak against that of a 55 MHz signal, and ML2 and ML3 against ML1 and ML4
.param vdd=1.8
.param cal=0
.param lo2=0.15
.param lo1=0.4
.param q_gain=1.0593
.param q_phase=3
vvdd vdd 0 {vdd}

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
* Ideal quadrature sources behind the 1 kohm output resistance of the all-pass stages.
vlo2ip lo2ip_source 0 sin(0 {lo2} 50e6 0 0 90)
vlo2in lo2in_source 0 sin(0 {-lo2} 50e6 0 0 90)
vlo2qp lo2qp_source 0 sin(0 {lo2} 50e6 0 0 0)
vlo2qn lo2qn_source 0 sin(0 {-lo2} 50e6 0 0 0)
rlo2ip lo2ip_source li_p 1k
rlo2in lo2in_source li_n 1k
rlo2qp lo2qp_source lq_p 1k
rlo2qn lo2qn_source lq_n 1k

* BLOCKS UNDER TEST
xlo1 vdd 0 lo1i_p lo1i_n lo1q_p lo1q_n di_p di_n dq_p dq_n ib_rfq lo1_limiter
xrf vdd 0 rf di_p di_n dq_p dq_n ii_p ii_n iq_p iq_n ib_rfi cal cal_b rf_mixer
xcoupling vdd 0 ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail ib_quad if_coupling
xquad vdd 0 fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ml_quad
xout vdd 0 b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n if_p if_n ib_out if_out
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 50k

* MULTIPLIER INPUT PORTS
* Copies of the port network of err_mult, as in the rfblocks bench.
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

* SIGNAL, RF PORT ON
* The DFTs run over 200 ns after 600 ns of settling.
save ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n
tran 10p 800n 600n 20p
linearize
let n = length(time) - 1
let t = time[0,n-1]
let z_i = phasor(v(ii_p)[0,n-1] - v(ii_n)[0,n-1], t, 55e6)
let z_q = phasor(v(iq_p)[0,n-1] - v(iq_n)[0,n-1], t, 55e6)
let z_li = phasor(v(li_p)[0,n-1] - v(li_n)[0,n-1], t, 50e6)
let z_lq = phasor(v(lq_p)[0,n-1] - v(lq_n)[0,n-1], t, 50e6)
let signal_ratio = z_q/z_i

* Each mixer's 5 MHz output over the product of its own first-IF input and the conjugate of its LO2,
* so that only the mixers and their loads differ.
foreach mixer 1 2 3 4
  let q_first = $mixer gt 2
  let q_lo2 = ($mixer eq 2) or ($mixer eq 4)
  let z_first = z_i*(1 - q_first) + z_q*q_first
  let z_lo2 = z_li*(1 - q_lo2) + z_lq*q_lo2
  let z_lo2c = real(z_lo2) - j(imag(z_lo2))
  let conversion_{$mixer} = phasor(v(b{$mixer}_p)[0,n-1] - v(b{$mixer}_n)[0,n-1], t, 5e6)/(z_first*z_lo2c)
end
let cross_over_direct = (conversion_2*conversion_3)/(conversion_1*conversion_4)
let ml23_vs_ml14_gain_db = decibel(mag(cross_over_direct))/2
let ml23_vs_ml14_phase_deg = deg(cross_over_direct)/2
let signal_iq_gain_db = decibel(mag(signal_ratio))
let signal_iq_phase_deg = deg(signal_ratio) - 90
echo signal_iq_gain_db = $&signal_iq_gain_db
echo signal_iq_phase_deg = $&signal_iq_phase_deg
echo ml23_vs_ml14_gain_db = $&ml23_vs_ml14_gain_db
echo ml23_vs_ml14_phase_deg = $&ml23_vs_ml14_phase_deg
let signal_real = real(signal_ratio)
let signal_imag = imag(signal_ratio)
set signal_real = $&signal_real
set signal_imag = $&signal_imag
destroy all

* LEAK, RF PORT OFF
alterparam cal=1
reset
save ii_p ii_n iq_p iq_n
tran 10p 800n 600n 20p
linearize
let n = length(time) - 1
let t = time[0,n-1]
let z_i = phasor(v(ii_p)[0,n-1] - v(ii_n)[0,n-1], t, 380e6)
let z_q = phasor(v(iq_p)[0,n-1] - v(iq_n)[0,n-1], t, 380e6)
* The leak follows LO1, which lags on Q, while the signal follows RF - LO1 and leads on Q, so the
* leak's ratio is conjugated before the two are compared.
let leak_ratio = real(z_q/z_i) - j(imag(z_q/z_i))
let leak_iq_gain_db = decibel(mag(leak_ratio))
let leak_iq_phase_deg = deg(leak_ratio) - 90
let signal_ratio = $signal_real + j($signal_imag)
let difference = leak_ratio/signal_ratio
let leak_against_signal_pct = 100*(mag(difference) - 1)
let leak_against_signal_deg = deg(difference)
echo leak_iq_gain_db = $&leak_iq_gain_db
echo leak_iq_phase_deg = $&leak_iq_phase_deg
echo leak_against_signal_pct = $&leak_against_signal_pct
echo leak_against_signal_deg = $&leak_against_signal_deg

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
