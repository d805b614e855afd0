* quadrant_switch, vga and summing_load replaced by networks of known transfer
* The straight path is 100 ohm per side, the crossed path 120 ohm in parallel with 40 fF per
* side, each behind a gate of 1 mohm while its gate input is low and 1 Tohm while it is at VDD.
* The VGA input is 300 ohm in parallel with 100 fF per side.
* The gates are conductances in B sources, because ngspice-45 holds an S switch off in the
* operating point whatever its control voltage.

.subckt quadrant_switch IN_P IN_N SIGN SIGN_N OUT_P OUT_N VDD
B1 IN_P XP I = v(IN_P, XP) * (1e3 * v(VDD, SIGN) / v(VDD) + 1e-12)
R1 XP OUT_P 100
B2 IN_N XN I = v(IN_N, XN) * (1e3 * v(VDD, SIGN) / v(VDD) + 1e-12)
R2 XN OUT_N 100
B3 IN_P YP I = v(IN_P, YP) * (1e3 * v(VDD, SIGN_N) / v(VDD) + 1e-12)
R3 YP OUT_N 120
C3 YP OUT_N 40f
B4 IN_N YN I = v(IN_N, YN) * (1e3 * v(VDD, SIGN_N) / v(VDD) + 1e-12)
R4 YN OUT_P 120
C4 YN OUT_P 40f
.ends

.subckt vga IN_P IN_N GAIN0 GAIN1 GAIN2 GAIN3 VBV OUT_P OUT_N VDD VSS
RIP IN_P VSS 300
CIP IN_P VSS 100f
RIN IN_N VSS 300
CIN IN_N VSS 100f
GOP OUT_P VSS IN_P VSS 1m
GON OUT_N VSS IN_N VSS 1m
.ends

.subckt summing_load OUT_P OUT_N VDD VSS
RLP VDD OUT_P 150
RLN VDD OUT_N 150
.ends
