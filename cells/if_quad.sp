.subckt if_quad vdd vss ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n ib

* BIAS
xrlower ib tail vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 17.2 kohm, lower-pair sources 0.36 V above ground
xmtail tail tail vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=1 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 20 uA at gm/ID 10.6: 3.9 uA/um
xmquad quad tail vss vss sky130_fd_pr__nfet_01v8 w=5.1 l=1 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ copy of xmtail
* The quad gates hang 0.15 V below vdd, so they follow the load drop and the quad drains keep
* their margin when the supply falls.
xrquad vdd quad vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ 7 kohm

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
* The capacitive divider passes about half of the LO2 pin swing. At full swing the quads reach
* their switching region, and a 380 MHz leak then sees a smaller LO2 slope than the 55 MHz signal.
xcli_p li_p gi_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xcli_n li_n gi_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xclq_p lq_p gq_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xclq_n lq_n gq_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xcsi_p gi_p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF
xcsi_n gi_n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF
xcsq_p gq_p vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF
xcsq_n gq_n vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF
xrgi_p quad gi_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrgi_n quad gi_n vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrgq_p quad gq_p vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm
xrgq_n quad gq_n vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kohm

* ML1
* The first IF carries about 35 mV of common mode at 760 MHz, and it differs between I and Q.
* The tails are long and have 0.19 V beyond saturation, so the source nodes stay nearly linear and
* little of that common mode mixes with the leak into the I/Q errors seen at the b nodes.
xml1a d1a fi_p s1a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml1b d1b fi_n s1b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg1 s1a s1b vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.4 kohm, leak steers 0.3 of the tail
xmt1a s1a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt1b s1b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq1a b1_n gi_p d1a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq1b b1_p gi_n d1a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq1c b1_p gi_p d1b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq1d b1_n gi_n d1b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl1p vdd b1_p vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm
xrl1n vdd b1_n vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm

* ML2
xml2a d2a fi_p s2a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml2b d2b fi_n s2b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg2 s2a s2b vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.4 kohm, leak steers 0.3 of the tail
xmt2a s2a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt2b s2b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq2a b2_n gq_p d2a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq2b b2_p gq_n d2a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq2c b2_p gq_p d2b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq2d b2_n gq_n d2b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl2p vdd b2_p vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm
xrl2n vdd b2_n vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm

* ML3
xml3a d3a fq_p s3a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml3b d3b fq_n s3b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg3 s3a s3b vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.4 kohm, leak steers 0.3 of the tail
xmt3a s3a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt3b s3b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq3a b3_n gi_p d3a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq3b b3_p gi_n d3a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq3c b3_p gi_p d3b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq3d b3_n gi_n d3b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl3p vdd b3_p vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm
xrl3n vdd b3_n vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm

* ML4
xml4a d4a fq_p s4a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml4b d4b fq_n s4b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg4 s4a s4b vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.4 kohm, leak steers 0.3 of the tail
xmt4a s4a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt4b s4b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq4a b4_n gq_p d4a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq4b b4_p gq_n d4a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq4c b4_p gq_p d4b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq4d b4_n gq_n d4b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl4p vdd b4_p vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm
xrl4n vdd b4_n vss sky130_fd_pr__res_high_po w=1.41 l=4.8 $ 1.38 kohm
.ends if_quad
