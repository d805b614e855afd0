v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each side is four rppd legs of about 600 ohm in parallel, about 149 ohm.} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=OUT_P}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=OUT_N}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 -30 0 0 {name=l_R1_0 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l_R1_1 lab=OUT_P}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=1u l=2.05u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 -30 0 0 {name=l_R2_0 lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l_R2_1 lab=OUT_N}
