v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VB}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=B}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=B_N}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=OUT_P}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=OUT_N}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_0 lab=MAIN_P}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_1 lab=IN_P}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_2 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_M2_0 lab=MAIN_N}
C {lab_pin.sym} 180 200 0 0 {name=l_M2_1 lab=IN_N}
C {lab_pin.sym} 220 230 0 1 {name=l_M2_2 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_M2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M3_0 lab=OUT_N}
C {lab_pin.sym} -20 0 0 0 {name=l_M3_1 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l_M3_2 lab=MAIN_P}
C {lab_pin.sym} 20 0 0 1 {name=l_M3_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_M4_0 lab=OUT_P}
C {lab_pin.sym} 180 0 0 0 {name=l_M4_1 lab=B}
C {lab_pin.sym} 220 30 0 1 {name=l_M4_2 lab=MAIN_N}
C {lab_pin.sym} 220 0 0 1 {name=l_M4_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l_M5_0 lab=DUMMY_P}
C {lab_pin.sym} 480 200 0 0 {name=l_M5_1 lab=VB}
C {lab_pin.sym} 520 230 0 1 {name=l_M5_2 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l_M5_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l_M6_0 lab=DUMMY_N}
C {lab_pin.sym} 680 200 0 0 {name=l_M6_1 lab=VB}
C {lab_pin.sym} 720 230 0 1 {name=l_M6_2 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l_M6_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l_M7_0 lab=OUT_N}
C {lab_pin.sym} 480 0 0 0 {name=l_M7_1 lab=B_N}
C {lab_pin.sym} 520 30 0 1 {name=l_M7_2 lab=DUMMY_P}
C {lab_pin.sym} 520 0 0 1 {name=l_M7_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l_M8_0 lab=OUT_P}
C {lab_pin.sym} 680 0 0 0 {name=l_M8_1 lab=B_N}
C {lab_pin.sym} 720 30 0 1 {name=l_M8_2 lab=DUMMY_N}
C {lab_pin.sym} 720 0 0 1 {name=l_M8_3 lab=VSS}
