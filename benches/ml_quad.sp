Gain and phase spread of ML1 to ML4 with equal inputs
.include $ROOT/cells/if_coupling.sp
.param vdd=1.8

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
ibias vdd ib 20u

* FIRST IF AND LO2
* Every mixer sees the same 55 MHz signal and the same 380 MHz leak on its lower pair, behind the
* output resistance of an RF mixer, and the same LO2 behind that of an all-pass stage, so any
* difference between the b nodes comes from the mixers and their wiring.
vfp sfp 0 sin(0 0.125 380e6 0 0 0)
vfp2 fp sfp sin(0 0.01 55e6 0 0 0)
vfn sfn 0 sin(0 -0.125 380e6 0 0 0)
vfn2 fn sfn sin(0 -0.01 55e6 0 0 0)
rfip fp ii_p 330
rfin fn ii_n 330
rfqp fp iq_p 330
rfqn fn iq_n 330
vgp gp 0 sin(0 0.15 50e6 0 0 0)
vgn gn 0 sin(0 -0.15 50e6 0 0 0)
rgip gp li_p 1k
rgin gn li_n 1k
rgqp gp lq_p 1k
rgqn gn lq_n 1k

* BLOCK AND LOADS
* The coupling and bias leaf of the IF mixers is not drawn, so the bench takes it as a fixture.
xcoupling vdd 0 ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n tail ib if_coupling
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
tran 10p 800n 600n 20p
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
