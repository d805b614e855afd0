v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS sinks 50 uA. Each 4u/1u NMOS unit and each 16u/1u PMOS unit carries 25 uA.} -400 -520 0 0 0.3 0.3 {}
T {VBV is the replica of one side of a VGA unit at 75 uA, with M9 in place of its switch, so that M5 sees the drain voltage of the unit's input device.} -400 -490 0 0 0.3 0.3 {}
T {VBG is the DAMP input bias, a replica of one sixth of the input pair above one twelfth of the tail, at 125 uA.} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -300 -400 0 0 {name=p2 lab=VBG}
C {opin.sym} -300 -370 0 0 {name=p3 lab=VBV}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_0 lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_1 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_2 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_M2_0 lab=PB}
C {lab_pin.sym} 180 200 0 0 {name=l_M2_1 lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l_M2_2 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_M2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=1u w=16u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_M3_0 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l_M3_1 lab=PB}
C {lab_pin.sym} 220 -30 0 1 {name=l_M3_2 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l_M3_3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=1u w=16u ng=2 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_M4_0 lab=VBV}
C {lab_pin.sym} 380 0 0 0 {name=l_M4_1 lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l_M4_2 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l_M4_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_M5_0 lab=NV}
C {lab_pin.sym} 380 200 0 0 {name=l_M5_1 lab=VBV}
C {lab_pin.sym} 420 230 0 1 {name=l_M5_2 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l_M5_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=1u w=16u ng=2 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l_M6_0 lab=VBG}
C {lab_pin.sym} 580 0 0 0 {name=l_M6_1 lab=PB}
C {lab_pin.sym} 620 -30 0 1 {name=l_M6_2 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l_M6_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l_M7_0 lab=VBG}
C {lab_pin.sym} 580 200 0 0 {name=l_M7_1 lab=VBG}
C {lab_pin.sym} 620 230 0 1 {name=l_M7_2 lab=NS}
C {lab_pin.sym} 620 200 0 1 {name=l_M7_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M8 l=1u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_M8_0 lab=NS}
C {lab_pin.sym} 580 400 0 0 {name=l_M8_1 lab=IBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l_M8_2 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l_M8_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l_M9_0 lab=VBV}
C {lab_pin.sym} 380 400 0 0 {name=l_M9_1 lab=VDD}
C {lab_pin.sym} 420 430 0 1 {name=l_M9_2 lab=NV}
C {lab_pin.sym} 420 400 0 1 {name=l_M9_3 lab=VSS}
