.subckt rf_mixer vdd vss rf lo_ip lo_in lo_qp lo_qn ii_p ii_n iq_p iq_n ib cal cal_b

* BIAS
* One diode sets the gate bias of both gm devices, so that I and Q differ only by the gm devices themselves.
xrtop ib mirror vss sky130_fd_pr__res_high_po w=0.35 l=17 $ 17.9 kohm, switch gates 0.36 V above the mirror
xmd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.3 nf=1 ad=1.378 as=1.378 pd=10.08 ps=10.08 $ 20 uA at 4.1 uA/um, 1.0 mA in each gm device
* The bias nodes are shared by I and Q. Decoupling keeps the LO ripple of one mixer off the other.
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
xcmirror mirror vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF

* RF PORT SWITCHES
xmseries_i rf cal_b port_i vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.15 kohm on, small against the 4 pF path
xmshunt_i port_i cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.15 kohm on
xmseries_q rf cal_b port_q vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.15 kohm on, small against the 4 pF path
xmshunt_q port_q cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.15 kohm on

* TRANSCONDUCTORS
* The devices are not degenerated. A first-IF gain near 10 dB with a leak near 0.25 V needs gm/I near
* 15 per volt in the switched current, which leaves no room for a source resistor at 1 mA.
xcrf_i port_i gate_i sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, 11 times the gate
xcrf_q port_q gate_q sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, 11 times the gate
xrgate_i mirror gate_i vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xrgate_q mirror gate_q vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmgm_i common_i gate_i vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1 $ gm/ID 16 at 1 mA: 4.1 uA/um
xmgm_q common_q gate_q vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1 $ gm/ID 16 at 1 mA: 4.1 uA/um

* SWITCHING PAIRS
xclip lo_ip swip sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xclin lo_in swin sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xclqp lo_qp swqp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xclqn lo_qn swqn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xrlip ib swip vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xrlin ib swin vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xrlqp ib swqp vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xrlqn ib swqn vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xmswip load_in swip common_i vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ gm/ID 14 at 0.5 mA: 15.6 uA/um
xmswin load_ip swin common_i vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ gm/ID 14 at 0.5 mA: 15.6 uA/um
xmswqp load_qn swqp common_q vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ gm/ID 14 at 0.5 mA: 15.6 uA/um
xmswqn load_qp swqn common_q vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ gm/ID 14 at 0.5 mA: 15.6 uA/um

* LOADS AND FIRST-IF POLES
* Hard-switched, the pair leaks a third harmonic near -17 dB. The second pole brings it back near
* -20 dB, and the first pole is raised to keep the leak near 0.25 V.
xrload_ip vdd load_ip vss sky130_fd_pr__res_high_po w=11.46 l=11.19 $ 356 ohm, wide for I/Q matching of the pole
xrload_in vdd load_in vss sky130_fd_pr__res_high_po w=11.46 l=11.19 $ 356 ohm, wide for I/Q matching of the pole
xrload_qp vdd load_qp vss sky130_fd_pr__res_high_po w=11.46 l=11.19 $ 356 ohm, wide for I/Q matching of the pole
xrload_qn vdd load_qn vss sky130_fd_pr__res_high_po w=11.46 l=11.19 $ 356 ohm, wide for I/Q matching of the pole
xcpole_i load_ip load_in sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF across
xcpole_q load_qp load_qn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF across
xrsecond_ip load_ip ii_p vss sky130_fd_pr__res_high_po w=10 l=12.77 $ 0.5 kohm
xrsecond_in load_in ii_n vss sky130_fd_pr__res_high_po w=10 l=12.77 $ 0.5 kohm
xrsecond_qp load_qp iq_p vss sky130_fd_pr__res_high_po w=10 l=12.77 $ 0.5 kohm
xrsecond_qn load_qn iq_n vss sky130_fd_pr__res_high_po w=10 l=12.77 $ 0.5 kohm
xcsecond_i ii_p ii_n sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 0.26 pF across
xcsecond_q iq_p iq_n sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 0.26 pF across
.ends rf_mixer
