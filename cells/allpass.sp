.subckt allpass vdd vss in_p in_n out_p out_n iph igm

* BIAS DIODES
XMph iph iph vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ gm/ID 9 at 20 uA: 1.17e-5 A/um
XMgm igm igm vss vss sky130_fd_pr__nfet_01v8_lvt w=21.4 l=0.5 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ gm/ID 20 at 20 uA: 9.36e-7 A/um

* INPUT COUPLING
XCgp in_p gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, about 4x the M3 gate
XCgn in_n gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, about 4x the M3 gate
XRgp igm gp vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 4 MHz corner
XRgn igm gn vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 4 MHz corner
XCfp in_p fp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, about 50x the M1 gate
XCfn in_n fn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, about 50x the M1 gate
XRfp iph fp vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 4 MHz corner
XRfn iph fn vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 4 MHz corner

* DELAY BRANCH
* M0 is sized for no gain change over the phase trim, which leaves gm1 somewhat above 2 gm0.
* The pole sits near 35 MHz rather than at LO2. The M2 gate loads this node through Cx and
* changes with igm, and the lower pole keeps the gain trim from moving the phase.
XM1p xp fp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ gm1, gm/ID 9 at 20 uA: 1.17e-5 A/um
XM1n xn fn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ gm1, gm/ID 9 at 20 uA: 1.17e-5 A/um
XM0p xp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm0, gm/ID 3.7 at 20 uA: 1.7e-5 A/um
XM0n xn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm0, gm/ID 3.7 at 20 uA: 1.7e-5 A/um
XC0p xp vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ C0, 322 fF
XC0n xn vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ C0, 322 fF
XCxp xp hp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, about 4x the M2 gate
XCxn xn hn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, about 4x the M2 gate
XRhp igm hp vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 4 MHz corner
XRhn igm hn vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 4 MHz corner

* OUTPUT
* Both pairs cross to the output, so the delayed path, inverted at X, subtracts.
XM3p out_n gp vss vss sky130_fd_pr__nfet_01v8_lvt w=21.4 l=0.5 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ gm3, gm/ID 20 at 20 uA: 9.36e-7 A/um
XM3n out_p gn vss vss sky130_fd_pr__nfet_01v8_lvt w=21.4 l=0.5 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ gm3, gm/ID 20 at 20 uA: 9.36e-7 A/um
XM2p out_n hp vss vss sky130_fd_pr__nfet_01v8_lvt w=21.4 l=0.5 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ gm2, equal to gm3
XM2n out_p hn vss vss sky130_fd_pr__nfet_01v8_lvt w=21.4 l=0.5 nf=1 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ gm2, equal to gm3
XRLp vdd out_p vss sky130_fd_pr__res_high_po w=1.41 l=19 $ RL, 5.2 kohm for 0.3 V peak out
XRLn vdd out_n vss sky130_fd_pr__res_high_po w=1.41 l=19 $ RL, 5.2 kohm for 0.3 V peak out
.ends allpass
