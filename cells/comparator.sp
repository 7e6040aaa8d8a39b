.subckt comparator vdd vss th_p th_n dl_p dl_n sel az clk q ib

* ERROR SELECT
* Low-threshold gates on both sides pass the 0.7 to 1.0 V input level at every corner.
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
xmbn ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ gm/ID 12 at 18 uA: 5.2 uA/um
xmbm pb ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ copy of xmbn
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ gm/ID 10.5 at 18 uA: 2 uA/um

* PREAMPLIFIER
* Diode loads with 85% cross-coupled copies give a gain near 9 without a common-mode loop.
xmpt pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ copy of xmbp: 16 uA tail
xmip pa_p in_p pt vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ gm/ID 13 at 8 uA: 0.6 uA/um, 25 fF input
xmin pa_n in_n pt vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ gm/ID 13 at 8 uA: 0.6 uA/um, 25 fF input
xmlp pa_p pa_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 9.5 at 4.4 uA: 4.9 uA/um
xmln pa_n pa_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gm/ID 9.5 at 4.4 uA: 4.9 uA/um
xmxp pa_p pa_n vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=1 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ 0.85 x xmlp
xmxn pa_n pa_p vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=1 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28  $ 0.85 x xmlp

* OFFSET STORAGE
* The latch inputs are clamped to a 0.54 V tap, not to vss, because the reset edge pulls them
* several hundred mV down and a clamp drain below ground would leak the stored charge.
* The capacitors from pa to vss hold pa and la still against that edge.
xrrt ib ref vss sky130_fd_pr__res_high_po w=0.35 l=110  $ 110 kohm, tap at 0.7 x the xmbn gate
xrrb ref vss vss sky130_fd_pr__res_high_po w=0.35 l=270  $ 270 kohm, 2 uA from ib
xcsp pa_p la_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 206 fF, kT/C 0.15 mV at la
xcsn pa_n la_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 206 fF, kT/C 0.15 mV at la
xcpp pa_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 300 fF against the reset kick
xcpn pa_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 300 fF against the reset kick
xmzp la_p az ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, vgs 1.1 V or more when closed
xmzn la_n az ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, vgs 1.1 V or more when closed

* STRONGARM LATCH
* xmsz keeps the latch from deciding while az is high, so no decision kicks the preamplifier
* outputs while the clamps open, and az can fall at any clock edge.
xmci clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xmcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xmsz sz az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, small against xmst
xmst st clkb sz vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak tail, about 20 uA, keeps the input pair near gm/ID 10
xmsip sd_p la_p st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 10 at 5 uA: 1.4 uA/um, small gate against the reset kick
xmsin sd_n la_n st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 10 at 5 uA: 1.4 uA/um, small gate against the reset kick
xmspp sa_p sa_n sd_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration, speed not critical
xmspn sa_n sa_p sd_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration, speed not critical
xmsnp sa_p sa_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration, speed not critical
xmsnn sa_n sa_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration, speed not critical
xmsrp sa_p clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset
xmsrn sa_n clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset
xmsdp sd_p clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset, clears the decision history
xmsdn sd_n clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum reset, clears the decision history

* SR LATCH
xmqp1 qx sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, drives one standard-cell input
xmqp2 q qb qx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, drives one standard-cell input
xmqn1 q sa_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, drives one standard-cell input
xmqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, drives one standard-cell input
xmqbp1 qbx sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, matches the q side load
xmqbp2 qb q qbx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NOR2, matches the q side load
xmqbn1 qb sa_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, matches the q side load
xmqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR2, matches the q side load
.ends
