.subckt ml_quad vdd vss fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n tail b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n

* ML1
xml1a d1a fi_p s1a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml1b d1b fi_n s1b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg1 s1a s1b vss sky130_fd_pr__res_high_po w=1.41 l=22.22 m=2 mult=2 $ 2.7 kohm, two units in parallel
xmt1a s1a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt1b s1b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq1a b1_n gi_p d1a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq1b b1_p gi_n d1a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq1c b1_p gi_p d1b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq1d b1_n gi_n d1b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl1p vdd b1_p vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel
xrl1n vdd b1_n vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel

* ML2
xml2a d2a fi_p s2a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml2b d2b fi_n s2b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg2 s2a s2b vss sky130_fd_pr__res_high_po w=1.41 l=22.22 m=2 mult=2 $ 2.7 kohm, two units in parallel
xmt2a s2a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt2b s2b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq2a b2_n gq_p d2a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq2b b2_p gq_n d2a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq2c b2_p gq_p d2b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq2d b2_n gq_n d2b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl2p vdd b2_p vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel
xrl2n vdd b2_n vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel

* ML3
xml3a d3a fq_p s3a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml3b d3b fq_n s3b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg3 s3a s3b vss sky130_fd_pr__res_high_po w=1.41 l=22.22 m=2 mult=2 $ 2.7 kohm, two units in parallel
xmt3a s3a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt3b s3b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq3a b3_n gi_p d3a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq3b b3_p gi_n d3a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq3c b3_p gi_p d3b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq3d b3_n gi_n d3b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl3p vdd b3_p vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel
xrl3n vdd b3_n vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel

* ML4
xml4a d4a fq_p s4a vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xml4b d4b fq_n s4b vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ gm/ID 10 at 0.35 mA: 31 uA/um
xrdeg4 s4a s4b vss sky130_fd_pr__res_high_po w=1.41 l=22.22 m=2 mult=2 $ 2.7 kohm, two units in parallel
xmt4a s4a tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmt4b s4b tail vss vss sky130_fd_pr__nfet_01v8 w=39 l=0.5 nf=4 ad=5.655 as=8.482 pd=40.16 ps=60.24 $ gm/ID 10 at 0.35 mA: 9 uA/um
xmq4a b4_n gq_p d4a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq4b b4_p gq_n d4a vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq4c b4_p gq_p d4b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xmq4d b4_n gq_n d4b vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 nf=2 ad=0.914 as=1.827 pd=6.88 ps=13.76 $ gm/ID 11 at 0.18 mA: 28 uA/um
xrl4p vdd b4_p vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel
xrl4n vdd b4_n vss sky130_fd_pr__res_high_po w=1.41 l=12.22 m=2 mult=2 $ 1.54 kohm, two units in parallel
.ends ml_quad
