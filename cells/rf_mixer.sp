.subckt rf_mixer vdd vss rf lo_p lo_n out_p out_n ib cal cal_b

* BIAS
xrtop ib mirror vss sky130_fd_pr__res_high_po w=0.35 l=17 $ 17.9 kohm, switch gates 0.36 V above the mirror
xmd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.3 nf=1 ad=1.378 as=1.378 pd=10.08 ps=10.08 $ 20 uA at 4.1 uA/um, 1.0 mA in xmgm

* RF PORT SWITCHES
xmseries rf cal_b port vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.15 kohm on, small against the 4 pF path
xmshunt port cal vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.15 kohm on

* TRANSCONDUCTOR
* The device is not degenerated. A first-IF gain near 10 dB with a leak near 0.25 V needs gm/I near
* 15 per volt in the switched current, which leaves no room for a source resistor at 1 mA.
xcrf port gate sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF, 11 times the gate
xrgate mirror gate vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmgm common gate vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1 $ gm/ID 16 at 1 mA: 4.1 uA/um

* SWITCHING PAIR
xclop lo_p swp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xclon lo_n swn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
xrlop ib swp vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xrlon ib swn vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm
xmswp out_n swp common vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ gm/ID 14 at 0.5 mA: 15.6 uA/um
xmswn out_p swn common vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ gm/ID 14 at 0.5 mA: 15.6 uA/um

* LOAD AND FIRST-IF POLE
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=5 $ 356 ohm
xrln vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=5 $ 356 ohm
xcpole out_p out_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF across, pole near 250 MHz
.ends rf_mixer
