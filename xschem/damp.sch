v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The rppd pair R3 and R4 carries all the DC current. Each trim leg is a PMOS switch and an rppd, and the legs of both sides return to RT, which R5 and R6 hold at VDD. RT sits at the midpoint of equal legs between OUT_P and OUT_N, an AC ground for the differential signal, so a trim changes the RF load but never the output common mode.} -400 -600 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M3 l=1u w=8u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MTHP l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l_MTHP_0 lab=OUT_P}
C {lab_pin.sym} 980 -300 0 0 {name=l_MTHP_1 lab=HALF_N}
C {lab_pin.sym} 1020 -330 0 1 {name=l_MTHP_2 lab=YHP}
C {lab_pin.sym} 1020 -300 0 1 {name=l_MTHP_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RTHP w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l_RTHP_0 lab=YHP}
C {lab_pin.sym} 1000 -70 0 0 {name=l_RTHP_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MTHN l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l_MTHN_0 lab=OUT_N}
C {lab_pin.sym} 1180 -300 0 0 {name=l_MTHN_1 lab=HALF_N}
C {lab_pin.sym} 1220 -330 0 1 {name=l_MTHN_2 lab=YHN}
C {lab_pin.sym} 1220 -300 0 1 {name=l_MTHN_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RTHN w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l_RTHN_0 lab=YHN}
C {lab_pin.sym} 1200 -70 0 0 {name=l_RTHN_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MT0P l=0.13u w=5.5u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l_MT0P_0 lab=OUT_P}
C {lab_pin.sym} 1380 -300 0 0 {name=l_MT0P_1 lab=TRIM0_N}
C {lab_pin.sym} 1420 -330 0 1 {name=l_MT0P_2 lab=Y0P}
C {lab_pin.sym} 1420 -300 0 1 {name=l_MT0P_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=RT0P w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1400 -130 0 0 {name=l_RT0P_0 lab=Y0P}
C {lab_pin.sym} 1400 -70 0 0 {name=l_RT0P_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MT0N l=0.13u w=5.5u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l_MT0N_0 lab=OUT_N}
C {lab_pin.sym} 1580 -300 0 0 {name=l_MT0N_1 lab=TRIM0_N}
C {lab_pin.sym} 1620 -330 0 1 {name=l_MT0N_2 lab=Y0N}
C {lab_pin.sym} 1620 -300 0 1 {name=l_MT0N_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=RT0N w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1600 -130 0 0 {name=l_RT0N_0 lab=Y0N}
C {lab_pin.sym} 1600 -70 0 0 {name=l_RT0N_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MT1P l=0.13u w=5.5u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l_MT1P_0 lab=OUT_P}
C {lab_pin.sym} 1780 -300 0 0 {name=l_MT1P_1 lab=TRIM1_N}
C {lab_pin.sym} 1820 -330 0 1 {name=l_MT1P_2 lab=Y1P}
C {lab_pin.sym} 1820 -300 0 1 {name=l_MT1P_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RT1P w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1800 -130 0 0 {name=l_RT1P_0 lab=Y1P}
C {lab_pin.sym} 1800 -70 0 0 {name=l_RT1P_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MT1N l=0.13u w=5.5u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l_MT1N_0 lab=OUT_N}
C {lab_pin.sym} 1980 -300 0 0 {name=l_MT1N_1 lab=TRIM1_N}
C {lab_pin.sym} 2020 -330 0 1 {name=l_MT1N_2 lab=Y1N}
C {lab_pin.sym} 2020 -300 0 1 {name=l_MT1N_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2000 -100 0 0 {name=RT1N w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2000 -130 0 0 {name=l_RT1N_0 lab=Y1N}
C {lab_pin.sym} 2000 -70 0 0 {name=l_RT1N_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MT2P l=0.13u w=5.5u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l_MT2P_0 lab=OUT_P}
C {lab_pin.sym} 2180 -300 0 0 {name=l_MT2P_1 lab=TRIM2_N}
C {lab_pin.sym} 2220 -330 0 1 {name=l_MT2P_2 lab=Y2P}
C {lab_pin.sym} 2220 -300 0 1 {name=l_MT2P_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2200 -100 0 0 {name=RT2P w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 2200 -130 0 0 {name=l_RT2P_0 lab=Y2P}
C {lab_pin.sym} 2200 -70 0 0 {name=l_RT2P_1 lab=RT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MT2N l=0.13u w=5.5u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l_MT2N_0 lab=OUT_N}
C {lab_pin.sym} 2380 -300 0 0 {name=l_MT2N_1 lab=TRIM2_N}
C {lab_pin.sym} 2420 -330 0 1 {name=l_MT2N_2 lab=Y2N}
C {lab_pin.sym} 2420 -300 0 1 {name=l_MT2N_3 lab=VDD}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=RT2N w=0.5u l=8.6u model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 2400 -130 0 0 {name=l_RT2N_0 lab=Y2N}
C {lab_pin.sym} 2400 -70 0 0 {name=l_RT2N_1 lab=RT}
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
