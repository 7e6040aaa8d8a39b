* Trim range of the LO2 all-pass pair, seen at the IF mixer outputs b1 (I1.I2) and b2 (I1.Q2)
.param vdd=1.62
.param phase_code=32 gain_code=32

* SUPPLIES AND MODE
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcal cal_source 0 0
rcal cal_source cal_en 50
xical cal_en 0 0 dvdd dvdd cal_b sky130_fd_sc_hd__inv_1
xjcal cal_b 0 0 dvdd dvdd cal sky130_fd_sc_hd__inv_1

* BIAS
xbias vdd 0 cal ib_rfi ib_rfq ib_quad ib_out ib_dacp ib_dacg ib_mth ib_mdl ib_cmp bias
xdrfi ib_rfi ib_rfi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrfq ib_rfq ib_rfq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmth ib_mth ib_mth 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmdl ib_mdl ib_mdl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE BITS THROUGH THE KIT INVERTERS
.subckt code_bit in d db dvdd level=0
vbit source 0 pwl(0 0 1n {vdd*level})
rbit source in 50
xfirst in 0 0 dvdd dvdd db sky130_fd_sc_hd__inv_1
xsecond db 0 0 dvdd dvdd d sky130_fd_sc_hd__inv_1
.ends code_bit
xp5 p5 pd5 pd5b dvdd code_bit level={floor(phase_code/32)}
xp4 p4 pd4 pd4b dvdd code_bit level={floor(phase_code/16)-2*floor(phase_code/32)}
xp3 p3 pd3 pd3b dvdd code_bit level={floor(phase_code/8)-2*floor(phase_code/16)}
xp2 p2 pd2 pd2b dvdd code_bit level={floor(phase_code/4)-2*floor(phase_code/8)}
xp1 p1 pd1 pd1b dvdd code_bit level={floor(phase_code/2)-2*floor(phase_code/4)}
xp0 p0 pd0 pd0b dvdd code_bit level={phase_code-2*floor(phase_code/2)}
xg5 g5 gd5 gd5b dvdd code_bit level={floor(gain_code/32)}
xg4 g4 gd4 gd4b dvdd code_bit level={floor(gain_code/16)-2*floor(gain_code/32)}
xg3 g3 gd3 gd3b dvdd code_bit level={floor(gain_code/8)-2*floor(gain_code/16)}
xg2 g2 gd2 gd2b dvdd code_bit level={floor(gain_code/4)-2*floor(gain_code/8)}
xg1 g1 gd1 gd1b dvdd code_bit level={floor(gain_code/2)-2*floor(gain_code/4)}
xg0 g0 gd0 gd0b dvdd code_bit level={gain_code-2*floor(gain_code/2)}

* TRIM DACS AND ALL-PASS STAGES
xdacp vdd 0 ib_dacp pd5 pd4 pd3 pd2 pd1 pd0 pd5b pd4b pd3b pd2b pd1b pd0b iph_i iph_q trim_dac
xdacg vdd 0 ib_dacg gd5 gd4 gd3 gd2 gd1 gd0 gd5b gd4b gd3b gd2b gd1b gd0b igm_i igm_q trim_dac
vlip slip 0 sin(0 0.1 50meg 0 0 90)
vlin slin 0 sin(0 0.1 50meg 0 0 -90)
vlqp slqp 0 sin(0 0.1 50meg 0 0 0)
vlqn slqn 0 sin(0 0.1 50meg 0 0 180)
rlip slip lo2_ip 50
rlin slin lo2_in 50
rlqp slqp lo2_qp 50
rlqn slqn lo2_qn 50
xapi vdd 0 lo2_ip lo2_in li_p li_n iph_i igm_i allpass
xapq vdd 0 lo2_qp lo2_qn lq_p lq_n iph_q igm_q allpass

* FIRST IF
* A 55 MHz tone of 30 mV peak behind 320 ohm per pin, the RF mixer's output impedance.
vfip sfip 0 sin(0 15m 55meg 0 0 90)
vfin sfin 0 sin(0 15m 55meg 0 0 -90)
vfqp sfqp 0 sin(0 15m 55meg 0 0 0)
vfqn sfqn 0 sin(0 15m 55meg 0 0 180)
rfip sfip ii_p 320
rfin sfin ii_n 320
rfqp sfqp iq_p 320
rfqn sfqn iq_n 320

* IF MIXERS AND THEIR LOAD
xcoupling vdd 0 ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail ib_quad if_coupling
xquad vdd 0 fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n quad_tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ml_quad
xout vdd 0 b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n if_p if_n ib_out if_out
cifp if_p 0 1p
cifn if_n 0 1p
rif if_p if_n 50k

.control
set wr_singlescale
set wr_vecnames
* CODE CASES
* The 200 ns window from 250 ns comes before the LO2 path has settled from the code edges at 1 ns.
* It reads less phase change than a settled window would, so the phase rows are a lower bound.
set phase_codes = ( 32 0 63 32 32 )
set gain_codes = ( 32 32 32 0 63 )
set labels = ( mid phase_low phase_high gain_low gain_high )
let case = 1
while case le 5
  alterparam phase_code = $phase_codes[$&case]
  alterparam gain_code = $gain_codes[$&case]
  reset
  save v(b1_p) v(b1_n) v(b2_p) v(b2_n)
  tran 0.2n 450n 0 0.25n
  wrdata trimrange_$labels[$&case].dat v(b1_p) v(b1_n) v(b2_p) v(b2_n)
  destroy all
  let case = case + 1
end

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
