v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switch pairs at 1u keep the 50 kohm OUTB source dominant,
so each side tracks to 0.1% well inside the 0.8 us SHR window.} 60 -760 0 0 0.25 0.25 {}
T {Half-size dummies on the hold side take back the channel charge
of each switch. Without them the injection moves by 1.5 mV over
the 0.65 to 1.8 V range (tt), with them by 0.6 mV or less.} 60 -700 0 0 0.25 0.25 {}
T {Hold capacitors 1 pF, top plate (c0) on the hold node} 900 -760 0 0 0.25 0.25 {}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=OUTB}
C {opin.sym} 200 -900 0 0 {name=p2 lab=HOLD_R}
C {opin.sym} 200 -870 0 0 {name=p3 lab=HOLD_S}
C {ipin.sym} 360 -900 0 0 {name=p4 lab=SHR}
C {ipin.sym} 360 -870 0 0 {name=p5 lab=SHRB}
C {ipin.sym} 360 -840 0 0 {name=p6 lab=SHS}
C {ipin.sym} 360 -810 0 0 {name=p7 lab=SHSB}
C {iopin.sym} 520 -900 0 0 {name=p8 lab=VDD}
C {iopin.sym} 520 -870 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -500 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l1 lab=OUTB}
C {lab_pin.sym} 80 -500 0 0 {name=l2 lab=SHR}
C {lab_pin.sym} 120 -470 0 1 {name=l3 lab=HOLD_R}
C {lab_pin.sym} 120 -500 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=M2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=OUTB}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=SHRB}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=HOLD_R}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -500 0 0 {name=M3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -530 0 1 {name=l9 lab=HOLD_R}
C {lab_pin.sym} 480 -500 0 0 {name=l10 lab=SHRB}
C {lab_pin.sym} 520 -470 0 1 {name=l11 lab=HOLD_R}
C {lab_pin.sym} 520 -500 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=M4
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -530 0 1 {name=l13 lab=HOLD_R}
C {lab_pin.sym} 680 -500 0 0 {name=l14 lab=SHR}
C {lab_pin.sym} 720 -470 0 1 {name=l15 lab=HOLD_R}
C {lab_pin.sym} 720 -500 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=C1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l17 lab=HOLD_R}
C {lab_pin.sym} 900 -470 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -250 0 0 {name=M5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -280 0 1 {name=l19 lab=OUTB}
C {lab_pin.sym} 80 -250 0 0 {name=l20 lab=SHS}
C {lab_pin.sym} 120 -220 0 1 {name=l21 lab=HOLD_S}
C {lab_pin.sym} 120 -250 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=M6
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l23 lab=OUTB}
C {lab_pin.sym} 280 -250 0 0 {name=l24 lab=SHSB}
C {lab_pin.sym} 320 -220 0 1 {name=l25 lab=HOLD_S}
C {lab_pin.sym} 320 -250 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -250 0 0 {name=M7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -280 0 1 {name=l27 lab=HOLD_S}
C {lab_pin.sym} 480 -250 0 0 {name=l28 lab=SHSB}
C {lab_pin.sym} 520 -220 0 1 {name=l29 lab=HOLD_S}
C {lab_pin.sym} 520 -250 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=M8
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -280 0 1 {name=l31 lab=HOLD_S}
C {lab_pin.sym} 680 -250 0 0 {name=l32 lab=SHS}
C {lab_pin.sym} 720 -220 0 1 {name=l33 lab=HOLD_S}
C {lab_pin.sym} 720 -250 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C2 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l35 lab=HOLD_S}
C {lab_pin.sym} 900 -220 0 1 {name=l36 lab=VSS}
