.subckt ml_quad vdd vss fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n

* ML1
* The first IF carries about 35 mV of common mode at 760 MHz, and it differs between I and Q.
* The tails are long and have 0.19 V beyond saturation, so the source nodes stay nearly linear and
* little of that common mode mixes with the leak into the I/Q errors seen at the b nodes.
xml1a d1a fi_p s1a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml1b d1b fi_n s1b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg1 s1a s1b vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel, leak steers 0.3 of the tail
xmt1a s1a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt1b s1b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq1a b1_n gi_p d1a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq1b b1_p gi_n d1a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq1c b1_p gi_p d1b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq1d b1_n gi_n d1b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl1p vdd b1_p vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel
xrl1n vdd b1_n vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel

* ML2
xml2a d2a fi_p s2a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml2b d2b fi_n s2b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg2 s2a s2b vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel, leak steers 0.3 of the tail
xmt2a s2a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt2b s2b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq2a b2_n gq_p d2a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq2b b2_p gq_n d2a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq2c b2_p gq_p d2b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq2d b2_n gq_n d2b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl2p vdd b2_p vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel
xrl2n vdd b2_n vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel

* ML3
xml3a d3a fq_p s3a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml3b d3b fq_n s3b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg3 s3a s3b vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel, leak steers 0.3 of the tail
xmt3a s3a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt3b s3b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq3a b3_n gi_p d3a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq3b b3_p gi_n d3a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq3c b3_p gi_p d3b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq3d b3_n gi_n d3b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl3p vdd b3_p vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel
xrl3n vdd b3_n vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel

* ML4
xml4a d4a fq_p s4a vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xml4b d4b fq_n s4b vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ gm/ID 14 at 0.35 mA: 16 uA/um
xrdeg4 s4a s4b vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel, leak steers 0.3 of the tail
xmt4a s4a tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmt4b s4b tail vss vss sky130_fd_pr__nfet_01v8 w=86 l=1 nf=8 ad=12.47 as=15.59 pd=88.32 ps=110.4 $ gm/ID 10.6 at 0.35 mA: 4 uA/um
xmq4a b4_n gq_p d4a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq4b b4_p gq_n d4a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq4c b4_p gq_p d4b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xmq4d b4_n gq_n d4b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 18 at 0.18 mA: 8.7 uA/um
xrl4p vdd b4_p vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel
xrl4n vdd b4_n vss sky130_fd_pr__res_high_po w=1.41 l=10.83 m=2 mult=2 $ 1.37 kohm as two units in parallel
.ends ml_quad
