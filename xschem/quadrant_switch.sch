v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIGN low turns on the straight pair M1 and M2, SIGN high the crossed pair M3 and M4.} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SIGN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUT_P}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=OUT_N}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_0 lab=OUT_P}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_1 lab=SIGN}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_2 lab=IN_P}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=4u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_M2_0 lab=OUT_N}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_1 lab=SIGN}
C {lab_pin.sym} 220 -30 0 1 {name=l_M2_2 lab=IN_N}
C {lab_pin.sym} 220 0 0 1 {name=l_M2_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=4u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_M3_0 lab=OUT_N}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_1 lab=SIGN_N}
C {lab_pin.sym} 420 -30 0 1 {name=l_M3_2 lab=IN_P}
C {lab_pin.sym} 420 0 0 1 {name=l_M3_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=4u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l_M4_0 lab=OUT_P}
C {lab_pin.sym} 580 0 0 0 {name=l_M4_1 lab=SIGN_N}
C {lab_pin.sym} 620 -30 0 1 {name=l_M4_2 lab=IN_N}
C {lab_pin.sym} 620 0 0 1 {name=l_M4_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l_M5_0 lab=SIGN_N}
C {lab_pin.sym} -20 300 0 0 {name=l_M5_1 lab=SIGN}
C {lab_pin.sym} 20 270 0 1 {name=l_M5_2 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l_M5_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_M6_0 lab=SIGN_N}
C {lab_pin.sym} -20 500 0 0 {name=l_M6_1 lab=SIGN}
C {lab_pin.sym} 20 530 0 1 {name=l_M6_2 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l_M6_3 lab=VSS}
