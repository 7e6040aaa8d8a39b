* two-finger pair with a swapped finger, a shorted dummy and a resistor in two copies
.subckt pair vdd vss in_p in_n out_p out_n
+ tail
X0 out_p in_p tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
X1 tail in_p out_p vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=1 ps=4 w=2 l=0.15
X2 out_n in_n tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
X4 out_n vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
X5 vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=10
X6 out_p vdd vss sky130_fd_pr__res_high_po_1p41 l=10
X7 out_n vdd vss sky130_fd_pr__res_high_po_1p41 l=12
C0 out_p vss 1.5f
.ends
