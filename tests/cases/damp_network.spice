* Behavioural DAMP and loads of known gain and phase at every trim setting
* Each trim leg adds R and C in proportion to its weight, in half steps: HALF 1, TRIM0 2,
* TRIM1 4 and TRIM2 9, so that code 4 with HALF low lies two half steps above code 3 with
* HALF high. The B sources hold their node at v(OUT) * (1 - n), which at the operating point
* of 0 V leaves n times the leg's admittance from OUT to VSS and nothing from the bits.
.subckt damp IN_P IN_N TRIM0 TRIM1 TRIM2 HALF VBG VNB OUT_P OUT_N VDD VSS
RIP IN_P VSS 1k
RIN IN_N VSS 1k
RBG VBG VSS 1meg
RNB VNB VSS 1meg
GP VSS OUT_P IN_P IN_N 10m
GN VSS OUT_N IN_N IN_P 10m
RLP OUT_P VSS 500
CLP OUT_P VSS 200f
RLN OUT_N VSS 500
CLN OUT_N VSS 200f
RTP OUT_P YP 3k
CTP OUT_P YP 4f
BTP YP VSS V = v(OUT_P) * (1 - (v(HALF) + 2 * v(TRIM0) + 4 * v(TRIM1) + 9 * v(TRIM2)) / v(VDD))
RTN OUT_N YN 3k
CTN OUT_N YN 4f
BTN YN VSS V = v(OUT_N) * (1 - (v(HALF) + 2 * v(TRIM0) + 4 * v(TRIM1) + 9 * v(TRIM2)) / v(VDD))
.ends

.subckt quadrant_switch IN_P IN_N SIGN SIGN_N OUT_P OUT_N VDD
RP IN_P OUT_P 100
RN IN_N OUT_N 100
.ends

.subckt vga IN_P IN_N GAIN0 GAIN1 GAIN2 GAIN3 VBV OUT_P OUT_N VDD VSS
RIP IN_P VSS 400
CIP IN_P VSS 150f
RIN IN_N VSS 400
CIN IN_N VSS 150f
RBV VBV VSS 1meg
ROP OUT_P VSS 1meg
RON OUT_N VSS 1meg
.ends

.subckt summing_load OUT_P OUT_N VDD VSS
RP VDD OUT_P 150
RN VDD OUT_N 150
.ends

.subckt bias IBIAS VBG VBV VDD VSS
RB IBIAS VSS 1k
RG VBG VSS 10k
RV VBV VSS 10k
.ends
