.subckt comparator vdd vss th_p th_n dl_p dl_n sel az clk q ib

* ERROR SELECT
* Low-threshold gates on both sides pass the 0.7 to 1.3 V input level at every corner.
xmsi selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmsp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xmtpn th_p selb in_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmtpp th_p sel in_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmtnn th_n selb in_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmtnp th_n sel in_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmdpn dl_p sel in_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmdpp dl_p selb in_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmdnn dl_n sel in_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only
xmdnp dl_n selb in_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives a gate only

* BIAS
xmbn ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ gm/ID 12 at 20 uA: 5.7 uA/um
xmbm pb ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ copy of xmbn
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ gm/ID 10.5 at 20 uA: 2.2 uA/um

* CLAMP LEVELS
* Both levels follow vdd. The latch inputs sit near 0.58 vdd so its NMOS pair has headroom at
* 1.62 V, and the second stage inputs near 0.42 vdd so its PMOS pair stays saturated at 1.98 V.
xrra vdd ref_hi vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm, 7.5 uA at 1.8 V
xrrb ref_hi ref_lo vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 40 kohm
xrrc ref_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm

* FIRST STAGE
xmt1 t1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=19.8 l=0.5 nf=1 ad=5.742 as=5.742 pd=40.18 ps=40.18  $ 2.2 x xmbp: 44 uA tail
xmip o1_n in_p t1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ gm/ID 13 at 22 uA: 0.79 uA/um, 37 fF input
xmin o1_p in_n t1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ gm/ID 13 at 22 uA: 0.79 uA/um, 37 fF input
xr1p o1_p vss vss sky130_fd_pr__res_high_po w=0.35 l=44  $ 45 kohm: 0.85 V at 19 uA
xr1n o1_n vss vss sky130_fd_pr__res_high_po w=0.35 l=44  $ 45 kohm: 0.85 V at 19 uA

* FIRST OFFSET STORAGE
xc1p o1_p s2_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 410 fF
xc1n o1_n s2_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 410 fF
xmz1p s2_p az ref_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, vgs 0.9 V or more when closed
xmz1n s2_n az ref_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, vgs 0.9 V or more when closed

* SECOND STAGE
xmt2 t2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ copy of xmbp: 20 uA tail
xmi2p o2_n s2_p t2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 15 at 9 uA: 0.46 uA/um, long for output resistance
xmi2n o2_p s2_n t2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 15 at 9 uA: 0.46 uA/um, long for output resistance
xr2p o2_p vss vss sky130_fd_pr__res_high_po w=0.35 l=90  $ 91 kohm: 0.84 V at 9 uA
xr2n o2_n vss vss sky130_fd_pr__res_high_po w=0.35 l=90  $ 91 kohm: 0.84 V at 9 uA

* SECOND OFFSET STORAGE
* A PMOS clamp, because ref_hi lies above what an NMOS switch passes at 1.62 V.
xmazi azb az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmazp azb az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xc2p o2_p la_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 410 fF
xc2n o2_n la_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 410 fF
xmz2p la_p azb ref_hi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, vsg 0.9 V or more when closed
xmz2n la_n azb ref_hi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, vsg 0.9 V or more when closed

* STRONGARM LATCH
* xmsz keeps the latch from deciding while az is high, so no decision kicks the stage outputs
* while the clamps open, and az can fall at any clock edge.
xmsz sz azb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail enable
xmst st clk sz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail
xmsip dp la_p st vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2 against the latch offset
xmsin dn la_n st vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um2 against the latch offset
xmsnp sa_p sa_n dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration, 1 um2 against its own offset
xmsnn sa_n sa_p dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration, 1 um2 against its own offset
xmspp sa_p sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration, 1 um2 against its own offset
xmspn sa_n sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regeneration, 1 um2 against its own offset
xmsrp sa_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset
xmsrn sa_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset
xmsdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset, clears the decision history
xmsdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset, clears the decision history

* LATCH OUTPUT BUFFERS
* Inverters give both latch outputs the same load whatever the SR latch holds. Loaded by the
* SR gates directly, the latch kept its last decision for inputs of several mV at tt.
xmbip ra_p sa_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmbpp ra_p sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xmbin ra_n sa_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmbpn ra_n sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter

* SR LATCH
xmqp1 qx ra_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, drives one standard-cell input
xmqp2 q qb qx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, drives one standard-cell input
xmqn1 q ra_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, drives one standard-cell input
xmqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, drives one standard-cell input
xmqbp1 qbx ra_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, matches the q side load
xmqbp2 qb q qbx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, matches the q side load
xmqbn1 qb ra_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, matches the q side load
xmqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, matches the q side load
.ends
