v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One rppd resistor of four legs, drawn as a symmetric quad. The dummy legs at the row ends are tied to the ring and are not in the schematic.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=B}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=6.7u model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 0 -30 0 0 {name=l_R1_0 lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l_R1_1 lab=B}
