v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-phase connection. IN_P and IN_N drive the I resistors and the Q capacitors, and the other input of each pair is VSS, so Q = j w R C I at every code.} -400 -620 0 0 0.3 0.3 {}
T {Each R1 is four pairs of rppd legs of about 0.9 kohm in series, with CM at the pairs' middle node. A tuning leg is an NMOS switch from the input end to its middle node X and an rppd from X to the output, weighted 1, 2 and 4 by m.} -400 -590 0 0 0.3 0.3 {}
T {While a leg is off, MH grounds X and MG grounds the switch gate, so that the off switch couples no signal across R1.} -400 -560 0 0 0.3 0.3 {}
T {MC, a small NMOS from X to the output, cancels the lag that the capacitance at X gives an on leg. CM lags R1 by the same angle at every code, which cancels the lead that the laid-out filter's coupling leaves.} -400 -530 0 0 0.3 0.3 {}
T {Each capacitor is four cap_cmim units in one 4 x 4 common-centroid array, with the outputs on the bottom plates.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PPF0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PPF1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=PPF2}
C {opin.sym} -400 -250 0 0 {name=p6 lab=I_P}
C {opin.sym} -400 -220 0 0 {name=p7 lab=I_N}
C {opin.sym} -400 -190 0 0 {name=p8 lab=Q_P}
C {opin.sym} -400 -160 0 0 {name=p9 lab=Q_N}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1B w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 100 -30 0 0 {name=l_R1B_0 lab=MID1}
C {lab_pin.sym} 100 30 0 0 {name=l_R1B_1 lab=I_P}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CM1 model=cap_cmim w=3.15u l=3.15u m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l_CM1_0 lab=VSS}
C {lab_pin.sym} 100 630 0 0 {name=l_CM1_1 lab=MID1}
C {lab_pin.sym} 0 -30 0 0 {name=l_R1A_0 lab=IN_P}
C {lab_pin.sym} 0 30 0 0 {name=l_R1A_1 lab=MID1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RL10 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l_RL10_0 lab=X10}
C {lab_pin.sym} 200 30 0 0 {name=l_RL10_1 lab=I_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_M10_0 lab=X10}
C {lab_pin.sym} 180 200 0 0 {name=l_M10_1 lab=G10}
C {lab_pin.sym} 220 230 0 1 {name=l_M10_2 lab=IN_P}
C {lab_pin.sym} 220 200 0 1 {name=l_M10_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=RG10 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l_RG10_0 lab=PPF0}
C {lab_pin.sym} 200 430 0 0 {name=l_RG10_1 lab=G10}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=RL11 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 450 -30 0 0 {name=l_RL11_0 lab=X11}
C {lab_pin.sym} 450 30 0 0 {name=l_RL11_1 lab=I_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M11 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l_M11_0 lab=X11}
C {lab_pin.sym} 430 200 0 0 {name=l_M11_1 lab=G11}
C {lab_pin.sym} 470 230 0 1 {name=l_M11_2 lab=IN_P}
C {lab_pin.sym} 470 200 0 1 {name=l_M11_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 450 400 0 0 {name=RG11 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 370 0 0 {name=l_RG11_0 lab=PPF1}
C {lab_pin.sym} 450 430 0 0 {name=l_RG11_1 lab=G11}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RL12 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 700 -30 0 0 {name=l_RL12_0 lab=X12}
C {lab_pin.sym} 700 30 0 0 {name=l_RL12_1 lab=I_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M12 l=0.13u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l_M12_0 lab=X12}
C {lab_pin.sym} 680 200 0 0 {name=l_M12_1 lab=G12}
C {lab_pin.sym} 720 230 0 1 {name=l_M12_2 lab=IN_P}
C {lab_pin.sym} 720 200 0 1 {name=l_M12_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=RG12 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l_RG12_0 lab=PPF2}
C {lab_pin.sym} 700 430 0 0 {name=l_RG12_1 lab=G12}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2A w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R2B w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1100 -30 0 0 {name=l_R2B_0 lab=MID2}
C {lab_pin.sym} 1100 30 0 0 {name=l_R2B_1 lab=Q_P}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=CM2 model=cap_cmim w=3.15u l=3.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l_CM2_0 lab=VSS}
C {lab_pin.sym} 1100 630 0 0 {name=l_CM2_1 lab=MID2}
C {lab_pin.sym} 1000 -30 0 0 {name=l_R2A_0 lab=VSS}
C {lab_pin.sym} 1000 30 0 0 {name=l_R2A_1 lab=MID2}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL20 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l_RL20_0 lab=X20}
C {lab_pin.sym} 1200 30 0 0 {name=l_RL20_1 lab=Q_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_M20_0 lab=X20}
C {lab_pin.sym} 1180 200 0 0 {name=l_M20_1 lab=G20}
C {lab_pin.sym} 1220 230 0 1 {name=l_M20_2 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l_M20_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RG20 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l_RG20_0 lab=PPF0}
C {lab_pin.sym} 1200 430 0 0 {name=l_RG20_1 lab=G20}
C {sg13g2_pr/rppd.sym} 1450 0 0 0 {name=RL21 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1450 -30 0 0 {name=l_RL21_0 lab=X21}
C {lab_pin.sym} 1450 30 0 0 {name=l_RL21_1 lab=Q_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 200 0 0 {name=M21 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 170 0 1 {name=l_M21_0 lab=X21}
C {lab_pin.sym} 1430 200 0 0 {name=l_M21_1 lab=G21}
C {lab_pin.sym} 1470 230 0 1 {name=l_M21_2 lab=VSS}
C {lab_pin.sym} 1470 200 0 1 {name=l_M21_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1450 400 0 0 {name=RG21 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 370 0 0 {name=l_RG21_0 lab=PPF1}
C {lab_pin.sym} 1450 430 0 0 {name=l_RG21_1 lab=G21}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RL22 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1700 -30 0 0 {name=l_RL22_0 lab=X22}
C {lab_pin.sym} 1700 30 0 0 {name=l_RL22_1 lab=Q_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M22 l=0.13u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l_M22_0 lab=X22}
C {lab_pin.sym} 1680 200 0 0 {name=l_M22_1 lab=G22}
C {lab_pin.sym} 1720 230 0 1 {name=l_M22_2 lab=VSS}
C {lab_pin.sym} 1720 200 0 1 {name=l_M22_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1700 400 0 0 {name=RG22 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l_RG22_0 lab=PPF2}
C {lab_pin.sym} 1700 430 0 0 {name=l_RG22_1 lab=G22}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R3A w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R3B w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2100 -30 0 0 {name=l_R3B_0 lab=MID3}
C {lab_pin.sym} 2100 30 0 0 {name=l_R3B_1 lab=I_N}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CM3 model=cap_cmim w=3.15u l=3.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l_CM3_0 lab=VSS}
C {lab_pin.sym} 2100 630 0 0 {name=l_CM3_1 lab=MID3}
C {lab_pin.sym} 2000 -30 0 0 {name=l_R3A_0 lab=IN_N}
C {lab_pin.sym} 2000 30 0 0 {name=l_R3A_1 lab=MID3}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RL30 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l_RL30_0 lab=X30}
C {lab_pin.sym} 2200 30 0 0 {name=l_RL30_1 lab=I_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M30 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l_M30_0 lab=X30}
C {lab_pin.sym} 2180 200 0 0 {name=l_M30_1 lab=G30}
C {lab_pin.sym} 2220 230 0 1 {name=l_M30_2 lab=IN_N}
C {lab_pin.sym} 2220 200 0 1 {name=l_M30_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2200 400 0 0 {name=RG30 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l_RG30_0 lab=PPF0}
C {lab_pin.sym} 2200 430 0 0 {name=l_RG30_1 lab=G30}
C {sg13g2_pr/rppd.sym} 2450 0 0 0 {name=RL31 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2450 -30 0 0 {name=l_RL31_0 lab=X31}
C {lab_pin.sym} 2450 30 0 0 {name=l_RL31_1 lab=I_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 200 0 0 {name=M31 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 170 0 1 {name=l_M31_0 lab=X31}
C {lab_pin.sym} 2430 200 0 0 {name=l_M31_1 lab=G31}
C {lab_pin.sym} 2470 230 0 1 {name=l_M31_2 lab=IN_N}
C {lab_pin.sym} 2470 200 0 1 {name=l_M31_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2450 400 0 0 {name=RG31 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 370 0 0 {name=l_RG31_0 lab=PPF1}
C {lab_pin.sym} 2450 430 0 0 {name=l_RG31_1 lab=G31}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=RL32 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2700 -30 0 0 {name=l_RL32_0 lab=X32}
C {lab_pin.sym} 2700 30 0 0 {name=l_RL32_1 lab=I_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M32 l=0.13u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l_M32_0 lab=X32}
C {lab_pin.sym} 2680 200 0 0 {name=l_M32_1 lab=G32}
C {lab_pin.sym} 2720 230 0 1 {name=l_M32_2 lab=IN_N}
C {lab_pin.sym} 2720 200 0 1 {name=l_M32_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2700 400 0 0 {name=RG32 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 370 0 0 {name=l_RG32_0 lab=PPF2}
C {lab_pin.sym} 2700 430 0 0 {name=l_RG32_1 lab=G32}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R4A w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {sg13g2_pr/rppd.sym} 3100 0 0 0 {name=R4B w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3100 -30 0 0 {name=l_R4B_0 lab=MID4}
C {lab_pin.sym} 3100 30 0 0 {name=l_R4B_1 lab=Q_N}
C {sg13g2_pr/cap_cmim.sym} 3100 600 0 0 {name=CM4 model=cap_cmim w=3.15u l=3.15u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l_CM4_0 lab=VSS}
C {lab_pin.sym} 3100 630 0 0 {name=l_CM4_1 lab=MID4}
C {lab_pin.sym} 3000 -30 0 0 {name=l_R4A_0 lab=VSS}
C {lab_pin.sym} 3000 30 0 0 {name=l_R4A_1 lab=MID4}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RL40 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l_RL40_0 lab=X40}
C {lab_pin.sym} 3200 30 0 0 {name=l_RL40_1 lab=Q_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M40 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l_M40_0 lab=X40}
C {lab_pin.sym} 3180 200 0 0 {name=l_M40_1 lab=G40}
C {lab_pin.sym} 3220 230 0 1 {name=l_M40_2 lab=VSS}
C {lab_pin.sym} 3220 200 0 1 {name=l_M40_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3200 400 0 0 {name=RG40 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l_RG40_0 lab=PPF0}
C {lab_pin.sym} 3200 430 0 0 {name=l_RG40_1 lab=G40}
C {sg13g2_pr/rppd.sym} 3450 0 0 0 {name=RL41 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 3450 -30 0 0 {name=l_RL41_0 lab=X41}
C {lab_pin.sym} 3450 30 0 0 {name=l_RL41_1 lab=Q_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 200 0 0 {name=M41 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 170 0 1 {name=l_M41_0 lab=X41}
C {lab_pin.sym} 3430 200 0 0 {name=l_M41_1 lab=G41}
C {lab_pin.sym} 3470 230 0 1 {name=l_M41_2 lab=VSS}
C {lab_pin.sym} 3470 200 0 1 {name=l_M41_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3450 400 0 0 {name=RG41 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 370 0 0 {name=l_RG41_0 lab=PPF1}
C {lab_pin.sym} 3450 430 0 0 {name=l_RG41_1 lab=G41}
C {sg13g2_pr/rppd.sym} 3700 0 0 0 {name=RL42 w=0.5u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3700 -30 0 0 {name=l_RL42_0 lab=X42}
C {lab_pin.sym} 3700 30 0 0 {name=l_RL42_1 lab=Q_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=M42 l=0.13u w=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l_M42_0 lab=X42}
C {lab_pin.sym} 3680 200 0 0 {name=l_M42_1 lab=G42}
C {lab_pin.sym} 3720 230 0 1 {name=l_M42_2 lab=VSS}
C {lab_pin.sym} 3720 200 0 1 {name=l_M42_3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3700 400 0 0 {name=RG42 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 370 0 0 {name=l_RG42_0 lab=PPF2}
C {lab_pin.sym} 3700 430 0 0 {name=l_RG42_1 lab=G42}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=4.06u l=4.06u m=4 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l_C1_0 lab=VSS}
C {lab_pin.sym} 0 630 0 0 {name=l_C1_1 lab=I_P}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C2 model=cap_cmim w=4.06u l=4.06u m=4 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l_C2_0 lab=IN_P}
C {lab_pin.sym} 1000 630 0 0 {name=l_C2_1 lab=Q_P}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=C3 model=cap_cmim w=4.06u l=4.06u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l_C3_0 lab=VSS}
C {lab_pin.sym} 2000 630 0 0 {name=l_C3_1 lab=I_N}
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=C4 model=cap_cmim w=4.06u l=4.06u m=4 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l_C4_0 lab=IN_N}
C {lab_pin.sym} 3000 630 0 0 {name=l_C4_1 lab=Q_N}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RB1 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l_RB1_0 lab=IN_P}
C {lab_pin.sym} 0 830 0 0 {name=l_RB1_1 lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 800 0 0 {name=RB2 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l_RB2_0 lab=IN_N}
C {lab_pin.sym} 200 830 0 0 {name=l_RB2_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MH10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l_MH10_0 lab=X10}
C {lab_pin.sym} 180 1100 0 0 {name=l_MH10_1 lab=PPF0_N}
C {lab_pin.sym} 220 1130 0 1 {name=l_MH10_2 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l_MH10_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1100 0 0 {name=MH11 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1070 0 1 {name=l_MH11_0 lab=X11}
C {lab_pin.sym} 430 1100 0 0 {name=l_MH11_1 lab=PPF1_N}
C {lab_pin.sym} 470 1130 0 1 {name=l_MH11_2 lab=VSS}
C {lab_pin.sym} 470 1100 0 1 {name=l_MH11_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MH12 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l_MH12_0 lab=X12}
C {lab_pin.sym} 680 1100 0 0 {name=l_MH12_1 lab=PPF2_N}
C {lab_pin.sym} 720 1130 0 1 {name=l_MH12_2 lab=VSS}
C {lab_pin.sym} 720 1100 0 1 {name=l_MH12_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MH20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l_MH20_0 lab=X20}
C {lab_pin.sym} 1180 1100 0 0 {name=l_MH20_1 lab=PPF0_N}
C {lab_pin.sym} 1220 1130 0 1 {name=l_MH20_2 lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l_MH20_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1100 0 0 {name=MH21 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1070 0 1 {name=l_MH21_0 lab=X21}
C {lab_pin.sym} 1430 1100 0 0 {name=l_MH21_1 lab=PPF1_N}
C {lab_pin.sym} 1470 1130 0 1 {name=l_MH21_2 lab=VSS}
C {lab_pin.sym} 1470 1100 0 1 {name=l_MH21_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MH22 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l_MH22_0 lab=X22}
C {lab_pin.sym} 1680 1100 0 0 {name=l_MH22_1 lab=PPF2_N}
C {lab_pin.sym} 1720 1130 0 1 {name=l_MH22_2 lab=VSS}
C {lab_pin.sym} 1720 1100 0 1 {name=l_MH22_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=MH30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l_MH30_0 lab=X30}
C {lab_pin.sym} 2180 1100 0 0 {name=l_MH30_1 lab=PPF0_N}
C {lab_pin.sym} 2220 1130 0 1 {name=l_MH30_2 lab=VSS}
C {lab_pin.sym} 2220 1100 0 1 {name=l_MH30_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1100 0 0 {name=MH31 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1070 0 1 {name=l_MH31_0 lab=X31}
C {lab_pin.sym} 2430 1100 0 0 {name=l_MH31_1 lab=PPF1_N}
C {lab_pin.sym} 2470 1130 0 1 {name=l_MH31_2 lab=VSS}
C {lab_pin.sym} 2470 1100 0 1 {name=l_MH31_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=MH32 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1070 0 1 {name=l_MH32_0 lab=X32}
C {lab_pin.sym} 2680 1100 0 0 {name=l_MH32_1 lab=PPF2_N}
C {lab_pin.sym} 2720 1130 0 1 {name=l_MH32_2 lab=VSS}
C {lab_pin.sym} 2720 1100 0 1 {name=l_MH32_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1100 0 0 {name=MH40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l_MH40_0 lab=X40}
C {lab_pin.sym} 3180 1100 0 0 {name=l_MH40_1 lab=PPF0_N}
C {lab_pin.sym} 3220 1130 0 1 {name=l_MH40_2 lab=VSS}
C {lab_pin.sym} 3220 1100 0 1 {name=l_MH40_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 1100 0 0 {name=MH41 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 1070 0 1 {name=l_MH41_0 lab=X41}
C {lab_pin.sym} 3430 1100 0 0 {name=l_MH41_1 lab=PPF1_N}
C {lab_pin.sym} 3470 1130 0 1 {name=l_MH41_2 lab=VSS}
C {lab_pin.sym} 3470 1100 0 1 {name=l_MH41_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1100 0 0 {name=MH42 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1070 0 1 {name=l_MH42_0 lab=X42}
C {lab_pin.sym} 3680 1100 0 0 {name=l_MH42_1 lab=PPF2_N}
C {lab_pin.sym} 3720 1130 0 1 {name=l_MH42_2 lab=VSS}
C {lab_pin.sym} 3720 1100 0 1 {name=l_MH42_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MI0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l_MI0P_0 lab=PPF0_N}
C {lab_pin.sym} 4180 0 0 0 {name=l_MI0P_1 lab=PPF0}
C {lab_pin.sym} 4220 -30 0 1 {name=l_MI0P_2 lab=VDD}
C {lab_pin.sym} 4220 0 0 1 {name=l_MI0P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l_MI0N_0 lab=PPF0_N}
C {lab_pin.sym} 4180 200 0 0 {name=l_MI0N_1 lab=PPF0}
C {lab_pin.sym} 4220 230 0 1 {name=l_MI0N_2 lab=VSS}
C {lab_pin.sym} 4220 200 0 1 {name=l_MI0N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 30 0 1 {name=l_MI1P_0 lab=PPF1_N}
C {lab_pin.sym} 4380 0 0 0 {name=l_MI1P_1 lab=PPF1}
C {lab_pin.sym} 4420 -30 0 1 {name=l_MI1P_2 lab=VDD}
C {lab_pin.sym} 4420 0 0 1 {name=l_MI1P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 1 {name=l_MI1N_0 lab=PPF1_N}
C {lab_pin.sym} 4380 200 0 0 {name=l_MI1N_1 lab=PPF1}
C {lab_pin.sym} 4420 230 0 1 {name=l_MI1N_2 lab=VSS}
C {lab_pin.sym} 4420 200 0 1 {name=l_MI1N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 30 0 1 {name=l_MI2P_0 lab=PPF2_N}
C {lab_pin.sym} 4580 0 0 0 {name=l_MI2P_1 lab=PPF2}
C {lab_pin.sym} 4620 -30 0 1 {name=l_MI2P_2 lab=VDD}
C {lab_pin.sym} 4620 0 0 1 {name=l_MI2P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l_MI2N_0 lab=PPF2_N}
C {lab_pin.sym} 4580 200 0 0 {name=l_MI2N_1 lab=PPF2}
C {lab_pin.sym} 4620 230 0 1 {name=l_MI2N_2 lab=VSS}
C {lab_pin.sym} 4620 200 0 1 {name=l_MI2N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MG10 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MG10_0 lab=G10}
C {lab_pin.sym} 180 1300 0 0 {name=l_MG10_1 lab=PPF0_N}
C {lab_pin.sym} 220 1330 0 1 {name=l_MG10_2 lab=VSS}
C {lab_pin.sym} 220 1300 0 1 {name=l_MG10_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MC10 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l_MC10_0 lab=X10}
C {lab_pin.sym} 180 1500 0 0 {name=l_MC10_1 lab=I_P}
C {lab_pin.sym} 220 1530 0 1 {name=l_MC10_2 lab=X10}
C {lab_pin.sym} 220 1500 0 1 {name=l_MC10_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1300 0 0 {name=MG11 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1270 0 1 {name=l_MG11_0 lab=G11}
C {lab_pin.sym} 430 1300 0 0 {name=l_MG11_1 lab=PPF1_N}
C {lab_pin.sym} 470 1330 0 1 {name=l_MG11_2 lab=VSS}
C {lab_pin.sym} 470 1300 0 1 {name=l_MG11_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1500 0 0 {name=MC11 l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1470 0 1 {name=l_MC11_0 lab=X11}
C {lab_pin.sym} 430 1500 0 0 {name=l_MC11_1 lab=I_P}
C {lab_pin.sym} 470 1530 0 1 {name=l_MC11_2 lab=X11}
C {lab_pin.sym} 470 1500 0 1 {name=l_MC11_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MG12 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l_MG12_0 lab=G12}
C {lab_pin.sym} 680 1300 0 0 {name=l_MG12_1 lab=PPF2_N}
C {lab_pin.sym} 720 1330 0 1 {name=l_MG12_2 lab=VSS}
C {lab_pin.sym} 720 1300 0 1 {name=l_MG12_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MC12 l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l_MC12_0 lab=X12}
C {lab_pin.sym} 680 1500 0 0 {name=l_MC12_1 lab=I_P}
C {lab_pin.sym} 720 1530 0 1 {name=l_MC12_2 lab=X12}
C {lab_pin.sym} 720 1500 0 1 {name=l_MC12_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MG20 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l_MG20_0 lab=G20}
C {lab_pin.sym} 1180 1300 0 0 {name=l_MG20_1 lab=PPF0_N}
C {lab_pin.sym} 1220 1330 0 1 {name=l_MG20_2 lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l_MG20_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MC20 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l_MC20_0 lab=X20}
C {lab_pin.sym} 1180 1500 0 0 {name=l_MC20_1 lab=Q_P}
C {lab_pin.sym} 1220 1530 0 1 {name=l_MC20_2 lab=X20}
C {lab_pin.sym} 1220 1500 0 1 {name=l_MC20_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1300 0 0 {name=MG21 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1270 0 1 {name=l_MG21_0 lab=G21}
C {lab_pin.sym} 1430 1300 0 0 {name=l_MG21_1 lab=PPF1_N}
C {lab_pin.sym} 1470 1330 0 1 {name=l_MG21_2 lab=VSS}
C {lab_pin.sym} 1470 1300 0 1 {name=l_MG21_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1500 0 0 {name=MC21 l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 1470 0 1 {name=l_MC21_0 lab=X21}
C {lab_pin.sym} 1430 1500 0 0 {name=l_MC21_1 lab=Q_P}
C {lab_pin.sym} 1470 1530 0 1 {name=l_MC21_2 lab=X21}
C {lab_pin.sym} 1470 1500 0 1 {name=l_MC21_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MG22 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l_MG22_0 lab=G22}
C {lab_pin.sym} 1680 1300 0 0 {name=l_MG22_1 lab=PPF2_N}
C {lab_pin.sym} 1720 1330 0 1 {name=l_MG22_2 lab=VSS}
C {lab_pin.sym} 1720 1300 0 1 {name=l_MG22_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1500 0 0 {name=MC22 l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l_MC22_0 lab=X22}
C {lab_pin.sym} 1680 1500 0 0 {name=l_MC22_1 lab=Q_P}
C {lab_pin.sym} 1720 1530 0 1 {name=l_MC22_2 lab=X22}
C {lab_pin.sym} 1720 1500 0 1 {name=l_MC22_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=MG30 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l_MG30_0 lab=G30}
C {lab_pin.sym} 2180 1300 0 0 {name=l_MG30_1 lab=PPF0_N}
C {lab_pin.sym} 2220 1330 0 1 {name=l_MG30_2 lab=VSS}
C {lab_pin.sym} 2220 1300 0 1 {name=l_MG30_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MC30 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l_MC30_0 lab=X30}
C {lab_pin.sym} 2180 1500 0 0 {name=l_MC30_1 lab=I_N}
C {lab_pin.sym} 2220 1530 0 1 {name=l_MC30_2 lab=X30}
C {lab_pin.sym} 2220 1500 0 1 {name=l_MC30_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1300 0 0 {name=MG31 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1270 0 1 {name=l_MG31_0 lab=G31}
C {lab_pin.sym} 2430 1300 0 0 {name=l_MG31_1 lab=PPF1_N}
C {lab_pin.sym} 2470 1330 0 1 {name=l_MG31_2 lab=VSS}
C {lab_pin.sym} 2470 1300 0 1 {name=l_MG31_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1500 0 0 {name=MC31 l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1470 0 1 {name=l_MC31_0 lab=X31}
C {lab_pin.sym} 2430 1500 0 0 {name=l_MC31_1 lab=I_N}
C {lab_pin.sym} 2470 1530 0 1 {name=l_MC31_2 lab=X31}
C {lab_pin.sym} 2470 1500 0 1 {name=l_MC31_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=MG32 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l_MG32_0 lab=G32}
C {lab_pin.sym} 2680 1300 0 0 {name=l_MG32_1 lab=PPF2_N}
C {lab_pin.sym} 2720 1330 0 1 {name=l_MG32_2 lab=VSS}
C {lab_pin.sym} 2720 1300 0 1 {name=l_MG32_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1500 0 0 {name=MC32 l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l_MC32_0 lab=X32}
C {lab_pin.sym} 2680 1500 0 0 {name=l_MC32_1 lab=I_N}
C {lab_pin.sym} 2720 1530 0 1 {name=l_MC32_2 lab=X32}
C {lab_pin.sym} 2720 1500 0 1 {name=l_MC32_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MG40 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1270 0 1 {name=l_MG40_0 lab=G40}
C {lab_pin.sym} 3180 1300 0 0 {name=l_MG40_1 lab=PPF0_N}
C {lab_pin.sym} 3220 1330 0 1 {name=l_MG40_2 lab=VSS}
C {lab_pin.sym} 3220 1300 0 1 {name=l_MG40_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1500 0 0 {name=MC40 l=0.13u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l_MC40_0 lab=X40}
C {lab_pin.sym} 3180 1500 0 0 {name=l_MC40_1 lab=Q_N}
C {lab_pin.sym} 3220 1530 0 1 {name=l_MC40_2 lab=X40}
C {lab_pin.sym} 3220 1500 0 1 {name=l_MC40_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 1300 0 0 {name=MG41 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 1270 0 1 {name=l_MG41_0 lab=G41}
C {lab_pin.sym} 3430 1300 0 0 {name=l_MG41_1 lab=PPF1_N}
C {lab_pin.sym} 3470 1330 0 1 {name=l_MG41_2 lab=VSS}
C {lab_pin.sym} 3470 1300 0 1 {name=l_MG41_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 1500 0 0 {name=MC41 l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 1470 0 1 {name=l_MC41_0 lab=X41}
C {lab_pin.sym} 3430 1500 0 0 {name=l_MC41_1 lab=Q_N}
C {lab_pin.sym} 3470 1530 0 1 {name=l_MC41_2 lab=X41}
C {lab_pin.sym} 3470 1500 0 1 {name=l_MC41_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1300 0 0 {name=MG42 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1270 0 1 {name=l_MG42_0 lab=G42}
C {lab_pin.sym} 3680 1300 0 0 {name=l_MG42_1 lab=PPF2_N}
C {lab_pin.sym} 3720 1330 0 1 {name=l_MG42_2 lab=VSS}
C {lab_pin.sym} 3720 1300 0 1 {name=l_MG42_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1500 0 0 {name=MC42 l=0.13u w=0.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1470 0 1 {name=l_MC42_0 lab=X42}
C {lab_pin.sym} 3680 1500 0 0 {name=l_MC42_1 lab=Q_N}
C {lab_pin.sym} 3720 1530 0 1 {name=l_MC42_2 lab=X42}
C {lab_pin.sym} 3720 1500 0 1 {name=l_MC42_3 lab=VSS}
