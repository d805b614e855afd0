v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIGN low turns on the straight pair M1 and M2, SIGN_N low the crossed pair M3 and M4. The inverter that makes SIGN_N is drawn in the block, so that one switch's gates can be swapped alone.} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SIGN}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=SIGN_N}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUT_P}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=OUT_N}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_0 lab=OUT_P}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_1 lab=SIGN}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_2 lab=IN_P}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_M2_0 lab=OUT_N}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_1 lab=SIGN}
C {lab_pin.sym} 220 -30 0 1 {name=l_M2_2 lab=IN_N}
C {lab_pin.sym} 220 0 0 1 {name=l_M2_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_M3_0 lab=OUT_N}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_1 lab=SIGN_N}
C {lab_pin.sym} 420 -30 0 1 {name=l_M3_2 lab=IN_P}
C {lab_pin.sym} 420 0 0 1 {name=l_M3_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l_M4_0 lab=OUT_P}
C {lab_pin.sym} 580 0 0 0 {name=l_M4_1 lab=SIGN_N}
C {lab_pin.sym} 620 -30 0 1 {name=l_M4_2 lab=IN_N}
C {lab_pin.sym} 620 0 0 1 {name=l_M4_3 lab=VDD}
