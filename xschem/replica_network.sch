v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica string, same units as the loop string} -60 -120 0 0 0.4 0.4 {}
T {Units and switches copy the loop string, so both carry the same parasitics} -60 -80 0 0 0.25 0.25 {}
T {Same tap switches as the loop, into a dummy INM} 920 -120 0 0 0.25 0.25 {}
T {G4 high: dummy on the 1-unit tap (gain 4)} 920 -80 0 0 0.25 0.25 {}
T {G4 low: dummy on OUTB (gain 1)} 920 -50 0 0 0.25 0.25 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=OUTB}
C {iopin.sym} -600 100 0 0 {name=p3 lab=VCLAMP}
C {ipin.sym} -600 150 0 0 {name=p4 lab=G4}
C {ipin.sym} -600 200 0 0 {name=p5 lab=G4B}
C {iopin.sym} -600 250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 300 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=96.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2 w=2e-6 l=96.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l3 sig_type=std_logic lab=N3}
C {lab_pin.sym} 0 330 0 0 {name=l4 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=2e-6 l=96.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 0 630 0 0 {name=l6 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R4 w=2e-6 l=96.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 930 0 0 {name=l8 sig_type=std_logic lab=VCLAMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l13 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 980 300 0 0 {name=l14 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 1020 270 0 1 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l17 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 980 600 0 0 {name=l18 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 1020 630 0 1 {name=l19 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l21 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 980 900 0 0 {name=l22 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1020 870 0 1 {name=l23 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 900 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Dummy gates sized as the INM input pair} 1920 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l26 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 2020 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l30 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 2020 270 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
