v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Units x1 to x15 are weighted 1, 2, 4 and 8 by bit. Unit x16 is off, with both switch pairs held low, and stays for its load and its place in the array.} -400 -560 0 0 0.3 0.3 {}
T {The inputs are AC-coupled through C1 and C2 and biased from VBV, the bias cell's replica of one unit, through R1 and R2.} -400 -530 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=GAIN0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=GAIN1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=GAIN2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=GAIN3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VBV}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=OUT_P}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=OUT_N}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l_C1_0 lab=VP}
C {lab_pin.sym} 0 -270 0 0 {name=l_C1_1 lab=IN_P}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l_C2_0 lab=VN}
C {lab_pin.sym} 200 -270 0 0 {name=l_C2_1 lab=IN_N}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=R1 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l_R1_0 lab=VBV}
C {lab_pin.sym} 400 -270 0 0 {name=l_R1_1 lab=VP}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=R2 w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l_R2_0 lab=VBV}
C {lab_pin.sym} 600 -270 0 0 {name=l_R2_1 lab=VN}
C {vga_unit.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l_x1_0 lab=VP}
C {lab_pin.sym} -80 -20 0 0 {name=l_x1_1 lab=VN}
C {lab_pin.sym} -80 0 0 0 {name=l_x1_2 lab=VBV}
C {lab_pin.sym} -80 20 0 0 {name=l_x1_3 lab=B0}
C {lab_pin.sym} -80 40 0 0 {name=l_x1_4 lab=B0_N}
C {lab_pin.sym} 80 -40 0 1 {name=l_x1_5 lab=OUT_P}
C {lab_pin.sym} 80 -20 0 1 {name=l_x1_6 lab=OUT_N}
C {lab_pin.sym} 80 0 0 1 {name=l_x1_7 lab=VSS}
C {vga_unit.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 220 -40 0 0 {name=l_x2_0 lab=VP}
C {lab_pin.sym} 220 -20 0 0 {name=l_x2_1 lab=VN}
C {lab_pin.sym} 220 0 0 0 {name=l_x2_2 lab=VBV}
C {lab_pin.sym} 220 20 0 0 {name=l_x2_3 lab=B1}
C {lab_pin.sym} 220 40 0 0 {name=l_x2_4 lab=B1_N}
C {lab_pin.sym} 380 -40 0 1 {name=l_x2_5 lab=OUT_P}
C {lab_pin.sym} 380 -20 0 1 {name=l_x2_6 lab=OUT_N}
C {lab_pin.sym} 380 0 0 1 {name=l_x2_7 lab=VSS}
C {vga_unit.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 520 -40 0 0 {name=l_x3_0 lab=VP}
C {lab_pin.sym} 520 -20 0 0 {name=l_x3_1 lab=VN}
C {lab_pin.sym} 520 0 0 0 {name=l_x3_2 lab=VBV}
C {lab_pin.sym} 520 20 0 0 {name=l_x3_3 lab=B1}
C {lab_pin.sym} 520 40 0 0 {name=l_x3_4 lab=B1_N}
C {lab_pin.sym} 680 -40 0 1 {name=l_x3_5 lab=OUT_P}
C {lab_pin.sym} 680 -20 0 1 {name=l_x3_6 lab=OUT_N}
C {lab_pin.sym} 680 0 0 1 {name=l_x3_7 lab=VSS}
C {vga_unit.sym} 900 0 0 0 {name=x4}
C {lab_pin.sym} 820 -40 0 0 {name=l_x4_0 lab=VP}
C {lab_pin.sym} 820 -20 0 0 {name=l_x4_1 lab=VN}
C {lab_pin.sym} 820 0 0 0 {name=l_x4_2 lab=VBV}
C {lab_pin.sym} 820 20 0 0 {name=l_x4_3 lab=B2}
C {lab_pin.sym} 820 40 0 0 {name=l_x4_4 lab=B2_N}
C {lab_pin.sym} 980 -40 0 1 {name=l_x4_5 lab=OUT_P}
C {lab_pin.sym} 980 -20 0 1 {name=l_x4_6 lab=OUT_N}
C {lab_pin.sym} 980 0 0 1 {name=l_x4_7 lab=VSS}
C {vga_unit.sym} 0 300 0 0 {name=x5}
C {lab_pin.sym} -80 260 0 0 {name=l_x5_0 lab=VP}
C {lab_pin.sym} -80 280 0 0 {name=l_x5_1 lab=VN}
C {lab_pin.sym} -80 300 0 0 {name=l_x5_2 lab=VBV}
C {lab_pin.sym} -80 320 0 0 {name=l_x5_3 lab=B2}
C {lab_pin.sym} -80 340 0 0 {name=l_x5_4 lab=B2_N}
C {lab_pin.sym} 80 260 0 1 {name=l_x5_5 lab=OUT_P}
C {lab_pin.sym} 80 280 0 1 {name=l_x5_6 lab=OUT_N}
C {lab_pin.sym} 80 300 0 1 {name=l_x5_7 lab=VSS}
C {vga_unit.sym} 300 300 0 0 {name=x6}
C {lab_pin.sym} 220 260 0 0 {name=l_x6_0 lab=VP}
C {lab_pin.sym} 220 280 0 0 {name=l_x6_1 lab=VN}
C {lab_pin.sym} 220 300 0 0 {name=l_x6_2 lab=VBV}
C {lab_pin.sym} 220 320 0 0 {name=l_x6_3 lab=B2}
C {lab_pin.sym} 220 340 0 0 {name=l_x6_4 lab=B2_N}
C {lab_pin.sym} 380 260 0 1 {name=l_x6_5 lab=OUT_P}
C {lab_pin.sym} 380 280 0 1 {name=l_x6_6 lab=OUT_N}
C {lab_pin.sym} 380 300 0 1 {name=l_x6_7 lab=VSS}
C {vga_unit.sym} 600 300 0 0 {name=x7}
C {lab_pin.sym} 520 260 0 0 {name=l_x7_0 lab=VP}
C {lab_pin.sym} 520 280 0 0 {name=l_x7_1 lab=VN}
C {lab_pin.sym} 520 300 0 0 {name=l_x7_2 lab=VBV}
C {lab_pin.sym} 520 320 0 0 {name=l_x7_3 lab=B2}
C {lab_pin.sym} 520 340 0 0 {name=l_x7_4 lab=B2_N}
C {lab_pin.sym} 680 260 0 1 {name=l_x7_5 lab=OUT_P}
C {lab_pin.sym} 680 280 0 1 {name=l_x7_6 lab=OUT_N}
C {lab_pin.sym} 680 300 0 1 {name=l_x7_7 lab=VSS}
C {vga_unit.sym} 900 300 0 0 {name=x8}
C {lab_pin.sym} 820 260 0 0 {name=l_x8_0 lab=VP}
C {lab_pin.sym} 820 280 0 0 {name=l_x8_1 lab=VN}
C {lab_pin.sym} 820 300 0 0 {name=l_x8_2 lab=VBV}
C {lab_pin.sym} 820 320 0 0 {name=l_x8_3 lab=B3}
C {lab_pin.sym} 820 340 0 0 {name=l_x8_4 lab=B3_N}
C {lab_pin.sym} 980 260 0 1 {name=l_x8_5 lab=OUT_P}
C {lab_pin.sym} 980 280 0 1 {name=l_x8_6 lab=OUT_N}
C {lab_pin.sym} 980 300 0 1 {name=l_x8_7 lab=VSS}
C {vga_unit.sym} 0 600 0 0 {name=x9}
C {lab_pin.sym} -80 560 0 0 {name=l_x9_0 lab=VP}
C {lab_pin.sym} -80 580 0 0 {name=l_x9_1 lab=VN}
C {lab_pin.sym} -80 600 0 0 {name=l_x9_2 lab=VBV}
C {lab_pin.sym} -80 620 0 0 {name=l_x9_3 lab=B3}
C {lab_pin.sym} -80 640 0 0 {name=l_x9_4 lab=B3_N}
C {lab_pin.sym} 80 560 0 1 {name=l_x9_5 lab=OUT_P}
C {lab_pin.sym} 80 580 0 1 {name=l_x9_6 lab=OUT_N}
C {lab_pin.sym} 80 600 0 1 {name=l_x9_7 lab=VSS}
C {vga_unit.sym} 300 600 0 0 {name=x10}
C {lab_pin.sym} 220 560 0 0 {name=l_x10_0 lab=VP}
C {lab_pin.sym} 220 580 0 0 {name=l_x10_1 lab=VN}
C {lab_pin.sym} 220 600 0 0 {name=l_x10_2 lab=VBV}
C {lab_pin.sym} 220 620 0 0 {name=l_x10_3 lab=B3}
C {lab_pin.sym} 220 640 0 0 {name=l_x10_4 lab=B3_N}
C {lab_pin.sym} 380 560 0 1 {name=l_x10_5 lab=OUT_P}
C {lab_pin.sym} 380 580 0 1 {name=l_x10_6 lab=OUT_N}
C {lab_pin.sym} 380 600 0 1 {name=l_x10_7 lab=VSS}
C {vga_unit.sym} 600 600 0 0 {name=x11}
C {lab_pin.sym} 520 560 0 0 {name=l_x11_0 lab=VP}
C {lab_pin.sym} 520 580 0 0 {name=l_x11_1 lab=VN}
C {lab_pin.sym} 520 600 0 0 {name=l_x11_2 lab=VBV}
C {lab_pin.sym} 520 620 0 0 {name=l_x11_3 lab=B3}
C {lab_pin.sym} 520 640 0 0 {name=l_x11_4 lab=B3_N}
C {lab_pin.sym} 680 560 0 1 {name=l_x11_5 lab=OUT_P}
C {lab_pin.sym} 680 580 0 1 {name=l_x11_6 lab=OUT_N}
C {lab_pin.sym} 680 600 0 1 {name=l_x11_7 lab=VSS}
C {vga_unit.sym} 900 600 0 0 {name=x12}
C {lab_pin.sym} 820 560 0 0 {name=l_x12_0 lab=VP}
C {lab_pin.sym} 820 580 0 0 {name=l_x12_1 lab=VN}
C {lab_pin.sym} 820 600 0 0 {name=l_x12_2 lab=VBV}
C {lab_pin.sym} 820 620 0 0 {name=l_x12_3 lab=B3}
C {lab_pin.sym} 820 640 0 0 {name=l_x12_4 lab=B3_N}
C {lab_pin.sym} 980 560 0 1 {name=l_x12_5 lab=OUT_P}
C {lab_pin.sym} 980 580 0 1 {name=l_x12_6 lab=OUT_N}
C {lab_pin.sym} 980 600 0 1 {name=l_x12_7 lab=VSS}
C {vga_unit.sym} 0 900 0 0 {name=x13}
C {lab_pin.sym} -80 860 0 0 {name=l_x13_0 lab=VP}
C {lab_pin.sym} -80 880 0 0 {name=l_x13_1 lab=VN}
C {lab_pin.sym} -80 900 0 0 {name=l_x13_2 lab=VBV}
C {lab_pin.sym} -80 920 0 0 {name=l_x13_3 lab=B3}
C {lab_pin.sym} -80 940 0 0 {name=l_x13_4 lab=B3_N}
C {lab_pin.sym} 80 860 0 1 {name=l_x13_5 lab=OUT_P}
C {lab_pin.sym} 80 880 0 1 {name=l_x13_6 lab=OUT_N}
C {lab_pin.sym} 80 900 0 1 {name=l_x13_7 lab=VSS}
C {vga_unit.sym} 300 900 0 0 {name=x14}
C {lab_pin.sym} 220 860 0 0 {name=l_x14_0 lab=VP}
C {lab_pin.sym} 220 880 0 0 {name=l_x14_1 lab=VN}
C {lab_pin.sym} 220 900 0 0 {name=l_x14_2 lab=VBV}
C {lab_pin.sym} 220 920 0 0 {name=l_x14_3 lab=B3}
C {lab_pin.sym} 220 940 0 0 {name=l_x14_4 lab=B3_N}
C {lab_pin.sym} 380 860 0 1 {name=l_x14_5 lab=OUT_P}
C {lab_pin.sym} 380 880 0 1 {name=l_x14_6 lab=OUT_N}
C {lab_pin.sym} 380 900 0 1 {name=l_x14_7 lab=VSS}
C {vga_unit.sym} 600 900 0 0 {name=x15}
C {lab_pin.sym} 520 860 0 0 {name=l_x15_0 lab=VP}
C {lab_pin.sym} 520 880 0 0 {name=l_x15_1 lab=VN}
C {lab_pin.sym} 520 900 0 0 {name=l_x15_2 lab=VBV}
C {lab_pin.sym} 520 920 0 0 {name=l_x15_3 lab=B3}
C {lab_pin.sym} 520 940 0 0 {name=l_x15_4 lab=B3_N}
C {lab_pin.sym} 680 860 0 1 {name=l_x15_5 lab=OUT_P}
C {lab_pin.sym} 680 880 0 1 {name=l_x15_6 lab=OUT_N}
C {lab_pin.sym} 680 900 0 1 {name=l_x15_7 lab=VSS}
C {vga_unit.sym} 900 900 0 0 {name=x16}
C {lab_pin.sym} 820 860 0 0 {name=l_x16_0 lab=VP}
C {lab_pin.sym} 820 880 0 0 {name=l_x16_1 lab=VN}
C {lab_pin.sym} 820 900 0 0 {name=l_x16_2 lab=VBV}
C {lab_pin.sym} 820 920 0 0 {name=l_x16_3 lab=VSS}
C {lab_pin.sym} 820 940 0 0 {name=l_x16_4 lab=VSS}
C {lab_pin.sym} 980 860 0 1 {name=l_x16_5 lab=OUT_P}
C {lab_pin.sym} 980 880 0 1 {name=l_x16_6 lab=OUT_N}
C {lab_pin.sym} 980 900 0 1 {name=l_x16_7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MI0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l_MI0P_0 lab=B0_N}
C {lab_pin.sym} 1380 0 0 0 {name=l_MI0P_1 lab=GAIN0}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MI0P_2 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l_MI0P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l_MI0N_0 lab=B0_N}
C {lab_pin.sym} 1380 200 0 0 {name=l_MI0N_1 lab=GAIN0}
C {lab_pin.sym} 1420 230 0 1 {name=l_MI0N_2 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l_MI0N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MJ0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l_MJ0P_0 lab=B0}
C {lab_pin.sym} 1380 500 0 0 {name=l_MJ0P_1 lab=B0_N}
C {lab_pin.sym} 1420 470 0 1 {name=l_MJ0P_2 lab=VDD}
C {lab_pin.sym} 1420 500 0 1 {name=l_MJ0P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MJ0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l_MJ0N_0 lab=B0}
C {lab_pin.sym} 1380 700 0 0 {name=l_MJ0N_1 lab=B0_N}
C {lab_pin.sym} 1420 730 0 1 {name=l_MJ0N_2 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l_MJ0N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_MI1P_0 lab=B1_N}
C {lab_pin.sym} 1580 0 0 0 {name=l_MI1P_1 lab=GAIN1}
C {lab_pin.sym} 1620 -30 0 1 {name=l_MI1P_2 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l_MI1P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l_MI1N_0 lab=B1_N}
C {lab_pin.sym} 1580 200 0 0 {name=l_MI1N_1 lab=GAIN1}
C {lab_pin.sym} 1620 230 0 1 {name=l_MI1N_2 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l_MI1N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MJ1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l_MJ1P_0 lab=B1}
C {lab_pin.sym} 1580 500 0 0 {name=l_MJ1P_1 lab=B1_N}
C {lab_pin.sym} 1620 470 0 1 {name=l_MJ1P_2 lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l_MJ1P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MJ1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l_MJ1N_0 lab=B1}
C {lab_pin.sym} 1580 700 0 0 {name=l_MJ1N_1 lab=B1_N}
C {lab_pin.sym} 1620 730 0 1 {name=l_MJ1N_2 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l_MJ1N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l_MI2P_0 lab=B2_N}
C {lab_pin.sym} 1780 0 0 0 {name=l_MI2P_1 lab=GAIN2}
C {lab_pin.sym} 1820 -30 0 1 {name=l_MI2P_2 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l_MI2P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l_MI2N_0 lab=B2_N}
C {lab_pin.sym} 1780 200 0 0 {name=l_MI2N_1 lab=GAIN2}
C {lab_pin.sym} 1820 230 0 1 {name=l_MI2N_2 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l_MI2N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MJ2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l_MJ2P_0 lab=B2}
C {lab_pin.sym} 1780 500 0 0 {name=l_MJ2P_1 lab=B2_N}
C {lab_pin.sym} 1820 470 0 1 {name=l_MJ2P_2 lab=VDD}
C {lab_pin.sym} 1820 500 0 1 {name=l_MJ2P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MJ2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l_MJ2N_0 lab=B2}
C {lab_pin.sym} 1780 700 0 0 {name=l_MJ2N_1 lab=B2_N}
C {lab_pin.sym} 1820 730 0 1 {name=l_MJ2N_2 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l_MJ2N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_MI3P_0 lab=B3_N}
C {lab_pin.sym} 1980 0 0 0 {name=l_MI3P_1 lab=GAIN3}
C {lab_pin.sym} 2020 -30 0 1 {name=l_MI3P_2 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l_MI3P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l_MI3N_0 lab=B3_N}
C {lab_pin.sym} 1980 200 0 0 {name=l_MI3N_1 lab=GAIN3}
C {lab_pin.sym} 2020 230 0 1 {name=l_MI3N_2 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l_MI3N_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MJ3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l_MJ3P_0 lab=B3}
C {lab_pin.sym} 1980 500 0 0 {name=l_MJ3P_1 lab=B3_N}
C {lab_pin.sym} 2020 470 0 1 {name=l_MJ3P_2 lab=VDD}
C {lab_pin.sym} 2020 500 0 1 {name=l_MJ3P_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MJ3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l_MJ3N_0 lab=B3}
C {lab_pin.sym} 1980 700 0 0 {name=l_MJ3N_1 lab=B3_N}
C {lab_pin.sym} 2020 730 0 1 {name=l_MJ3N_2 lab=VSS}
C {lab_pin.sym} 2020 700 0 1 {name=l_MJ3N_3 lab=VSS}
T {The layout's dummy units around the 2 x 8 array have every terminal on VSS, so LVS drops them and they are not drawn here.} -400 1150 0 0 0.3 0.3 {}
