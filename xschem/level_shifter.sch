v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, VDDL to VDD} -220 -400 0 0 0.4 0.4 {}
T {Input inverter on VDDL
sg13_lv, only device on VDDL} 40 80 0 0 0.2 0.2 {}
T {Pull-downs win at VDDL 1.08 V,
VDD 3.6 V, -20 C, ss and sf:
4u/0.45u sinks about 120 uA,
MPA sources about 45 uA} 260 80 0 0 0.2 0.2 {}
T {Current-limited pull-ups, L = 2u
MPA twice MPB, so latch_a leads
when VDD rises with VDDL at 0} 260 -300 0 0 0.2 0.2 {}
T {Keeper on latch_b only
With VDDL at 0 neither pull-down
conducts, and both latch nodes would
charge high. MNK pulls latch_b low
once latch_a rises, so the shifter
wakes with OUT low. Off when active.} 440 140 0 0 0.2 0.2 {}
T {Output inverters drive a few
hundred fF of switch gates
and keep the load off the latch} 660 80 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -200 -180 0 0 {name=p5 lab=OUT}
C {opin.sym} -200 -150 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -150 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 80 -120 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -90 0 1 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} 120 -120 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=MPA
l=2u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -120 0 0 {name=l10 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 -90 0 1 {name=l11 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -120 0 0 {name=MPB
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -150 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -120 0 0 {name=l18 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 520 -90 0 1 {name=l19 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 520 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l21 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=INB}
C {lab_pin.sym} 520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=MPO
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -150 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=l26 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 720 -90 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 720 -120 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 720 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -120 0 0 {name=MPOB
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -150 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -120 0 0 {name=l34 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 -90 0 1 {name=l35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 920 -120 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNOB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 100 0 0 {name=MNK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 70 0 1 {name=l41 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 540 100 0 0 {name=l42 sig_type=std_logic lab=latch_a}
C {lab_pin.sym} 580 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
