.subckt if_coupling vdd vss ii_p ii_n iq_p iq_n li_p li_n lq_p lq_n fi_p fi_n fq_p fq_n gi_p gi_n gq_p gq_n tail ib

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
.ends if_coupling
