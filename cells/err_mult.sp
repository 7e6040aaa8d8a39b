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
xrsxp sxp ib vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 MHz with 104 fF
xrsxn sxn ib vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 MHz with 104 fF
xrsyp syp vq vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 MHz with 104 fF
xrsyn syn vq vss sky130_fd_pr__res_high_po w=0.35 l=120  $ 120 kohm re-bias, 13 MHz with 104 fF

* AUTO-ZERO SHORT
* The x summing nodes sit near 1.1 V, where only a PMOS switch closes at every corner.
* Its off copy on the y nodes keeps the two port loads equal. Shorting the lower-pair input
* leaves the quads switching as in normal operation, so the stored offset includes the output
* resistance they present then.
xmazi azb az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmazp azb az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xmaz sxp azb sxn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.5 kohm at vsg 1.1 V
xmazd syp vdd syn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ off copy of xmaz

* BIAS
* The y gate level sits between vdd and the x gate level, so the quads keep 0.4 V at typical and
* the lower pair keeps its saturation voltage at 1.62 V, slow and cold.
xryb ib ibd vss sky130_fd_pr__res_high_po w=0.35 l=13  $ 14 kohm x 22 uA: x gates 0.3 V over the tail mirror
xmbn ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ gm/ID 12 at 22 uA: 6.3 uA/um
xrqt vdd vq vss sky130_fd_pr__res_high_po w=0.35 l=229  $ 230 kohm, y gates 0.46 V under vdd
xrqb vq ib vss sky130_fd_pr__res_high_po w=0.35 l=144  $ 145 kohm, 2 uA into ib

* GILBERT CORE
* The series gate resistors set the delay of x against y, which moves the Delta null when the
* LO products carry a phase error. They are set for the Delta null at +-5 degrees.
xrgp sxp gxp vss sky130_fd_pr__res_high_po w=1.41 l=0.5  $ 0.4 kohm
xrgn sxn gxn vss sky130_fd_pr__res_high_po w=1.41 l=0.5  $ 0.4 kohm
xrqp syp gyp vss sky130_fd_pr__res_high_po w=0.35 l=0.5  $ 1.5 kohm
xrqn syn gyn vss sky130_fd_pr__res_high_po w=0.35 l=0.5  $ 1.5 kohm
* The quads run near weak inversion, where their offset current follows the tail current, so
* the x drive that returns after the auto-zero leaves the stored offset in place. At gm/ID 14
* the offset fell by about 2% of itself once x was released.
xmt tail ibd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4.6 x xmbn: 100 uA tail
xmyp da gxp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 17 at 52 uA: 3.3 uA/um, gate area of two quad devices
xmyn db gxn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 17 at 52 uA: 3.3 uA/um, gate area of two quad devices
xmx1 out_n gyp da vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 19 at 26 uA: 3.3 uA/um, near weak inversion
xmx2 out_p gyn da vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 19 at 26 uA: 3.3 uA/um, near weak inversion
xmx3 out_p gyp db vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 19 at 26 uA: 3.3 uA/um, near weak inversion
xmx4 out_n gyn db vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 19 at 26 uA: 3.3 uA/um, near weak inversion

* LOADS
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=67  $ 16 kohm: 0.83 V drop at 52 uA, wide for matching
xrln vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=67  $ 16 kohm: 0.83 V drop at 52 uA, wide for matching
xclp out_p vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.3 pF on the loads and quads: 6 MHz at the output with err_lpf
xcln out_n vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.3 pF on the loads and quads: 6 MHz at the output with err_lpf
.ends
