v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Hard reset: M1's drain is the reset drain VRD (VCLAMP), far enough below
RST's high level that M1 stays in strong inversion, so FD resets to VRD
exactly, and the pinned photodiode, lifted above its pinning voltage
through TX, empties, whatever either held before.
Reset and transfer at minimum size for the least channel charge.
The kit computes the FD junction areas from w with as/ad left at 0.} 40 -520 0 0 0.25 0.25 {}
T {Follower and select at 4u so that the reset level holds
0.65 V or more at slow_cold with the 10 uA column source.
L 0.6u on the follower for its 1/f noise.} 380 -480 0 0 0.25 0.25 {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -630 0 0 {name=p8 lab=VRD}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=PHOTO}
C {ipin.sym} 200 -600 0 0 {name=p4 lab=RST}
C {ipin.sym} 200 -570 0 0 {name=p5 lab=TX}
C {ipin.sym} 200 -540 0 0 {name=p6 lab=SEL}
C {iopin.sym} 340 -600 0 0 {name=p7 lab=COL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=VRD}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=FD}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=FD}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=TX}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=PHOTO}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=M3
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l10 lab=FD}
C {lab_pin.sym} 520 -270 0 1 {name=l11 lab=FOLLOWER}
C {lab_pin.sym} 520 -300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=FOLLOWER}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=COL}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=VSS}
T {The pinned photodiode empties into FD, so FD alone (C1, the junctions
and the follower's gate, about 13.5 fF) sets the conversion gain, near
9.6 uV/e- on the column, and 0.6 V of FD swing holds the 50,000 electrons
of the gain-1 full scale. CDS cancels FD's kT/C from RST.} 40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l17 lab=FD}
C {lab_pin.sym} 700 -270 0 1 {name=l18 lab=VSS}
