v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four capacitors of four cmim units each in the 4 x 4 common-centroid map of the PPF, rows BDCA ACDB CABD DBAC from the top, with C1 to C4 as A to D.} -400 -560 0 0 0.3 0.3 {}
T {The twenty units of the dummy ring have both plates on VSS. A and C have their bottom plates on VSS, as C1 and C3 in the PPF.} -400 -530 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=TOP_A}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=TOP_B}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=TOP_C}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=TOP_D}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=BOT_B}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=BOT_D}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_C1_0 lab=TOP_A}
C {lab_pin.sym} 0 30 0 0 {name=l_C1_1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_C2_0 lab=TOP_B}
C {lab_pin.sym} 200 30 0 0 {name=l_C2_1 lab=BOT_B}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l_C3_0 lab=TOP_C}
C {lab_pin.sym} 400 30 0 0 {name=l_C3_1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l_C4_0 lab=TOP_D}
C {lab_pin.sym} 600 30 0 0 {name=l_C4_1 lab=BOT_D}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CD model=cap_cmim w=4.14u l=4.14u m=20 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l_CD_0 lab=VSS}
C {lab_pin.sym} 800 30 0 0 {name=l_CD_1 lab=VSS}
