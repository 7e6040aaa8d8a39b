.subckt if_out vdd vss b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n if_p if_n ib

* BIAS
xrbias ib tail vss sky130_fd_pr__res_high_po w=0.35 l=7.6 $ 8.5 kohm, amplifier gates 0.17 V above the mirror
xmtail tail tail vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 20 uA at gm/ID 10, 8.7 uA/um

* SUMMING, b4 - b1
xc4p b4_p c4p sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2 $ 2 pF
xc4n b4_n c4n sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2 $ 2 pF
xc1p b1_p c1p sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2 $ 2 pF
xc1n b1_n c1n sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2 $ 2 pF
xr4p c4p sum_p vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm
xr1n c1n sum_p vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm
xr4n c4n sum_n vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm
xr1p c1p sum_n vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm

* LOW-PASS AND RE-BIAS
xclp sum_p vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pF, 20 MHz with 18 kohm
xcln sum_n vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pF
xrsp ib sum_p vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xrsn ib sum_n vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm

* IF AMPLIFIER
xmap if_n sum_p srcp vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=0.3 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ gm/ID 10 at 0.15 mA: 15.7 uA/um
xman if_p sum_n srcn vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=0.3 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ gm/ID 10 at 0.15 mA: 15.7 uA/um
xrdeg srcp srcn vss sky130_fd_pr__res_high_po w=2.85 l=2.6 $ 0.44 kohm, gain near 12.5 dB
xmtp srcp tail vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=0.5 nf=2 ad=2.509 as=5.017 pd=18.46 ps=36.92 $ gm/ID 10 at 0.15 mA: 8.7 uA/um
xmtn srcn tail vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=0.5 nf=2 ad=2.509 as=5.017 pd=18.46 ps=36.92 $ gm/ID 10 at 0.15 mA: 8.7 uA/um
xrlp vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5.0 kohm
xrln vdd if_n vss sky130_fd_pr__res_high_po w=1.41 l=20.6 $ 5.0 kohm

* DUMMY SUMMING FOR b2 AND b3
* The leak's 430 MHz product adds in b4 - b1 and in b2 + b3, so b2 and b3 are summed with the
* same sign here. Each dummy node then carries the same tone as sum_p and sum_n and loads its pins alike.
xc2p b2_p c2p sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xc2n b2_n c2n sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xc3p b3_p c3p sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xc3n b3_n c3n sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
xr2p c2p dummy_p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr3p c3p dummy_p vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr2n c2n dummy_n vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr3n c3n dummy_n vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xcdp dummy_p vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xcdn dummy_n vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xrdp ib dummy_p vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdn ib dummy_n vss sky130_fd_pr__res_high_po w=0.35 l=200

* NEUTRALIZING PORTS
* A multiplier port couples its two pins through its middle node. Each b pin drives three of them,
* which leaves one net port of coupling to its partner (b1 to b4, b2 to b3) and pulls the I/Q errors
* at the b nodes away from those of the mixer currents. One more port to the partner pin of the
* other sign cancels that coupling.
xcneut1a b1_p neut1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcneut1b b4_p neut1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrneut1 ib neut1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmneut1 vss neut1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same gate as a multiplier port
xcneut2a b1_n neut2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcneut2b b4_n neut2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrneut2 ib neut2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmneut2 vss neut2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same gate as a multiplier port
xcneut3a b2_p neut3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcneut3b b3_n neut3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrneut3 ib neut3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmneut3 vss neut3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same gate as a multiplier port
xcneut4a b2_n neut4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcneut4b b3_p neut4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrneut4 ib neut4 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmneut4 vss neut4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same gate as a multiplier port

* DUMMY MULTIPLIER PORTS FOR b2 AND b3
* Each b1 and b4 pin drives two ports that carry only the 330 MHz leak product and one that carries
* only the 430 MHz product. The theta y-port already gives b2 and b3 the 430 MHz one, so these copies
* pair b2 with b3 of the same sign, where only the 330 MHz product remains.
xcport1a b2_p port1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcport1b b3_p port1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrport1 ib port1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmport1 vss port1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input gate of the port, 16 x 0.15 um
xcport2a b2_p port2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcport2b b3_p port2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrport2 ib port2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmport2 vss port2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input gate of the port, 16 x 0.15 um
xcport3a b2_n port3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcport3b b3_n port3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrport3 ib port3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmport3 vss port3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input gate of the port, 16 x 0.15 um
xcport4a b2_n port4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xcport4b b3_n port4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 52 fF, as the multiplier port network
xrport4 ib port4 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
xmport4 vss port4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input gate of the port, 16 x 0.15 um
.ends if_out
