* Ideal vector modulator standing in for the phase shifter, for the constellation bench test
* I = SIGN_I * GAIN_I * 0.4 dB per TRIM_I step; Q = SIGN_Q * GAIN_Q * (0.7 dB per PPF code,
* -0.9 dB at code 3, 0.3 dB per TRIM_Q step), leading I by 87 degrees at 5 GHz
.subckt phase_shifter IN_P IN_N OUT_P OUT_N VDD VSS IBIAS PPF0 PPF1 PPF2 TRIM_I0 TRIM_I1 TRIM_I2
+ TRIM_Q0 TRIM_Q1 TRIM_Q2 SIGN_I SIGN_Q GAIN_I0 GAIN_I1 GAIN_I2 GAIN_I3 GAIN_Q0 GAIN_Q1 GAIN_Q2 GAIN_Q3
RINP IN_P VSS 1k
RINN IN_N VSS 1k
RIB IBIAS VSS 10k

* decode the control bits
BCODE code VSS V = (V(PPF0) + 2 * V(PPF1) + 4 * V(PPF2)) / V(VDD)
BTI ti VSS V = (V(TRIM_I0) + 2 * V(TRIM_I1) + 4 * V(TRIM_I2)) / V(VDD)
BTQ tq VSS V = (V(TRIM_Q0) + 2 * V(TRIM_Q1) + 4 * V(TRIM_Q2)) / V(VDD)
BGI gi VSS V = (1 - 2 * V(SIGN_I) / V(VDD)) * (V(GAIN_I0) + 2 * V(GAIN_I1) + 4 * V(GAIN_I2) + 8 * V(GAIN_I3)) / V(VDD)
BGQ gq VSS V = (1 - 2 * V(SIGN_Q) / V(VDD)) * (V(GAIN_Q0) + 2 * V(GAIN_Q1) + 4 * V(GAIN_Q2) + 8 * V(GAIN_Q3)) / V(VDD)

* I branch
BI xi VSS V = V(gi) * exp(0.11512925 * 0.4 * (V(ti) - 4)) * V(IN_P, IN_N)

* Q branch, a current into R + jwL of 1 kohm at 87 degrees at 5 GHz
BQ VSS xq I = 1m * V(gq) * exp(0.11512925 * (0.7 * (V(code) - 3) - 0.9 + 0.3 * (V(tq) - 4))) * V(IN_P, IN_N)
RQ xq xl 52.3360
LQ xl VSS 31.787365n

* sum
EI OUT_P mid xi VSS 1
EQ mid OUT_N xq VSS 1
RON OUT_N VSS 1
.ends
