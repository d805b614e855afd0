v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -230 80 -230 {}
L 4 -80 230 80 230 {}
L 4 -80 -230 -80 230 {}
L 4 80 -230 80 230 {}
L 4 -100 -210 -80 -210 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=IN_P dir=in}
T {IN_P} -75 -216 0 0 0.2 0.2 {}
L 4 -100 -190 -80 -190 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=IN_N dir=in}
T {IN_N} -75 -196 0 0 0.2 0.2 {}
L 4 100 -210 80 -210 {}
B 5 97.5 -212.5 102.5 -207.5 {name=OUT_P dir=out}
T {OUT_P} 75 -216 0 1 0.2 0.2 {}
L 4 100 -190 80 -190 {}
B 5 97.5 -192.5 102.5 -187.5 {name=OUT_N dir=out}
T {OUT_N} 75 -196 0 1 0.2 0.2 {}
L 4 100 -170 80 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=VDD dir=inout}
T {VDD} 75 -176 0 1 0.2 0.2 {}
L 4 100 -150 80 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=VSS dir=inout}
T {VSS} 75 -156 0 1 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=IBIAS dir=in}
T {IBIAS} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=PPF0 dir=in}
T {PPF0} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=PPF1 dir=in}
T {PPF1} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=PPF2 dir=in}
T {PPF2} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TRIM_I0 dir=in}
T {TRIM_I0} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TRIM_I1 dir=in}
T {TRIM_I1} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TRIM_I2 dir=in}
T {TRIM_I2} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM_Q0 dir=in}
T {TRIM_Q0} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM_Q1 dir=in}
T {TRIM_Q1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM_Q2 dir=in}
T {TRIM_Q2} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SIGN_I dir=in}
T {SIGN_I} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SIGN_Q dir=in}
T {SIGN_Q} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=GAIN_I0 dir=in}
T {GAIN_I0} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=GAIN_I1 dir=in}
T {GAIN_I1} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=GAIN_I2 dir=in}
T {GAIN_I2} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=GAIN_I3 dir=in}
T {GAIN_I3} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=GAIN_Q0 dir=in}
T {GAIN_Q0} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=GAIN_Q1 dir=in}
T {GAIN_Q1} -75 164 0 0 0.2 0.2 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=GAIN_Q2 dir=in}
T {GAIN_Q2} -75 184 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=GAIN_Q3 dir=in}
T {GAIN_Q3} -75 204 0 0 0.2 0.2 {}
T {@symname} -40 235 0 0 0.2 0.2 {}
T {@name} -40 -250 0 0 0.2 0.2 {}
