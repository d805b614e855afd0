v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IN_P dir=in}
T {IN_P} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN_N dir=in}
T {IN_N} -55 -36 0 0 0.2 0.2 {}
L 4 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUT_P dir=inout}
T {OUT_P} 55 -56 0 1 0.2 0.2 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT_N dir=inout}
T {OUT_N} 55 -36 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=TAIL_A dir=inout}
T {TAIL_A} 55 -16 0 1 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=TAIL_B dir=inout}
T {TAIL_B} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {VSS} 55 24 0 1 0.2 0.2 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
