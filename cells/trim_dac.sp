.subckt trim_dac vdd vss ib d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b outp outn

* REFERENCE
XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.508 as=0.508 pd=4.08 ps=4.08 m=4 mult=4 $ gm/ID 12 at 20 uA: 2.89e-6 A/um
XMN1 pg ib vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ 5 uA, one quarter of ib
XMP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=45 mult=45 $ 45 units at 5 uA, gm/ID 14: 2.6e-7 A/um

* FIXED PART
* Every PMOS source is the same unit, so I0 = 150 Iu and the binary weights hold by construction.
XMFp outp pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=150 mult=150 $ I0, 150 units: +-17 % about mid-scale
XMFn outn pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=150 mult=150 $ I0, 150 units: +-17 % about mid-scale

* BINARY SOURCES
XMU5 s5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32 $ 32 units, Iu near 111 nA
XMU4 s4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ 16 units, Iu near 111 nA
XMU3 s3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ 8 units, Iu near 111 nA
XMU2 s2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units, Iu near 111 nA
XMU1 s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units, Iu near 111 nA
XMU0 s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1 mult=1 $ 1 unit, Iu near 111 nA

* STEERING
* dk high steers bit k to outp.
XMSP5 outp d5b s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ 1.7 uA/um, gm/ID 10: 1.9e-6 A/um
XMSN5 outn d5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ 1.7 uA/um, gm/ID 10: 1.9e-6 A/um
XMSP4 outp d4b s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ 1.7 uA/um, gm/ID 10: 1.9e-6 A/um
XMSN4 outn d4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ 1.7 uA/um, gm/ID 10: 1.9e-6 A/um
XMSP3 outp d3b s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1.7 uA/um, gm/ID 10: 1.9e-6 A/um
XMSN3 outn d3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1.7 uA/um, gm/ID 10: 1.9e-6 A/um
XMSP2 outp d2b s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA/um, weak inversion
XMSN2 outn d2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA/um, weak inversion
XMSP1 outp d1b s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA/um, weak inversion
XMSN1 outn d1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA/um, weak inversion
XMSP0 outp d0b s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA/um, weak inversion
XMSN0 outn d0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA/um, weak inversion
.ends trim_dac
