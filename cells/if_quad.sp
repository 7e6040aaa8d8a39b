.subckt if_quad vdd vss ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ib

* BIAS
xrlower ib tail vss sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kohm, lower-pair gates 0.2 V above the tail mirror
xmtail tail tail vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 20 uA at gm/ID 10: 8.7 uA/um
xmquad quad tail vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ copy of xmtail
* The quad gates hang 0.25 V below vdd, so they follow the load drop and the quad drains keep
* their margin when the supply falls.
xrquad vdd quad vss sky130_fd_pr__res_high_po w=0.35 l=11.6 $ 12.5 kohm

* FIRST IF COUPLING
xcii_p ii_p fi_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcii_n ii_n fi_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xciq_p iq_p fq_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xciq_n iq_n fq_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrfi_p ib fi_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrfi_n ib fi_n vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrfq_p ib fq_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrfq_n ib fq_n vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm

* LO2 COUPLING
xcli_p li_p gi_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcli_n li_n gi_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xclq_p lq_p gq_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xclq_n lq_n gq_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrgi_p quad gi_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrgi_n quad gi_n vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrgq_p quad gq_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrgq_n quad gq_n vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm

* ML1
* The quad runs at gm/ID 11, between the expanding square-law region and hard switching,
* so the output follows LO2 with a slope near 0.8.
xml1a d1a fi_p s1a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml1b d1b fi_n s1b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg1 s1a s1b vss sky130_fd_pr__res_high_po w=1.41 l=10.5 $ 2.7 kohm, leak at a quarter of the range
xmt1a s1a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt1b s1b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq1a b1_n gi_p d1a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq1b b1_p gi_n d1a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq1c b1_p gi_p d1b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq1d b1_n gi_n d1b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl1p vdd b1_p vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm
xrl1n vdd b1_n vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm

* ML2
xml2a d2a fi_p s2a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml2b d2b fi_n s2b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg2 s2a s2b vss sky130_fd_pr__res_high_po w=1.41 l=10.5 $ 2.7 kohm, leak at a quarter of the range
xmt2a s2a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt2b s2b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq2a b2_n gq_p d2a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq2b b2_p gq_n d2a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq2c b2_p gq_p d2b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq2d b2_n gq_n d2b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl2p vdd b2_p vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm
xrl2n vdd b2_n vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm

* ML3
xml3a d3a fq_p s3a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml3b d3b fq_n s3b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg3 s3a s3b vss sky130_fd_pr__res_high_po w=1.41 l=10.5 $ 2.7 kohm, leak at a quarter of the range
xmt3a s3a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt3b s3b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq3a b3_n gi_p d3a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq3b b3_p gi_n d3a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq3c b3_p gi_p d3b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq3d b3_n gi_n d3b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl3p vdd b3_p vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm
xrl3n vdd b3_n vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm

* ML4
xml4a d4a fq_p s4a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml4b d4b fq_n s4b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg4 s4a s4b vss sky130_fd_pr__res_high_po w=1.41 l=10.5 $ 2.7 kohm, leak at a quarter of the range
xmt4a s4a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt4b s4b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq4a b4_n gq_p d4a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq4b b4_p gq_n d4a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq4c b4_p gq_p d4b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq4d b4_n gq_n d4b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl4p vdd b4_p vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm
xrl4n vdd b4_n vss sky130_fd_pr__res_high_po w=1.41 l=5.5 $ 1.54 kohm
.ends if_quad
