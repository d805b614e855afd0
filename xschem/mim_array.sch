v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four capacitors of four cmim units each in the 4 x 4 common-centroid map of the PPF, rows BDCA ACDB CABD DBAC from the top, with C1 to C4 as A to D.} -400 -560 0 0 0.3 0.3 {}
T {The bank is drawn with the outputs on the bottom plates. The twenty units of the dummy ring have both plates on VSS.} -400 -530 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=I_P}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=I_N}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=Q_P}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=Q_N}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=IN_P}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=IN_N}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_C1_0 lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l_C1_1 lab=I_P}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_C2_0 lab=IN_P}
C {lab_pin.sym} 200 30 0 0 {name=l_C2_1 lab=Q_P}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l_C3_0 lab=VSS}
C {lab_pin.sym} 400 30 0 0 {name=l_C3_1 lab=I_N}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=4.14u l=4.14u m=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l_C4_0 lab=IN_N}
C {lab_pin.sym} 600 30 0 0 {name=l_C4_1 lab=Q_N}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CD model=cap_cmim w=4.14u l=4.14u m=20 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l_CD_0 lab=VSS}
C {lab_pin.sym} 800 30 0 0 {name=l_CD_1 lab=VSS}
