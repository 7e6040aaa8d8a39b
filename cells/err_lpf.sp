.subckt err_lpf in_p in_n out_p out_n vss

* FIRST SECTION
xr1p in_p mid_p vss sky130_fd_pr__res_high_po w=0.35 l=64  $ 65 kohm, 5.3 MHz with C1
xr1n in_n mid_n vss sky130_fd_pr__res_high_po w=0.35 l=64  $ 65 kohm, 5.3 MHz with C1
xc1p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.46 pF
xc1n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.46 pF

* SECOND SECTION
* Five times the impedance of the first section. C2 counts on the 37 fF of the comparator input.
xr2p mid_p out_p vss sky130_fd_pr__res_high_po w=0.35 l=325  $ 324 kohm, 5.5 MHz with C2 and the comparator
xr2n mid_n out_n vss sky130_fd_pr__res_high_po w=0.35 l=325  $ 324 kohm, 5.5 MHz with C2 and the comparator
xc2p out_p vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ 35 fF
xc2n out_n vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ 35 fF
.ends
