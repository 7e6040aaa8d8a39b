.subckt bias vdd vss cal ib_rfi ib_rfq ib_quad ib_out ib_dacp ib_dacg ib_mth ib_mdl ib_cmp

* CORE
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ gm/ID 14 at 20 uA: 1.9e-6 A/um
XMN2 pb nb sr vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 m=4 mult=4 $ K = 4, gm/ID near 19
XR sr vss vss sky130_fd_pr__res_high_po w=1.41 l=14.2 $ 3.9 kohm, sets 20 uA out
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 8 at 20 uA: 1.41e-6 A/um
XMP2 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 8 at 20 uA: 1.41e-6 A/um

* START-UP
* While nb is low, su is pulled up and MS3 draws current out of pb into nb. Once the core runs,
* MS2 holds su near ground and MS3 is off, leaving about 1.4 uA in MS1.
XMS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, 1.4 uA at full drive
XMS2 su nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 7.6 uA, 5x MS1
XMS3 pb su nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, off when running

* OUTPUTS
XMO1 ib_rfi pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO2 ib_rfq pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO3 ib_quad pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO4 ib_out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO7 ib_dacp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO8 ib_dacg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO9 ib_mth pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO10 ib_mdl pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1
XMO11 ib_cmp pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of MP1

* CALIBRATION GATING
* The pass device is low-threshold because pb sits only about 0.8 V above ground at ss, 1.62 V, -20 C.
XMI1 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XMI2 calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XMG1 pc calb pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass, gate load only
XMG2 pc cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-up while cal is low
.ends bias
