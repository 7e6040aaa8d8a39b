* gm/ID characterisation of the kit's 1.8 V devices
* Each device is 5 um wide at one length; NMOS at vds = +0.6 V, PMOS mirrored to negative bias.

.param wu=5
.param adu={wu*0.29} pdu={2*(wu+0.29)}

vgn gn 0 0
vgp gp 0 0
vdn dn 0 0.6
vdp dp 0 -0.6

* NMOS
xn015 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=wu l=0.15 nf=1 ad=adu as=adu pd=pdu ps=pdu
xn030 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=wu l=0.3 nf=1 ad=adu as=adu pd=pdu ps=pdu
xn050 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=wu l=0.5 nf=1 ad=adu as=adu pd=pdu ps=pdu
xn100 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=wu l=1 nf=1 ad=adu as=adu pd=pdu ps=pdu
xn200 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=wu l=2 nf=1 ad=adu as=adu pd=pdu ps=pdu

* NMOS LVT
xl015 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=wu l=0.15 nf=1 ad=adu as=adu pd=pdu ps=pdu
xl030 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=wu l=0.3 nf=1 ad=adu as=adu pd=pdu ps=pdu
xl050 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=wu l=0.5 nf=1 ad=adu as=adu pd=pdu ps=pdu
xl100 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=wu l=1 nf=1 ad=adu as=adu pd=pdu ps=pdu

* PMOS
xp015 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=wu l=0.15 nf=1 ad=adu as=adu pd=pdu ps=pdu
xp030 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=wu l=0.3 nf=1 ad=adu as=adu pd=pdu ps=pdu
xp050 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=wu l=0.5 nf=1 ad=adu as=adu pd=pdu ps=pdu
xp100 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=wu l=1 nf=1 ad=adu as=adu pd=pdu ps=pdu
xp200 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=wu l=2 nf=1 ad=adu as=adu pd=pdu ps=pdu

* PMOS LVT
xq035 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=wu l=0.35 nf=1 ad=adu as=adu pd=pdu ps=pdu
xq050 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=wu l=0.5 nf=1 ad=adu as=adu pd=pdu ps=pdu
xq100 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=wu l=1 nf=1 ad=adu as=adu pd=pdu ps=pdu
