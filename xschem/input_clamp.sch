v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {C_CLAMP 4 pF. Bottom plate (c1) on COL, which is driven,
so its substrate parasitic stays off INP.} 60 -520 0 0 0.25 0.25 {}
T {Minimum-size switch pair to keep INP at or under 12 fF
with the amplifier's gate. Its injection at the CLAMP edge
lands in the reset sample and cancels in CDS.} 300 -520 0 0 0.25 0.25 {}
C {iopin.sym} 40 -640 0 0 {name=p1 lab=COL}
C {iopin.sym} 40 -610 0 0 {name=p2 lab=INP}
C {iopin.sym} 40 -580 0 0 {name=p3 lab=VCLAMP}
C {ipin.sym} 200 -640 0 0 {name=p4 lab=CLAMP}
C {ipin.sym} 200 -610 0 0 {name=p5 lab=CLAMPB}
C {iopin.sym} 340 -640 0 0 {name=p6 lab=VDD}
C {iopin.sym} 340 -610 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 380 -300 0 0 {name=l4 lab=CLAMP}
C {lab_pin.sym} 420 -270 0 1 {name=l5 lab=VCLAMP}
C {lab_pin.sym} 420 -300 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l7 lab=VCLAMP}
C {lab_pin.sym} 580 -300 0 0 {name=l8 lab=CLAMPB}
C {lab_pin.sym} 620 -270 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 620 -300 0 1 {name=l10 lab=VDD}
