v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUT_P}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUT_N}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_0 lab=OUT_N}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_1 lab=IN_P}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_2 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_M2_0 lab=OUT_P}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_1 lab=IN_N}
C {lab_pin.sym} 220 30 0 1 {name=l_M2_2 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l_M2_3 lab=VSS}
