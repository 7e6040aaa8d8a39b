.subckt lo1_limiter vdd vss lo_ip lo_in lo_qp lo_qn out_ip out_in out_qp out_qn ib

* BIAS
xrtop ib tailbias vss sky130_fd_pr__res_high_po w=0.35 l=14.5 $ 15.5 kohm, inputs 0.31 V above the diode
xmd tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.5 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ 20 uA at 4.35 uA/um
* I and Q share the bias nodes. The capacitors and the separate tail gate resistors keep the
* 2f ripple of one tail off the other, which would otherwise add tenths of a degree of I/Q error.
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
xctail tailbias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF

* I INPUT STAGE
* The input pair runs in weak inversion and a second stage follows, so that a 0.5 dB step of LO1
* moves the switch drive by under 0.01 dB. A softer limiter passes LO1 amplitude on as edge shape,
* which moves the 55 MHz signal's phase and not the leak's.
xcip lo_ip gip sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xcin lo_in gin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xrip ib gip vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xrin ib gin vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xmip1 mid_in gip tail1_i vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/ID 20 at 0.1 mA: 2.5 uA/um
xmin1 mid_ip gin tail1_i vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/ID 20 at 0.1 mA: 2.5 uA/um
xrti1 tailbias tailgate1_i vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmti1 tail1_i tailgate1_i vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=2 ad=6.67 as=13.34 pd=46.58 ps=93.16 $ 0.2 mA, 10 times the diode
xrmid_ip vdd mid_ip vss sky130_fd_pr__res_high_po w=1 l=10.3 $ 4 kohm, 0.8 V swing
xrmid_in vdd mid_in vss sky130_fd_pr__res_high_po w=1 l=10.3 $ 4 kohm, 0.8 V swing

* I OUTPUT STAGE
xmip2 out_in mid_ip tail2_i vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gm/ID 12 at 0.2 mA: 19 uA/um
xmin2 out_ip mid_in tail2_i vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gm/ID 12 at 0.2 mA: 19 uA/um
xrti2 tailbias tailgate2_i vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmti2 tail2_i tailgate2_i vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=4 ad=13.34 as=20.01 pd=93.16 ps=139.74 $ 0.4 mA, 20 times the diode
xrout_ip vdd out_ip vss sky130_fd_pr__res_high_po w=1 l=4.6 $ 2 kohm, 0.8 V swing
xrout_in vdd out_in vss sky130_fd_pr__res_high_po w=1 l=4.6 $ 2 kohm, 0.8 V swing

* Q INPUT STAGE
xcqp lo_qp gqp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xcqn lo_qn gqn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xrqp ib gqp vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xrqn ib gqn vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xmqp1 mid_qn gqp tail1_q vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/ID 20 at 0.1 mA: 2.5 uA/um
xmqn1 mid_qp gqn tail1_q vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/ID 20 at 0.1 mA: 2.5 uA/um
xrtq1 tailbias tailgate1_q vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmtq1 tail1_q tailgate1_q vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=2 ad=6.67 as=13.34 pd=46.58 ps=93.16 $ 0.2 mA, 10 times the diode
xrmid_qp vdd mid_qp vss sky130_fd_pr__res_high_po w=1 l=10.3 $ 4 kohm, 0.8 V swing
xrmid_qn vdd mid_qn vss sky130_fd_pr__res_high_po w=1 l=10.3 $ 4 kohm, 0.8 V swing

* Q OUTPUT STAGE
xmqp2 out_qn mid_qp tail2_q vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gm/ID 12 at 0.2 mA: 19 uA/um
xmqn2 out_qp mid_qn tail2_q vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gm/ID 12 at 0.2 mA: 19 uA/um
xrtq2 tailbias tailgate2_q vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmtq2 tail2_q tailgate2_q vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.5 nf=4 ad=13.34 as=20.01 pd=93.16 ps=139.74 $ 0.4 mA, 20 times the diode
xrout_qp vdd out_qp vss sky130_fd_pr__res_high_po w=1 l=4.6 $ 2 kohm, 0.8 V swing
xrout_qn vdd out_qn vss sky130_fd_pr__res_high_po w=1 l=4.6 $ 2 kohm, 0.8 V swing
.ends lo1_limiter
