v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The rppd pair R3 and R4 carries all the DC current. Each trim leg is a PMOS switch and an rppd, one pair for each unit of a bit, as the layout draws them, and the legs of both sides return to RT, which R5 and R6 hold at VDD. RT sits at the midpoint of equal legs between OUT_P and OUT_N, an AC ground for the differential signal, so a trim changes the RF load but never the output common mode.} -400 -600 0 0 0.3 0.3 {}
T {The channel capacitance of each leg's PMOS switch comes in with the leg's conductance, which holds the load time constant, and so the branch phase, nearly fixed across the trim codes.} -400 -570 0 0 0.3 0.3 {}
T {HALF adds half a step. The Q amplifier has it tied high, which offsets TRIM_Q by half a step from TRIM_I.} -400 -540 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=HALF}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VBG}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=VNB}
C {opin.sym} -400 -160 0 0 {name=p9 lab=OUT_P}
C {opin.sym} -400 -130 0 0 {name=p10 lab=OUT_N}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_C1_0 lab=GP}
C {lab_pin.sym} 0 30 0 0 {name=l_C1_1 lab=IN_P}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_C2_0 lab=GN}
C {lab_pin.sym} 200 30 0 0 {name=l_C2_1 lab=IN_N}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l_R1_0 lab=VBG}
C {lab_pin.sym} 400 30 0 0 {name=l_R1_1 lab=GP}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l_R2_0 lab=VBG}
C {lab_pin.sym} 600 30 0 0 {name=l_R2_1 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M1_0 lab=OUT_N}
C {lab_pin.sym} -20 300 0 0 {name=l_M1_1 lab=GP}
C {lab_pin.sym} 20 330 0 1 {name=l_M1_2 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l_M1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2 l=0.13u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l_M2_0 lab=OUT_P}
C {lab_pin.sym} 180 300 0 0 {name=l_M2_1 lab=GN}
C {lab_pin.sym} 220 330 0 1 {name=l_M2_2 lab=TAIL}
C {lab_pin.sym} 220 300 0 1 {name=l_M2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M3 l=1u w=4u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l_M3_0 lab=TAIL}
C {lab_pin.sym} 80 500 0 0 {name=l_M3_1 lab=VNB}
C {lab_pin.sym} 120 530 0 1 {name=l_M3_2 lab=VSS}
C {lab_pin.sym} 120 500 0 1 {name=l_M3_3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R3 w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 -330 0 0 {name=l_R3_0 lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l_R3_1 lab=OUT_P}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R4 w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 -330 0 0 {name=l_R4_0 lab=VDD}
C {lab_pin.sym} 200 -270 0 0 {name=l_R4_1 lab=OUT_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1300 0 0 {name=MTHP0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1270 0 1 {name=l_MTHP0_0 lab=OUT_P}
C {lab_pin.sym} 980 -1300 0 0 {name=l_MTHP0_1 lab=HALF_N}
C {lab_pin.sym} 1020 -1330 0 1 {name=l_MTHP0_2 lab=YHP0}
C {lab_pin.sym} 1020 -1300 0 1 {name=l_MTHP0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 -1100 0 0 {name=RTHP0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -1130 0 0 {name=l_RTHP0_0 lab=YHP0}
C {lab_pin.sym} 1000 -1070 0 0 {name=l_RTHP0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1300 0 0 {name=MTHN0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1270 0 1 {name=l_MTHN0_0 lab=OUT_N}
C {lab_pin.sym} 1180 -1300 0 0 {name=l_MTHN0_1 lab=HALF_N}
C {lab_pin.sym} 1220 -1330 0 1 {name=l_MTHN0_2 lab=YHN0}
C {lab_pin.sym} 1220 -1300 0 1 {name=l_MTHN0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 -1100 0 0 {name=RTHN0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -1130 0 0 {name=l_RTHN0_0 lab=YHN0}
C {lab_pin.sym} 1200 -1070 0 0 {name=l_RTHN0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1300 0 0 {name=MT0P0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1270 0 1 {name=l_MT0P0_0 lab=OUT_P}
C {lab_pin.sym} 1380 -1300 0 0 {name=l_MT0P0_1 lab=TRIM0_N}
C {lab_pin.sym} 1420 -1330 0 1 {name=l_MT0P0_2 lab=Y0P0}
C {lab_pin.sym} 1420 -1300 0 1 {name=l_MT0P0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1400 -1100 0 0 {name=RT0P0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -1130 0 0 {name=l_RT0P0_0 lab=Y0P0}
C {lab_pin.sym} 1400 -1070 0 0 {name=l_RT0P0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -2300 0 0 {name=MT0P1 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -2270 0 1 {name=l_MT0P1_0 lab=OUT_P}
C {lab_pin.sym} 1380 -2300 0 0 {name=l_MT0P1_1 lab=TRIM0_N}
C {lab_pin.sym} 1420 -2330 0 1 {name=l_MT0P1_2 lab=Y0P1}
C {lab_pin.sym} 1420 -2300 0 1 {name=l_MT0P1_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1400 -2100 0 0 {name=RT0P1 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -2130 0 0 {name=l_RT0P1_0 lab=Y0P1}
C {lab_pin.sym} 1400 -2070 0 0 {name=l_RT0P1_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1300 0 0 {name=MT0N0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1270 0 1 {name=l_MT0N0_0 lab=OUT_N}
C {lab_pin.sym} 1580 -1300 0 0 {name=l_MT0N0_1 lab=TRIM0_N}
C {lab_pin.sym} 1620 -1330 0 1 {name=l_MT0N0_2 lab=Y0N0}
C {lab_pin.sym} 1620 -1300 0 1 {name=l_MT0N0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 -1100 0 0 {name=RT0N0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1130 0 0 {name=l_RT0N0_0 lab=Y0N0}
C {lab_pin.sym} 1600 -1070 0 0 {name=l_RT0N0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -2300 0 0 {name=MT0N1 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -2270 0 1 {name=l_MT0N1_0 lab=OUT_N}
C {lab_pin.sym} 1580 -2300 0 0 {name=l_MT0N1_1 lab=TRIM0_N}
C {lab_pin.sym} 1620 -2330 0 1 {name=l_MT0N1_2 lab=Y0N1}
C {lab_pin.sym} 1620 -2300 0 1 {name=l_MT0N1_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 -2100 0 0 {name=RT0N1 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -2130 0 0 {name=l_RT0N1_0 lab=Y0N1}
C {lab_pin.sym} 1600 -2070 0 0 {name=l_RT0N1_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1300 0 0 {name=MT1P0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1270 0 1 {name=l_MT1P0_0 lab=OUT_P}
C {lab_pin.sym} 1780 -1300 0 0 {name=l_MT1P0_1 lab=TRIM1_N}
C {lab_pin.sym} 1820 -1330 0 1 {name=l_MT1P0_2 lab=Y1P0}
C {lab_pin.sym} 1820 -1300 0 1 {name=l_MT1P0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1800 -1100 0 0 {name=RT1P0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -1130 0 0 {name=l_RT1P0_0 lab=Y1P0}
C {lab_pin.sym} 1800 -1070 0 0 {name=l_RT1P0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -2300 0 0 {name=MT1P1 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -2270 0 1 {name=l_MT1P1_0 lab=OUT_P}
C {lab_pin.sym} 1780 -2300 0 0 {name=l_MT1P1_1 lab=TRIM1_N}
C {lab_pin.sym} 1820 -2330 0 1 {name=l_MT1P1_2 lab=Y1P1}
C {lab_pin.sym} 1820 -2300 0 1 {name=l_MT1P1_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1800 -2100 0 0 {name=RT1P1 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -2130 0 0 {name=l_RT1P1_0 lab=Y1P1}
C {lab_pin.sym} 1800 -2070 0 0 {name=l_RT1P1_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -3300 0 0 {name=MT1P2 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -3270 0 1 {name=l_MT1P2_0 lab=OUT_P}
C {lab_pin.sym} 1780 -3300 0 0 {name=l_MT1P2_1 lab=TRIM1_N}
C {lab_pin.sym} 1820 -3330 0 1 {name=l_MT1P2_2 lab=Y1P2}
C {lab_pin.sym} 1820 -3300 0 1 {name=l_MT1P2_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1800 -3100 0 0 {name=RT1P2 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -3130 0 0 {name=l_RT1P2_0 lab=Y1P2}
C {lab_pin.sym} 1800 -3070 0 0 {name=l_RT1P2_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -4300 0 0 {name=MT1P3 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -4270 0 1 {name=l_MT1P3_0 lab=OUT_P}
C {lab_pin.sym} 1780 -4300 0 0 {name=l_MT1P3_1 lab=TRIM1_N}
C {lab_pin.sym} 1820 -4330 0 1 {name=l_MT1P3_2 lab=Y1P3}
C {lab_pin.sym} 1820 -4300 0 1 {name=l_MT1P3_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1800 -4100 0 0 {name=RT1P3 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -4130 0 0 {name=l_RT1P3_0 lab=Y1P3}
C {lab_pin.sym} 1800 -4070 0 0 {name=l_RT1P3_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1300 0 0 {name=MT1N0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1270 0 1 {name=l_MT1N0_0 lab=OUT_N}
C {lab_pin.sym} 1980 -1300 0 0 {name=l_MT1N0_1 lab=TRIM1_N}
C {lab_pin.sym} 2020 -1330 0 1 {name=l_MT1N0_2 lab=Y1N0}
C {lab_pin.sym} 2020 -1300 0 1 {name=l_MT1N0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 -1100 0 0 {name=RT1N0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -1130 0 0 {name=l_RT1N0_0 lab=Y1N0}
C {lab_pin.sym} 2000 -1070 0 0 {name=l_RT1N0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -2300 0 0 {name=MT1N1 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -2270 0 1 {name=l_MT1N1_0 lab=OUT_N}
C {lab_pin.sym} 1980 -2300 0 0 {name=l_MT1N1_1 lab=TRIM1_N}
C {lab_pin.sym} 2020 -2330 0 1 {name=l_MT1N1_2 lab=Y1N1}
C {lab_pin.sym} 2020 -2300 0 1 {name=l_MT1N1_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 -2100 0 0 {name=RT1N1 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -2130 0 0 {name=l_RT1N1_0 lab=Y1N1}
C {lab_pin.sym} 2000 -2070 0 0 {name=l_RT1N1_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -3300 0 0 {name=MT1N2 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -3270 0 1 {name=l_MT1N2_0 lab=OUT_N}
C {lab_pin.sym} 1980 -3300 0 0 {name=l_MT1N2_1 lab=TRIM1_N}
C {lab_pin.sym} 2020 -3330 0 1 {name=l_MT1N2_2 lab=Y1N2}
C {lab_pin.sym} 2020 -3300 0 1 {name=l_MT1N2_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 -3100 0 0 {name=RT1N2 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -3130 0 0 {name=l_RT1N2_0 lab=Y1N2}
C {lab_pin.sym} 2000 -3070 0 0 {name=l_RT1N2_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -4300 0 0 {name=MT1N3 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -4270 0 1 {name=l_MT1N3_0 lab=OUT_N}
C {lab_pin.sym} 1980 -4300 0 0 {name=l_MT1N3_1 lab=TRIM1_N}
C {lab_pin.sym} 2020 -4330 0 1 {name=l_MT1N3_2 lab=Y1N3}
C {lab_pin.sym} 2020 -4300 0 1 {name=l_MT1N3_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 -4100 0 0 {name=RT1N3 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -4130 0 0 {name=l_RT1N3_0 lab=Y1N3}
C {lab_pin.sym} 2000 -4070 0 0 {name=l_RT1N3_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1300 0 0 {name=MT2P0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1270 0 1 {name=l_MT2P0_0 lab=OUT_P}
C {lab_pin.sym} 2180 -1300 0 0 {name=l_MT2P0_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -1330 0 1 {name=l_MT2P0_2 lab=Y2P0}
C {lab_pin.sym} 2220 -1300 0 1 {name=l_MT2P0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -1100 0 0 {name=RT2P0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -1130 0 0 {name=l_RT2P0_0 lab=Y2P0}
C {lab_pin.sym} 2200 -1070 0 0 {name=l_RT2P0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -2300 0 0 {name=MT2P1 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -2270 0 1 {name=l_MT2P1_0 lab=OUT_P}
C {lab_pin.sym} 2180 -2300 0 0 {name=l_MT2P1_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -2330 0 1 {name=l_MT2P1_2 lab=Y2P1}
C {lab_pin.sym} 2220 -2300 0 1 {name=l_MT2P1_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -2100 0 0 {name=RT2P1 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -2130 0 0 {name=l_RT2P1_0 lab=Y2P1}
C {lab_pin.sym} 2200 -2070 0 0 {name=l_RT2P1_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -3300 0 0 {name=MT2P2 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -3270 0 1 {name=l_MT2P2_0 lab=OUT_P}
C {lab_pin.sym} 2180 -3300 0 0 {name=l_MT2P2_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -3330 0 1 {name=l_MT2P2_2 lab=Y2P2}
C {lab_pin.sym} 2220 -3300 0 1 {name=l_MT2P2_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -3100 0 0 {name=RT2P2 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -3130 0 0 {name=l_RT2P2_0 lab=Y2P2}
C {lab_pin.sym} 2200 -3070 0 0 {name=l_RT2P2_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -4300 0 0 {name=MT2P3 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -4270 0 1 {name=l_MT2P3_0 lab=OUT_P}
C {lab_pin.sym} 2180 -4300 0 0 {name=l_MT2P3_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -4330 0 1 {name=l_MT2P3_2 lab=Y2P3}
C {lab_pin.sym} 2220 -4300 0 1 {name=l_MT2P3_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -4100 0 0 {name=RT2P3 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -4130 0 0 {name=l_RT2P3_0 lab=Y2P3}
C {lab_pin.sym} 2200 -4070 0 0 {name=l_RT2P3_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -5300 0 0 {name=MT2P4 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -5270 0 1 {name=l_MT2P4_0 lab=OUT_P}
C {lab_pin.sym} 2180 -5300 0 0 {name=l_MT2P4_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -5330 0 1 {name=l_MT2P4_2 lab=Y2P4}
C {lab_pin.sym} 2220 -5300 0 1 {name=l_MT2P4_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -5100 0 0 {name=RT2P4 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -5130 0 0 {name=l_RT2P4_0 lab=Y2P4}
C {lab_pin.sym} 2200 -5070 0 0 {name=l_RT2P4_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -6300 0 0 {name=MT2P5 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -6270 0 1 {name=l_MT2P5_0 lab=OUT_P}
C {lab_pin.sym} 2180 -6300 0 0 {name=l_MT2P5_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -6330 0 1 {name=l_MT2P5_2 lab=Y2P5}
C {lab_pin.sym} 2220 -6300 0 1 {name=l_MT2P5_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -6100 0 0 {name=RT2P5 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -6130 0 0 {name=l_RT2P5_0 lab=Y2P5}
C {lab_pin.sym} 2200 -6070 0 0 {name=l_RT2P5_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -7300 0 0 {name=MT2P6 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -7270 0 1 {name=l_MT2P6_0 lab=OUT_P}
C {lab_pin.sym} 2180 -7300 0 0 {name=l_MT2P6_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -7330 0 1 {name=l_MT2P6_2 lab=Y2P6}
C {lab_pin.sym} 2220 -7300 0 1 {name=l_MT2P6_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -7100 0 0 {name=RT2P6 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -7130 0 0 {name=l_RT2P6_0 lab=Y2P6}
C {lab_pin.sym} 2200 -7070 0 0 {name=l_RT2P6_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -8300 0 0 {name=MT2P7 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -8270 0 1 {name=l_MT2P7_0 lab=OUT_P}
C {lab_pin.sym} 2180 -8300 0 0 {name=l_MT2P7_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -8330 0 1 {name=l_MT2P7_2 lab=Y2P7}
C {lab_pin.sym} 2220 -8300 0 1 {name=l_MT2P7_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -8100 0 0 {name=RT2P7 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -8130 0 0 {name=l_RT2P7_0 lab=Y2P7}
C {lab_pin.sym} 2200 -8070 0 0 {name=l_RT2P7_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1300 0 0 {name=MT2N0 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1270 0 1 {name=l_MT2N0_0 lab=OUT_N}
C {lab_pin.sym} 2380 -1300 0 0 {name=l_MT2N0_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -1330 0 1 {name=l_MT2N0_2 lab=Y2N0}
C {lab_pin.sym} 2420 -1300 0 1 {name=l_MT2N0_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -1100 0 0 {name=RT2N0 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -1130 0 0 {name=l_RT2N0_0 lab=Y2N0}
C {lab_pin.sym} 2400 -1070 0 0 {name=l_RT2N0_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -2300 0 0 {name=MT2N1 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -2270 0 1 {name=l_MT2N1_0 lab=OUT_N}
C {lab_pin.sym} 2380 -2300 0 0 {name=l_MT2N1_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -2330 0 1 {name=l_MT2N1_2 lab=Y2N1}
C {lab_pin.sym} 2420 -2300 0 1 {name=l_MT2N1_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -2100 0 0 {name=RT2N1 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -2130 0 0 {name=l_RT2N1_0 lab=Y2N1}
C {lab_pin.sym} 2400 -2070 0 0 {name=l_RT2N1_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -3300 0 0 {name=MT2N2 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -3270 0 1 {name=l_MT2N2_0 lab=OUT_N}
C {lab_pin.sym} 2380 -3300 0 0 {name=l_MT2N2_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -3330 0 1 {name=l_MT2N2_2 lab=Y2N2}
C {lab_pin.sym} 2420 -3300 0 1 {name=l_MT2N2_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -3100 0 0 {name=RT2N2 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -3130 0 0 {name=l_RT2N2_0 lab=Y2N2}
C {lab_pin.sym} 2400 -3070 0 0 {name=l_RT2N2_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -4300 0 0 {name=MT2N3 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -4270 0 1 {name=l_MT2N3_0 lab=OUT_N}
C {lab_pin.sym} 2380 -4300 0 0 {name=l_MT2N3_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -4330 0 1 {name=l_MT2N3_2 lab=Y2N3}
C {lab_pin.sym} 2420 -4300 0 1 {name=l_MT2N3_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -4100 0 0 {name=RT2N3 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -4130 0 0 {name=l_RT2N3_0 lab=Y2N3}
C {lab_pin.sym} 2400 -4070 0 0 {name=l_RT2N3_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -5300 0 0 {name=MT2N4 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -5270 0 1 {name=l_MT2N4_0 lab=OUT_N}
C {lab_pin.sym} 2380 -5300 0 0 {name=l_MT2N4_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -5330 0 1 {name=l_MT2N4_2 lab=Y2N4}
C {lab_pin.sym} 2420 -5300 0 1 {name=l_MT2N4_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -5100 0 0 {name=RT2N4 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -5130 0 0 {name=l_RT2N4_0 lab=Y2N4}
C {lab_pin.sym} 2400 -5070 0 0 {name=l_RT2N4_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -6300 0 0 {name=MT2N5 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -6270 0 1 {name=l_MT2N5_0 lab=OUT_N}
C {lab_pin.sym} 2380 -6300 0 0 {name=l_MT2N5_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -6330 0 1 {name=l_MT2N5_2 lab=Y2N5}
C {lab_pin.sym} 2420 -6300 0 1 {name=l_MT2N5_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -6100 0 0 {name=RT2N5 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -6130 0 0 {name=l_RT2N5_0 lab=Y2N5}
C {lab_pin.sym} 2400 -6070 0 0 {name=l_RT2N5_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -7300 0 0 {name=MT2N6 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -7270 0 1 {name=l_MT2N6_0 lab=OUT_N}
C {lab_pin.sym} 2380 -7300 0 0 {name=l_MT2N6_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -7330 0 1 {name=l_MT2N6_2 lab=Y2N6}
C {lab_pin.sym} 2420 -7300 0 1 {name=l_MT2N6_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -7100 0 0 {name=RT2N6 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -7130 0 0 {name=l_RT2N6_0 lab=Y2N6}
C {lab_pin.sym} 2400 -7070 0 0 {name=l_RT2N6_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -8300 0 0 {name=MT2N7 l=0.13u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -8270 0 1 {name=l_MT2N7_0 lab=OUT_N}
C {lab_pin.sym} 2380 -8300 0 0 {name=l_MT2N7_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -8330 0 1 {name=l_MT2N7_2 lab=Y2N7}
C {lab_pin.sym} 2420 -8300 0 1 {name=l_MT2N7_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -8100 0 0 {name=RT2N7 w=0.5u l=9.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -8130 0 0 {name=l_RT2N7_0 lab=Y2N7}
C {lab_pin.sym} 2400 -8070 0 0 {name=l_RT2N7_1 lab=RT}
C {sg13g2_pr/rhigh.sym} 2800 100 0 0 {name=R5 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 70 0 0 {name=l_R5_0 lab=VDD}
C {lab_pin.sym} 2800 130 0 0 {name=l_R5_1 lab=RT}
C {sg13g2_pr/rhigh.sym} 3000 100 0 0 {name=R6 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 70 0 0 {name=l_R6_0 lab=VDD}
C {lab_pin.sym} 3000 130 0 0 {name=l_R6_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MIHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l_MIHP_0 lab=HALF_N}
C {lab_pin.sym} 980 600 0 0 {name=l_MIHP_1 lab=HALF}
C {lab_pin.sym} 1020 570 0 1 {name=l_MIHP_2 lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {name=l_MIHP_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MIHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l_MIHN_0 lab=HALF_N}
C {lab_pin.sym} 980 800 0 0 {name=l_MIHN_1 lab=HALF}
C {lab_pin.sym} 1020 830 0 1 {name=l_MIHN_2 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l_MIHN_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MI0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l_MI0P_0 lab=TRIM0_N}
C {lab_pin.sym} 1380 600 0 0 {name=l_MI0P_1 lab=TRIM0}
C {lab_pin.sym} 1420 570 0 1 {name=l_MI0P_2 lab=VDD}
C {lab_pin.sym} 1420 600 0 1 {name=l_MI0P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l_MI0N_0 lab=TRIM0_N}
C {lab_pin.sym} 1380 800 0 0 {name=l_MI0N_1 lab=TRIM0}
C {lab_pin.sym} 1420 830 0 1 {name=l_MI0N_2 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l_MI0N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l_MI1P_0 lab=TRIM1_N}
C {lab_pin.sym} 1780 600 0 0 {name=l_MI1P_1 lab=TRIM1}
C {lab_pin.sym} 1820 570 0 1 {name=l_MI1P_2 lab=VDD}
C {lab_pin.sym} 1820 600 0 1 {name=l_MI1P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l_MI1N_0 lab=TRIM1_N}
C {lab_pin.sym} 1780 800 0 0 {name=l_MI1N_1 lab=TRIM1}
C {lab_pin.sym} 1820 830 0 1 {name=l_MI1N_2 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l_MI1N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=l_MI2P_0 lab=TRIM2_N}
C {lab_pin.sym} 2180 600 0 0 {name=l_MI2P_1 lab=TRIM2}
C {lab_pin.sym} 2220 570 0 1 {name=l_MI2P_2 lab=VDD}
C {lab_pin.sym} 2220 600 0 1 {name=l_MI2P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l_MI2N_0 lab=TRIM2_N}
C {lab_pin.sym} 2180 800 0 0 {name=l_MI2N_1 lab=TRIM2}
C {lab_pin.sym} 2220 830 0 1 {name=l_MI2N_2 lab=VSS}
C {lab_pin.sym} 2220 800 0 1 {name=l_MI2N_3 lab=VSS}
