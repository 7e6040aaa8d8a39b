LO2 path: bias, trim DACs and all-pass stages at 50 MHz
.param vdd=1.8
.param code_phase=32 code_gain=32

* SUPPLY
vvdd vdd 0 {vdd}
vsbias vdd vdd_bias 0
vsdac vdd vdd_dac 0
vsap vdd vdd_ap 0
vcal cal 0 {vdd}

* BIAS AND UNUSED OUTPUTS
xbias vdd_bias 0 cal ib_rfi ib_rfq ib_quad ib_out ib_dacp ib_dacg ib_mth ib_mdl ib_cmp bias
xdrfi ib_rfi ib_rfi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrfq ib_rfq ib_rfq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdquad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdout ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmth ib_mth ib_mth 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmdl ib_mdl ib_mdl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODE BITS
* Sources with 1 ns edges and 1 kohm stand in for the kit standard-cell inverters.
.param p5={floor(code_phase/32)} p4={floor(code_phase/16)-2*floor(code_phase/32)} p3={floor(code_phase/8)-2*floor(code_phase/16)}
.param p2={floor(code_phase/4)-2*floor(code_phase/8)} p1={floor(code_phase/2)-2*floor(code_phase/4)} p0={code_phase-2*floor(code_phase/2)}
.param g5={floor(code_gain/32)} g4={floor(code_gain/16)-2*floor(code_gain/32)} g3={floor(code_gain/8)-2*floor(code_gain/16)}
.param g2={floor(code_gain/4)-2*floor(code_gain/8)} g1={floor(code_gain/2)-2*floor(code_gain/4)} g0={code_gain-2*floor(code_gain/2)}
.subckt bitdrive d db level=0 vdd=1.8
vd sd 0 pwl(0 0 1n {vdd*level})
vdb sdb 0 pwl(0 0 1n {vdd*(1-level)})
rd sd d 1k
rdb sdb db 1k
.ends bitdrive
xbp5 pd5 pd5b bitdrive level={p5} vdd={vdd}
xbp4 pd4 pd4b bitdrive level={p4} vdd={vdd}
xbp3 pd3 pd3b bitdrive level={p3} vdd={vdd}
xbp2 pd2 pd2b bitdrive level={p2} vdd={vdd}
xbp1 pd1 pd1b bitdrive level={p1} vdd={vdd}
xbp0 pd0 pd0b bitdrive level={p0} vdd={vdd}
xbg5 gd5 gd5b bitdrive level={g5} vdd={vdd}
xbg4 gd4 gd4b bitdrive level={g4} vdd={vdd}
xbg3 gd3 gd3b bitdrive level={g3} vdd={vdd}
xbg2 gd2 gd2b bitdrive level={g2} vdd={vdd}
xbg1 gd1 gd1b bitdrive level={g1} vdd={vdd}
xbg0 gd0 gd0b bitdrive level={g0} vdd={vdd}

* TRIM DACS
xdacp vdd_dac 0 ib_dacp pd5 pd4 pd3 pd2 pd1 pd0 pd5b pd4b pd3b pd2b pd1b pd0b iph_i iph_q trim_dac
xdacg vdd_dac 0 ib_dacg gd5 gd4 gd3 gd2 gd1 gd0 gd5b gd4b gd3b gd2b gd1b gd0b igm_i igm_q trim_dac

* LO2 SOURCES
vlip slip 0 sin(0 0.1 50meg 0 0 90)
vlin slin 0 sin(0 0.1 50meg 0 0 270)
vlqp slqp 0 sin(0 0.1 50meg 0 0 0)
vlqn slqn 0 sin(0 0.1 50meg 0 0 180)
rlip slip lo2_ip 50
rlin slin lo2_in 50
rlqp slqp lo2_qp 50
rlqn slqn lo2_qn 50

* ALL-PASS STAGES
xapi vdd_ap 0 lo2_ip lo2_in li_p li_n iph_i igm_i allpass
xapq vdd_ap 0 lo2_qp lo2_qn lq_p lq_n iph_q igm_q allpass

* IF_QUAD LO2 PORT
* A 100 fF kit MIM per pin stands in for the IF mixers' LO2 port.
xcli_p li_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcli_n li_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclq_p lq_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclq_n lq_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
* CODE SWEEP
* The window starts at 300 ns, after the 50 ns re-bias constants have settled from the code edges.
set phase_codes = ( 32 0 63 32 32 )
set gain_codes = ( 32 32 32 0 63 )
set labels = ( mid phase0 phase63 gain0 gain63 )
let w = 2*pi*50e6
let step = 1
while step le 5
  alterparam code_phase = $phase_codes[$&step]
  alterparam code_gain = $gain_codes[$&step]
  reset
  tran 20p 500n 300n
  linearize v(li_p) v(li_n) v(lq_p) v(lq_n) i(vvdd) i(vsbias) i(vsdac) i(vsap)
  let vi = v(li_p) - v(li_n)
  let vq = v(lq_p) - v(lq_n)
  let zi = mean(vi*cos(w*time)) - j(mean(vi*sin(w*time)))
  let zq = mean(vq*cos(w*time)) - j(mean(vq*sin(w*time)))
  let phase = 180/pi*ph(zi/zq)
  let ratio = db(mag(zi/zq))
  let peak = 2*mag(zi)
  set phase_$&step = $&phase
  set ratio_$&step = $&ratio
  echo "iq_phase_$labels[$&step]_deg = $&phase"
  echo "iq_ratio_$labels[$&step]_db = $&ratio"
  if step eq 1
    let idd_ma = -1e3*mean(i(vvdd))
    let idd_bias_ma = 1e3*mean(i(vsbias))
    let idd_dac_ma = 1e3*mean(i(vsdac))
    let idd_allpass_ma = 1e3*mean(i(vsap))
    let out_peak_v = peak
    print idd_ma idd_bias_ma idd_dac_ma idd_allpass_ma out_peak_v
  end
  let step = step + 1
end

* CHANGES FROM MID-SCALE
let phase_mid_deg = $phase_1
let gain_mid_db = $ratio_1
let phase_min_deg = $phase_2 - $phase_1
let phase_max_deg = $phase_3 - $phase_1
let gain_min_db = $ratio_4 - $ratio_1
let gain_max_db = $ratio_5 - $ratio_1
let gain_on_phase_min_db = $ratio_2 - $ratio_1
let gain_on_phase_max_db = $ratio_3 - $ratio_1
let phase_on_gain_min_deg = $phase_4 - $phase_1
let phase_on_gain_max_deg = $phase_5 - $phase_1
let gain_per_phase_db_deg = (gain_on_phase_max_db - gain_on_phase_min_db)/(phase_max_deg - phase_min_deg)
let phase_over_gain_deg = phase_on_gain_max_deg - phase_on_gain_min_deg
print phase_mid_deg gain_mid_db phase_min_deg phase_max_deg gain_min_db gain_max_db
print gain_on_phase_min_db gain_on_phase_max_db phase_on_gain_min_deg phase_on_gain_max_deg gain_per_phase_db_deg phase_over_gain_deg

* RUN RECORD
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
