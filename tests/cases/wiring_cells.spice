* Made-up rc extraction: an include line, two other cells with the same net names, and a cell with continuation lines
.include header.spice

.subckt before OUT_P OUT_N VSS
C1 OUT_P VSS 100f
C2 OUT_N VSS 100f
.ends before

.SUBCKT Cell OUT_P OUT_N VP vn
+ VBV VDD VSS
* C99 OUT_P VSS 1f
X1 OUT_P__3 VSS cap_cmim w=4.14u l=4.14u
R1 OUT_P OUT_P__3 2.5
C1 OUT_P VSS 2f
C2 OUT_P__3 0 0.5f
C3 out_p__4 VDD__label1 250a
C4 OUT_P__3 OUT_N 1.5f
C5 OUT_N__2 vp 0.25f
C6 OUT_P OUT_P__3 0.1f
C7 OUT_P net_3_4
+ 0.2f
C8 VP__1 OUT_P 0.3e-15
C9 OUT_N VSS 3f
C10 vn VSS 1f
C11 VP VBV 0.4f
C12 VBV VSS 5f
.ENDS Cell

.subckt after OUT_P VSS
C1 OUT_P VSS 7f
.ends after
