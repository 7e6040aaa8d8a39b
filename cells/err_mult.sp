.subckt err_mult vdd vss xa_p xa_n xb_p xb_n ya_p ya_n yb_p yb_n out_p out_n ib az

* PORT NETWORK
xcxap xa_p sxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcxbn xb_n sxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcxan xa_n sxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcxbp xb_p sxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcyap ya_p syp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcybp yb_p syp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcyan ya_n syn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xcybn yb_n syn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 52 fF, fixed port network
xrsxp sxp ib vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 kHz with 104 fF
xrsxn sxn ib vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 kHz with 104 fF
xrsyp syp vq vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 kHz with 104 fF
xrsyn syn vq vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 kHz with 104 fF

* AUTO-ZERO SHORT
* The x summing nodes sit near 1.1 V, where only a PMOS switch closes at every corner.
* Its off copy on the y nodes keeps the two port loads equal. Shorting the lower-pair input
* leaves the quads switching as in normal operation, so the stored offset includes the output
* resistance they present then.
xmazi azb az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmazp azb az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xmaz sxp azb sxn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.5 kohm at vsg 1.1 V, x residue 5% in quadrature
xmazd syp vdd syn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ off copy of xmaz

* BIAS
* The y gate level sits between vdd and the x gate level, so the quads keep 0.4 V at typical and
* the lower pair keeps its saturation voltage at 1.62 V, slow and cold.
xryb ib ibd vss sky130_fd_pr__res_high_po w=0.35 l=13  $ 14 kohm x 22 uA: x gates 0.3 V over the tail mirror
xmbn ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ gm/ID 12 at 22 uA: 6.3 uA/um
xrqt vdd vq vss sky130_fd_pr__res_high_po w=0.35 l=229  $ 230 kohm, y gates 0.46 V under vdd
xrqb vq ib vss sky130_fd_pr__res_high_po w=0.35 l=144  $ 145 kohm, 2 uA into ib

* GILBERT CORE
* The series resistors add to the delay that x meets at da and db, to balance the lag that
* the port networks give y in the Delta instance through the 1 kohm b-node sources.
xrgp sxp gxp vss sky130_fd_pr__res_high_po w=1.41 l=0.5  $ 4 kohm, set for the Delta null at +-5 degrees
xrgn sxn gxn vss sky130_fd_pr__res_high_po w=1.41 l=0.5  $ 4 kohm, set for the Delta null at +-5 degrees
xmt tail ibd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.6 x xmbn: 100 uA tail
xmyp da gxp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 13 at 51 uA: 12.7 uA/um, gate-area limit
xmyn db gxn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 13 at 51 uA: 12.7 uA/um, gate-area limit
xmx1 out_n syp da vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 12.6 at 25 uA: 12.7 uA/um, two per y node
xmx2 out_p syn da vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 12.6 at 25 uA: 12.7 uA/um, two per y node
xmx3 out_p syp db vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 12.6 at 25 uA: 12.7 uA/um, two per y node
xmx4 out_n syn db vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 12.6 at 25 uA: 12.7 uA/um, two per y node

* LOADS
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=67  $ 19 kohm: 0.95 V drop at 50 uA
xrln vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=67  $ 19 kohm: 0.95 V drop at 50 uA
xclp out_p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.4 pF on 9 kohm with the quad output resistance: 7.5 MHz alone, 10 MHz with err_lpf
xcln out_n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2.4 pF on 9 kohm with the quad output resistance: 7.5 MHz alone, 10 MHz with err_lpf
.ends
