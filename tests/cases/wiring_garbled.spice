* Made-up rc extraction of the vga with a garbled capacitor value on line 8
.subckt vga IN_P IN_N GAIN0 GAIN1 GAIN2 GAIN3 VBV OUT_P OUT_N VDD VSS
C1 IN_P VSS 5f
C2 IN_N VSS 5f
C3 vp VSS 10f
C4 vn VSS 10f
C5 OUT_P VSS 20f
C6 OUT_P__2 VSS 1.2.3f
C7 OUT_N VSS 20f
.ends vga
