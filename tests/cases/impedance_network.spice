* phase_shifter replaced by a network of known output impedance
.subckt phase_shifter IN_P IN_N OUT_P OUT_N VDD VSS IBIAS PPF0 PPF1 PPF2 TRIM_I0 TRIM_I1 TRIM_I2 TRIM_Q0 TRIM_Q1
+ TRIM_Q2 SIGN_I SIGN_Q GAIN_I0 GAIN_I1 GAIN_I2 GAIN_I3 GAIN_Q0 GAIN_Q1 GAIN_Q2 GAIN_Q3
RIP IN_P VSS 1k
RIN IN_N VSS 1k
RB IBIAS VSS 10k
RLP VDD OUT_P 150
RLN VDD OUT_N 150
CL OUT_P OUT_N 100f

* 10 uS across the outputs per GAIN_I step and 20 uS per GAIN_Q step
BG OUT_P OUT_N I = v(OUT_P, OUT_N) * 1e-5 / v(VDD) * (v(GAIN_I0) + 2 * v(GAIN_I1) + 4 * v(GAIN_I2) + 8 * v(GAIN_I3)
+ + 2 * (v(GAIN_Q0) + 2 * v(GAIN_Q1) + 4 * v(GAIN_Q2) + 8 * v(GAIN_Q3)))
.ends
