Gain and phase spread of ML1 to ML4 with equal inputs
.param vdd=1.8

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
ibias vdd tail 20u
xmtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
xrlower lower tail 0 sky130_fd_pr__res_high_po w=0.35 l=9.1
ilower vdd lower 20u
iquad vdd quad 20u
xmquad quad quad 0 0 sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
xrquad vdd quad 0 sky130_fd_pr__res_high_po w=0.35 l=11.6

* FIRST IF AND LO2
* Every mixer sees the same 55 MHz signal and the same 380 MHz leak on its lower pair and the same
* LO2 on its quad, so any difference between the b nodes comes from the mixers and their wiring.
vfp sfp lower sin(0 0.05 380e6 0 0 0)
vfp2 fp sfp sin(0 0.01 55e6 0 0 0)
vfn sfn lower sin(0 -0.05 380e6 0 0 0)
vfn2 fn sfn sin(0 -0.01 55e6 0 0 0)
rfip fp fi_p 1k
rfin fn fi_n 1k
rfqp fp fq_p 1k
rfqn fn fq_n 1k
vgp gp quad sin(0 0.15 50e6 0 0 0)
vgn gn quad sin(0 -0.15 50e6 0 0 0)
rgip gp gi_p 1k
rgin gn gi_n 1k
rgqp gp gq_p 1k
rgqn gn gq_n 1k

* BLOCK AND LOADS
xquad vdd 0 fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ml_quad
cb1p b1_p 0 100f
cb1n b1_n 0 100f
cb2p b2_p 0 100f
cb2n b2_n 0 100f
cb3p b3_p 0 100f
cb3n b3_n 0 100f
cb4p b4_p 0 100f
cb4n b4_n 0 100f

.control
define phasor(x, s, f) 2*mean(x*cos(2*pi*f*s)) - j(2*mean(x*sin(2*pi*f*s)))
save b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n
tran 10p 400n 200n 20p
linearize
let n = length(time) - 1
let t = time[0,n-1]
foreach tone 5 330 430
  foreach mixer 1 2 3 4
    let z = phasor(v(b{$mixer}_p)[0,n-1] - v(b{$mixer}_n)[0,n-1], t, {$tone}e6)
    let gain{$mixer} = 20*log10(mag(z))
    let phase{$mixer} = 180/pi*ph(z)
  end
  let gains = vector(4)
  let phases = vector(4)
  let gains[0] = gain1
  let gains[1] = gain2
  let gains[2] = gain3
  let gains[3] = gain4
  let phases[0] = phase1
  let phases[1] = phase2
  let phases[2] = phase3
  let phases[3] = phase4
  let gain_spread = vecmax(gains) - vecmin(gains)
  let phase_spread = vecmax(phases) - vecmin(phases)
  echo gain_spread_{$tone}mhz_db = $&gain_spread
  echo phase_spread_{$tone}mhz_deg = $&phase_spread
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
