v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=I_P dir=inout}
T {I_P} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=I_N dir=inout}
T {I_N} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN_P dir=inout}
T {IN_P} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN_N dir=inout}
T {IN_N} -55 -16 0 0 0.2 0.2 {}
L 4 80 -70 60 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=Q_P dir=inout}
T {Q_P} 55 -76 0 1 0.2 0.2 {}
L 4 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=Q_N dir=inout}
T {Q_N} 55 -56 0 1 0.2 0.2 {}
L 4 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
T {VSS} 55 64 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
