v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplifier core} -1000 -400 0 0 0.6 0.6 {}
T {Beta multiplier, 5 uA} -60 -160 0 0 0.4 0.4 {}
T {K = 4. RREF sets 5 uA at tt, which every bias mirrors.} -60 -120 0 0 0.25 0.25 {}
T {Start-up} 940 -160 0 0 0.4 0.4 {}
T {MS1 is long to keep the kick branch current small once running} 940 -120 0 0 0.25 0.25 {}
T {Bias lines} 1940 -160 0 0 0.4 0.4 {}
T {Class-AB stacks copy the output and AB devices at half current} 1940 -120 0 0 0.25 0.25 {}
T {Cascode diodes give about 0.3 V across the mirrors below them} 1940 -90 0 0 0.25 0.25 {}
T {MB7 biases the folded cascodes MN7 and MN8 (VCF), which need a steady level at every output} 1940 -60 0 0 0.25 0.25 {}
T {VCN for MNCA and MNCB comes from a 1/8 copy of the output sink at its own current, so it tracks the sink across corners} 1940 -30 0 0 0.25 0.25 {}
T {VBN} 3940 -160 0 0 0.4 0.4 {}
T {2 uA into the column source master} 3940 -120 0 0 0.25 0.25 {}
T {Complementary input pairs} 4940 -160 0 0 0.4 0.4 {}
T {10 uA per device, split tails} 4940 -120 0 0 0.25 0.25 {}
T {RDN and RDP (40k) lower the pairs' gm, so 1.6 pF of Miller holds gain 1 near 6 MHz} 4940 -90 0 0 0.25 0.25 {}
T {Short narrow gates keep INP under 8 fF. PMOS wells sit on their own sources.} 4940 -60 0 0 0.25 0.25 {}
T {Folded summing with floating class-AB control} 6940 -160 0 0 0.4 0.4 {}
T {20 uA sources, 10 uA through each floating pair} 6940 -120 0 0 0.25 0.25 {}
T {MN5 and MN6 run at the output devices' density, so A2 sits at N} 6940 -90 0 0 0.25 0.25 {}
T {Two cascoded outputs} 8940 -160 0 0 0.4 0.4 {}
T {Same gates for A and B. 10 uA quiescent, 25 uA sink.} 8940 -120 0 0 0.25 0.25 {}
T {Miller caps from OUTA only, because B stays outside the loop} 8940 -90 0 0 0.25 0.25 {}
T {Output NMOS 24u/4u. The sink pair carries the gain-4 signal, so its area sets the A to B gain match.} 8940 -60 0 0 0.25 0.25 {}
T {Sleep pulls} 10940 -160 0 0 0.4 0.4 {}
T {EN low turns every source off and parks each gate on a rail} 10940 -120 0 0 0.25 0.25 {}
T {Tails are pulled so the pairs hold the folding nodes} 10940 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=s1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=g1 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 20 30 0 1 {name=d1 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 0 0 1 {name=b1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP2 l=2u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=s2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=g2 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 20 330 0 1 {name=d2 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 20 300 0 1 {name=b2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=d3 sig_type=std_logic lab=NB1}
C {lab_pin.sym} -20 600 0 0 {name=g3 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 630 0 1 {name=s3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=b3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=d4 sig_type=std_logic lab=PB1}
C {lab_pin.sym} -20 900 0 0 {name=g4 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 930 0 1 {name=s4 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 900 0 1 {name=b4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RREF w=1e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p5a sig_type=std_logic lab=RS}
C {lab_pin.sym} 0 1230 0 0 {name=m5a sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MS1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=s6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=g6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 30 0 1 {name=d6 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1020 0 0 1 {name=b6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=d7 sig_type=std_logic lab=SX}
C {lab_pin.sym} 980 300 0 0 {name=g7 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1020 330 0 1 {name=s7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=b7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=d8 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 980 600 0 0 {name=g8 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1020 630 0 1 {name=s8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=b8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=d9 sig_type=std_logic lab=SX}
C {lab_pin.sym} 980 900 0 0 {name=g9 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 930 0 1 {name=s9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=b9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MB3 l=2u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=s10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=g10 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 2020 30 0 1 {name=d10 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2020 0 0 1 {name=b10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=d11 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 1980 300 0 0 {name=g11 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2020 330 0 1 {name=s11 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2020 300 0 1 {name=b11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MB1 l=4u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=d12 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1980 600 0 0 {name=g12 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2020 630 0 1 {name=s12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=b12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MB8 l=2u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=s13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=g13 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 2020 930 0 1 {name=d13 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 2020 900 0 1 {name=b13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MB7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=d14 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 1980 1200 0 0 {name=g14 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 2020 1230 0 1 {name=s14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=b14 sig_type=std_logic lab=VSS}
T {Output cascode bias} 1940 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MB13 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=t101 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1980 1800 0 0 {name=g101 sig_type=std_logic lab=N}
C {lab_pin.sym} 2020 1830 0 1 {name=u101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=b101 sig_type=std_logic lab=VSS}
T {Sink copy, 1/8 of MNOA: follows the sink current} 2100 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2100 0 0 {name=MB14 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=t102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2100 0 0 {name=g102 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2020 2130 0 1 {name=u102 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2020 2100 0 1 {name=b102 sig_type=std_logic lab=VDD}
T {Turns the copy round} 2100 2100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MB15 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=t103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=g103 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2020 2430 0 1 {name=u103 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 2400 0 1 {name=b103 sig_type=std_logic lab=VDD}
T {Feeds the VCN stack} 2100 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MB16 l=0.5u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=t104 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1980 2700 0 0 {name=g104 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 2730 0 1 {name=u104 sig_type=std_logic lab=CX}
C {lab_pin.sym} 2020 2700 0 1 {name=b104 sig_type=std_logic lab=VSS}
T {Cascode copy, 1/8 of MNCA: VCN sits one cascode VGS above CX} 2100 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3000 0 0 {name=MB17 l=4u w=1.13u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=t105 sig_type=std_logic lab=CX}
C {lab_pin.sym} 1980 3000 0 0 {name=g105 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 3030 0 1 {name=u105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3000 0 1 {name=b105 sig_type=std_logic lab=VSS}
T {Triode, sets CX and so ONA/ONB about 80 mV over the sink's Vdsat at full scale} 2100 3000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MB4 l=2u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=s15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=g15 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 3020 30 0 1 {name=d15 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 3020 0 0 1 {name=b15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MB5 l=1u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=s16 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2980 300 0 0 {name=g16 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 3020 330 0 1 {name=d16 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 3020 300 0 1 {name=b16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=d17 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 2980 600 0 0 {name=g17 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 3020 630 0 1 {name=s17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=b17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 900 0 0 {name=MB9 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=s18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 900 0 0 {name=g18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3020 930 0 1 {name=d18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3020 900 0 1 {name=b18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=MB10 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=d19 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2980 1200 0 0 {name=g19 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 3020 1230 0 1 {name=s19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1200 0 1 {name=b19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MB11 l=2u w=4.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=s20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=g20 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 4020 30 0 1 {name=d20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4020 0 0 1 {name=b20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 300 0 0 {name=MB12 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=d21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3980 300 0 0 {name=g21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4020 330 0 1 {name=s21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 300 0 1 {name=b21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 0 0 0 {name=MPT1 l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=s22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4980 0 0 0 {name=g22 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 5020 30 0 1 {name=d22 sig_type=std_logic lab=T1}
C {lab_pin.sym} 5020 0 0 1 {name=b22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 300 0 0 {name=MPT2 l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 1 {name=s23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4980 300 0 0 {name=g23 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 5020 330 0 1 {name=d23 sig_type=std_logic lab=T2}
C {lab_pin.sym} 5020 300 0 1 {name=b23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 600 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 570 0 1 {name=s24 sig_type=std_logic lab=T1}
C {lab_pin.sym} 4980 600 0 0 {name=g24 sig_type=std_logic lab=INP}
C {lab_pin.sym} 5020 630 0 1 {name=d24 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 5020 600 0 1 {name=b24 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 900 0 0 {name=M4 l=0.5u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 870 0 1 {name=s25 sig_type=std_logic lab=T2}
C {lab_pin.sym} 4980 900 0 0 {name=g25 sig_type=std_logic lab=INM}
C {lab_pin.sym} 5020 930 0 1 {name=d25 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 5020 900 0 1 {name=b25 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 5000 1200 0 0 {name=RDP w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 1170 0 0 {name=p26 sig_type=std_logic lab=T1}
C {lab_pin.sym} 5000 1230 0 0 {name=m26 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=d27 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 5980 0 0 0 {name=g27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 6020 30 0 1 {name=s27 sig_type=std_logic lab=S1}
C {lab_pin.sym} 6020 0 0 1 {name=b27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 300 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 270 0 1 {name=d28 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 5980 300 0 0 {name=g28 sig_type=std_logic lab=INM}
C {lab_pin.sym} 6020 330 0 1 {name=s28 sig_type=std_logic lab=S2}
C {lab_pin.sym} 6020 300 0 1 {name=b28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 600 0 0 {name=MNT1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 570 0 1 {name=d29 sig_type=std_logic lab=S1}
C {lab_pin.sym} 5980 600 0 0 {name=g29 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 6020 630 0 1 {name=s29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 600 0 1 {name=b29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 900 0 0 {name=MNT2 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 870 0 1 {name=d30 sig_type=std_logic lab=S2}
C {lab_pin.sym} 5980 900 0 0 {name=g30 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 6020 930 0 1 {name=s30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 900 0 1 {name=b30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 6000 1200 0 0 {name=RDN w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 1170 0 0 {name=p31 sig_type=std_logic lab=S1}
C {lab_pin.sym} 6000 1230 0 0 {name=m31 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 0 0 0 {name=MP5 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=s32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6980 0 0 0 {name=g32 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 7020 30 0 1 {name=d32 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 7020 0 0 1 {name=b32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 300 0 0 {name=MP7 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 270 0 1 {name=s33 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 6980 300 0 0 {name=g33 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 7020 330 0 1 {name=d33 sig_type=std_logic lab=A1}
C {lab_pin.sym} 7020 300 0 1 {name=b33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 600 0 0 {name=MPF l=1u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 570 0 1 {name=s34 sig_type=std_logic lab=A1}
C {lab_pin.sym} 6980 600 0 0 {name=g34 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 7020 630 0 1 {name=d34 sig_type=std_logic lab=A2}
C {lab_pin.sym} 7020 600 0 1 {name=b34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 900 0 0 {name=MNF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 870 0 1 {name=d35 sig_type=std_logic lab=A1}
C {lab_pin.sym} 6980 900 0 0 {name=g35 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 7020 930 0 1 {name=s35 sig_type=std_logic lab=A2}
C {lab_pin.sym} 7020 900 0 1 {name=b35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1200 0 0 {name=MN7 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1170 0 1 {name=d36 sig_type=std_logic lab=A2}
C {lab_pin.sym} 6980 1200 0 0 {name=g36 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 7020 1230 0 1 {name=s36 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 7020 1200 0 1 {name=b36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1500 0 0 {name=MN5 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1470 0 1 {name=d37 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 6980 1500 0 0 {name=g37 sig_type=std_logic lab=A2}
C {lab_pin.sym} 7020 1530 0 1 {name=s37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 1500 0 1 {name=b37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 0 0 0 {name=MP6 l=2u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -30 0 1 {name=s38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7980 0 0 0 {name=g38 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 8020 30 0 1 {name=d38 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 8020 0 0 1 {name=b38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 300 0 0 {name=MP8 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 270 0 1 {name=s39 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 7980 300 0 0 {name=g39 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 8020 330 0 1 {name=d39 sig_type=std_logic lab=P}
C {lab_pin.sym} 8020 300 0 1 {name=b39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 600 0 0 {name=MPAB l=1u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 570 0 1 {name=s40 sig_type=std_logic lab=P}
C {lab_pin.sym} 7980 600 0 0 {name=g40 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 8020 630 0 1 {name=d40 sig_type=std_logic lab=N}
C {lab_pin.sym} 8020 600 0 1 {name=b40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 900 0 0 {name=MNAB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 870 0 1 {name=d41 sig_type=std_logic lab=P}
C {lab_pin.sym} 7980 900 0 0 {name=g41 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 8020 930 0 1 {name=s41 sig_type=std_logic lab=N}
C {lab_pin.sym} 8020 900 0 1 {name=b41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 1200 0 0 {name=MN8 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 1170 0 1 {name=d42 sig_type=std_logic lab=N}
C {lab_pin.sym} 7980 1200 0 0 {name=g42 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 8020 1230 0 1 {name=s42 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 8020 1200 0 1 {name=b42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 1500 0 0 {name=MN6 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 1470 0 1 {name=d43 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 7980 1500 0 0 {name=g43 sig_type=std_logic lab=A2}
C {lab_pin.sym} 8020 1530 0 1 {name=s43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 1500 0 1 {name=b43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 0 0 0 {name=MPOA l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=s44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8980 0 0 0 {name=g44 sig_type=std_logic lab=P}
C {lab_pin.sym} 9020 30 0 1 {name=d44 sig_type=std_logic lab=OPA}
C {lab_pin.sym} 9020 0 0 1 {name=b44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 9000 300 0 0 {name=MPCA l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 270 0 1 {name=s45 sig_type=std_logic lab=OPA}
C {lab_pin.sym} 8980 300 0 0 {name=g45 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 9020 330 0 1 {name=d45 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 9020 300 0 1 {name=b45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 600 0 0 {name=MNCA l=0.5u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 570 0 1 {name=d46 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 8980 600 0 0 {name=g46 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 9020 630 0 1 {name=s46 sig_type=std_logic lab=ONA}
C {lab_pin.sym} 9020 600 0 1 {name=b46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 900 0 0 {name=MNOA l=4u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 870 0 1 {name=d47 sig_type=std_logic lab=ONA}
C {lab_pin.sym} 8980 900 0 0 {name=g47 sig_type=std_logic lab=N}
C {lab_pin.sym} 9020 930 0 1 {name=s47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9020 900 0 1 {name=b47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 9000 1200 0 0 {name=CCP model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9000 1170 0 0 {name=p48 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 9000 1230 0 0 {name=m48 sig_type=std_logic lab=P}
C {sg13g2_pr/cap_cmim.sym} 9000 1500 0 0 {name=CCN model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9000 1470 0 0 {name=p49 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 9000 1530 0 0 {name=m49 sig_type=std_logic lab=N}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 0 0 0 {name=MPOB l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 -30 0 1 {name=s50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9980 0 0 0 {name=g50 sig_type=std_logic lab=P}
C {lab_pin.sym} 10020 30 0 1 {name=d50 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 10020 0 0 1 {name=b50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 300 0 0 {name=MPCB l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 270 0 1 {name=s51 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 9980 300 0 0 {name=g51 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 10020 330 0 1 {name=d51 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 10020 300 0 1 {name=b51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 600 0 0 {name=MNCB l=0.5u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 570 0 1 {name=d52 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 9980 600 0 0 {name=g52 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 10020 630 0 1 {name=s52 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 10020 600 0 1 {name=b52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 900 0 0 {name=MNOB l=4u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 870 0 1 {name=d53 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 9980 900 0 0 {name=g53 sig_type=std_logic lab=N}
C {lab_pin.sym} 10020 930 0 1 {name=s53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10020 900 0 1 {name=b53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 0 0 0 {name=QP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 -30 0 1 {name=s54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 0 0 0 {name=g54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 30 0 1 {name=d54 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 11020 0 0 1 {name=b54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 300 0 0 {name=QP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 270 0 1 {name=s55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 300 0 0 {name=g55 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 330 0 1 {name=d55 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 11020 300 0 1 {name=b55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 600 0 0 {name=QP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 570 0 1 {name=s56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 600 0 0 {name=g56 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 630 0 1 {name=d56 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 11020 600 0 1 {name=b56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 900 0 0 {name=QP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 870 0 1 {name=s57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 900 0 0 {name=g57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 930 0 1 {name=d57 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 11020 900 0 1 {name=b57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 1200 0 0 {name=QP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 1170 0 1 {name=s58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 1200 0 0 {name=g58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 1230 0 1 {name=d58 sig_type=std_logic lab=P}
C {lab_pin.sym} 11020 1200 0 1 {name=b58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 1500 0 0 {name=QP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 1470 0 1 {name=s59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 1500 0 0 {name=g59 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 1530 0 1 {name=d59 sig_type=std_logic lab=A1}
C {lab_pin.sym} 11020 1500 0 1 {name=b59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 1800 0 0 {name=QP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 1770 0 1 {name=s60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 1800 0 0 {name=g60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 1830 0 1 {name=d60 sig_type=std_logic lab=T1}
C {lab_pin.sym} 11020 1800 0 1 {name=b60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 2100 0 0 {name=QP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 2070 0 1 {name=s61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 2100 0 0 {name=g61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 2130 0 1 {name=d61 sig_type=std_logic lab=OPA}
C {lab_pin.sym} 11020 2100 0 1 {name=b61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 2400 0 0 {name=QP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 2370 0 1 {name=s62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 2400 0 0 {name=g62 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 2430 0 1 {name=d62 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 11020 2400 0 1 {name=b62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 0 0 0 {name=QN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 -30 0 1 {name=d63 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 11980 0 0 0 {name=g63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 30 0 1 {name=s63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 0 0 1 {name=b63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 300 0 0 {name=QN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 270 0 1 {name=d64 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 11980 300 0 0 {name=g64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 330 0 1 {name=s64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 300 0 1 {name=b64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 600 0 0 {name=QN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 570 0 1 {name=d65 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 11980 600 0 0 {name=g65 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 630 0 1 {name=s65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 600 0 1 {name=b65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 900 0 0 {name=QN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 870 0 1 {name=d66 sig_type=std_logic lab=X1}
C {lab_pin.sym} 11980 900 0 0 {name=g66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 930 0 1 {name=s66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 900 0 1 {name=b66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 1200 0 0 {name=QN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 1170 0 1 {name=d67 sig_type=std_logic lab=N}
C {lab_pin.sym} 11980 1200 0 0 {name=g67 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 1230 0 1 {name=s67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 1200 0 1 {name=b67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 1500 0 0 {name=QN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 1470 0 1 {name=d68 sig_type=std_logic lab=A2}
C {lab_pin.sym} 11980 1500 0 0 {name=g68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 1530 0 1 {name=s68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 1500 0 1 {name=b68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 1800 0 0 {name=QN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 1770 0 1 {name=d69 sig_type=std_logic lab=S1}
C {lab_pin.sym} 11980 1800 0 0 {name=g69 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 1830 0 1 {name=s69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 1800 0 1 {name=b69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 2100 0 0 {name=QN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 2070 0 1 {name=d70 sig_type=std_logic lab=ONA}
C {lab_pin.sym} 11980 2100 0 0 {name=g70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 2130 0 1 {name=s70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 2100 0 1 {name=b70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 2400 0 0 {name=QN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 2370 0 1 {name=d71 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 11980 2400 0 0 {name=g71 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 2430 0 1 {name=s71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 2400 0 1 {name=b71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 2700 0 0 {name=QN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 2670 0 1 {name=d72 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 11980 2700 0 0 {name=g72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 2730 0 1 {name=s72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 2700 0 1 {name=b72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11000 2700 0 0 {name=QP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11020 2670 0 1 {name=s63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10980 2700 0 0 {name=g63 sig_type=std_logic lab=EN}
C {lab_pin.sym} 11020 2730 0 1 {name=d63 sig_type=std_logic lab=PR}
C {lab_pin.sym} 11020 2700 0 1 {name=b63 sig_type=std_logic lab=VDD}
T {Holds the sink copy's mirror off in power-down, so that no subthreshold tail flows into VCN} 11100 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12000 3000 0 0 {name=QN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12020 2970 0 1 {name=d73 sig_type=std_logic lab=VCF}
C {lab_pin.sym} 11980 3000 0 0 {name=g73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 12020 3030 0 1 {name=s73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 12020 3000 0 1 {name=b73 sig_type=std_logic lab=VSS}
C {iopin.sym} -1000 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 50 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 100 0 0 {name=p3 lab=VCLAMP}
C {ipin.sym} -1000 150 0 0 {name=p4 lab=INP}
C {ipin.sym} -1000 200 0 0 {name=p5 lab=INM}
C {opin.sym} -1000 250 0 0 {name=p6 lab=FB}
C {opin.sym} -1000 300 0 0 {name=p7 lab=OUTA}
C {opin.sym} -1000 350 0 0 {name=p8 lab=OUTB}
C {opin.sym} -1000 400 0 0 {name=p9 lab=VBN}
C {ipin.sym} -1000 450 0 0 {name=p10 lab=EN}
C {ipin.sym} -1000 500 0 0 {name=p11 lab=ENB}
C {ipin.sym} -1000 550 0 0 {name=p12 lab=G4}
C {ipin.sym} -1000 600 0 0 {name=p13 lab=G4B}
T {Loop string, 4 x 12.5k rppd, each unit two 6.25k halves in series} 13940 -120 0 0 0.4 0.4 {}
T {w=2u for matching with the replica. 260 ohm/sq gives 6.25k a half at l=48.1u; the halves of a unit are drawn on mirror columns of one array, so that every unit shares the centroid.} 13940 -80 0 0 0.25 0.25 {}
T {Tap switches carry no current, so minimum size} 14920 -120 0 0 0.25 0.25 {}
T {G4 high: INM on the 1-unit tap (gain 4)} 14920 -80 0 0 0.25 0.25 {}
T {G4 low: INM on OUTA (gain 1)} 14920 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 14000 0 0 0 {name=RL1A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14000 -30 0 0 {name=gl1 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 14000 30 0 0 {name=gl2 sig_type=std_logic lab=LM1}
C {sg13g2_pr/rppd.sym} 14200 0 0 0 {name=RL1B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14200 -30 0 0 {name=glh1a sig_type=std_logic lab=LM1}
C {lab_pin.sym} 14200 30 0 0 {name=glh1b sig_type=std_logic lab=LN3}
C {sg13g2_pr/rppd.sym} 14000 300 0 0 {name=RL2A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14000 270 0 0 {name=gl3 sig_type=std_logic lab=LN3}
C {lab_pin.sym} 14000 330 0 0 {name=gl4 sig_type=std_logic lab=LM2}
C {sg13g2_pr/rppd.sym} 14200 300 0 0 {name=RL2B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14200 270 0 0 {name=glh2a sig_type=std_logic lab=LM2}
C {lab_pin.sym} 14200 330 0 0 {name=glh2b sig_type=std_logic lab=LN2}
C {sg13g2_pr/rppd.sym} 14000 600 0 0 {name=RL3A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14000 570 0 0 {name=gl5 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 14000 630 0 0 {name=gl6 sig_type=std_logic lab=LM3}
C {sg13g2_pr/rppd.sym} 14200 600 0 0 {name=RL3B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14200 570 0 0 {name=glh3a sig_type=std_logic lab=LM3}
C {lab_pin.sym} 14200 630 0 0 {name=glh3b sig_type=std_logic lab=LN1}
C {sg13g2_pr/rppd.sym} 14000 900 0 0 {name=RL4A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14000 870 0 0 {name=gl7 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 14000 930 0 0 {name=gl8 sig_type=std_logic lab=LM4}
C {sg13g2_pr/rppd.sym} 14200 900 0 0 {name=RL4B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14200 870 0 0 {name=glh4a sig_type=std_logic lab=LM4}
C {lab_pin.sym} 14200 930 0 0 {name=glh4b sig_type=std_logic lab=VCLAMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 15000 0 0 0 {name=ML1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15020 -30 0 1 {name=gl9 sig_type=std_logic lab=FB}
C {lab_pin.sym} 14980 0 0 0 {name=gl10 sig_type=std_logic lab=G4}
C {lab_pin.sym} 15020 30 0 1 {name=gl11 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 15020 0 0 1 {name=gl12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 15000 300 0 0 {name=ML2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15020 330 0 1 {name=gl13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 14980 300 0 0 {name=gl14 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 15020 270 0 1 {name=gl15 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 15020 300 0 1 {name=gl16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 15000 600 0 0 {name=ML3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15020 570 0 1 {name=gl17 sig_type=std_logic lab=FB}
C {lab_pin.sym} 14980 600 0 0 {name=gl18 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 15020 630 0 1 {name=gl19 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 15020 600 0 1 {name=gl20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 15000 900 0 0 {name=ML4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15020 930 0 1 {name=gl21 sig_type=std_logic lab=FB}
C {lab_pin.sym} 14980 900 0 0 {name=gl22 sig_type=std_logic lab=G4}
C {lab_pin.sym} 15020 870 0 1 {name=gl23 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 15020 900 0 1 {name=gl24 sig_type=std_logic lab=VDD}
T {Replica string, same units as the loop string} 16440 -120 0 0 0.4 0.4 {}
T {Units and switches copy the loop string, so both carry the same parasitics} 16440 -80 0 0 0.25 0.25 {}
T {Same tap switches as the loop, into a dummy FB} 17420 -120 0 0 0.25 0.25 {}
T {G4 high: dummy on the 1-unit tap (gain 4)} 17420 -80 0 0 0.25 0.25 {}
T {G4 low: dummy on OUTB (gain 1)} 17420 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 16500 0 0 0 {name=RR1A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16500 -30 0 0 {name=rl1 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 16500 30 0 0 {name=rl2 sig_type=std_logic lab=RM1}
C {sg13g2_pr/rppd.sym} 16700 0 0 0 {name=RR1B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16700 -30 0 0 {name=rlh1a sig_type=std_logic lab=RM1}
C {lab_pin.sym} 16700 30 0 0 {name=rlh1b sig_type=std_logic lab=RN3}
C {sg13g2_pr/rppd.sym} 16500 300 0 0 {name=RR2A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16500 270 0 0 {name=rl3 sig_type=std_logic lab=RN3}
C {lab_pin.sym} 16500 330 0 0 {name=rl4 sig_type=std_logic lab=RM2}
C {sg13g2_pr/rppd.sym} 16700 300 0 0 {name=RR2B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16700 270 0 0 {name=rlh2a sig_type=std_logic lab=RM2}
C {lab_pin.sym} 16700 330 0 0 {name=rlh2b sig_type=std_logic lab=RN2}
C {sg13g2_pr/rppd.sym} 16500 600 0 0 {name=RR3A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16500 570 0 0 {name=rl5 sig_type=std_logic lab=RN2}
C {lab_pin.sym} 16500 630 0 0 {name=rl6 sig_type=std_logic lab=RM3}
C {sg13g2_pr/rppd.sym} 16700 600 0 0 {name=RR3B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16700 570 0 0 {name=rlh3a sig_type=std_logic lab=RM3}
C {lab_pin.sym} 16700 630 0 0 {name=rlh3b sig_type=std_logic lab=RN1}
C {sg13g2_pr/rppd.sym} 16500 900 0 0 {name=RR4A w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16500 870 0 0 {name=rl7 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 16500 930 0 0 {name=rl8 sig_type=std_logic lab=RM4}
C {sg13g2_pr/rppd.sym} 16700 900 0 0 {name=RR4B w=2e-6 l=48.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 16700 870 0 0 {name=rlh4a sig_type=std_logic lab=RM4}
C {lab_pin.sym} 16700 930 0 0 {name=rlh4b sig_type=std_logic lab=VCLAMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 17500 0 0 0 {name=MR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 17520 -30 0 1 {name=rl9 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 17480 0 0 0 {name=rl10 sig_type=std_logic lab=G4}
C {lab_pin.sym} 17520 30 0 1 {name=rl11 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 17520 0 0 1 {name=rl12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 17500 300 0 0 {name=MR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 17520 330 0 1 {name=rl13 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 17480 300 0 0 {name=rl14 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 17520 270 0 1 {name=rl15 sig_type=std_logic lab=RN1}
C {lab_pin.sym} 17520 300 0 1 {name=rl16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 17500 600 0 0 {name=MR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 17520 570 0 1 {name=rl17 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 17480 600 0 0 {name=rl18 sig_type=std_logic lab=G4B}
C {lab_pin.sym} 17520 630 0 1 {name=rl19 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 17520 600 0 1 {name=rl20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 17500 900 0 0 {name=MR4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 17520 930 0 1 {name=rl21 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 17480 900 0 0 {name=rl22 sig_type=std_logic lab=G4}
C {lab_pin.sym} 17520 870 0 1 {name=rl23 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 17520 900 0 1 {name=rl24 sig_type=std_logic lab=VDD}
T {Dummy gates sized as the INM input pair} 18420 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 18500 0 0 0 {name=MR5 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 18520 -30 0 1 {name=rl25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 18480 0 0 0 {name=rl26 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 18520 30 0 1 {name=rl27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 18520 0 0 1 {name=rl28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 18500 300 0 0 {name=MR6 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 18520 330 0 1 {name=rl29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 18480 300 0 0 {name=rl30 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 18520 270 0 1 {name=rl31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 18520 300 0 1 {name=rl32 sig_type=std_logic lab=VDD}
T {INM and FB are joined outside the core, so that a bench can break the loop between them} -1000 -300 0 0 0.3 0.3 {}
