* Made-up rc extraction of the vga in which no capacitor touches vn
.subckt vga IN_P IN_N GAIN0 GAIN1 GAIN2 GAIN3 VBV OUT_P OUT_N VDD VSS
X1 vn VBV VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
R1 vn vn__2 3.5
C1 IN_P VSS 5f
C2 IN_N VSS 5f
C3 vp VSS 10f
C4 vnx VSS 10f
C5 OUT_P VSS 20f
C6 OUT_N VSS 20f
.ends vga
