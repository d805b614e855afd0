* vga_unit replaced by a network of known output admittance
* 5 uS and 2.5 fF across the outputs, and 1 uS more while B is high
.subckt vga_unit IN_P IN_N VB B B_N OUT_P OUT_N VSS
RD OUT_P OUT_N 200k
CD OUT_P OUT_N 2.5f
BG OUT_P OUT_N I = V(OUT_P, OUT_N) * (V(B) > 0.5 ? 1u : 0)
RIN IN_P VSS 1meg
RIN2 IN_N VSS 1meg
RBN B_N VSS 1meg
.ends
