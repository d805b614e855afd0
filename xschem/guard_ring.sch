v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {opin.sym} -400 -370 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_M1_0 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l_M1_1 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l_M1_2 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l_M1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_M2_0 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l_M2_1 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l_M2_2 lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l_M2_3 lab=VDD}
