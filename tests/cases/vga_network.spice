* vga and summing_load replaced by networks of known gain and impedance
* 0.5 mS from the input to the outputs per code step, with a tenth of a step at code 0, while
* VBV stands above 0.3 V, 20 uS across the outputs per code step, 1k and 200 fF across the
* outputs, and 150 ohm per side in the load
.subckt vga IN_P IN_N GAIN0 GAIN1 GAIN2 GAIN3 VBV OUT_P OUT_N VDD VSS
RIP IN_P VSS 10k
RIN IN_N VSS 10k
RD OUT_P OUT_N 1k
CD OUT_P OUT_N 200f
BG OUT_N OUT_P I = 5e-4 * v(IN_P, IN_N) * u(v(VBV) - 0.3)
+ * (0.1 + (v(GAIN0) + 2 * v(GAIN1) + 4 * v(GAIN2) + 8 * v(GAIN3)) / v(VDD))
BY OUT_P OUT_N I = 2e-5 * v(OUT_P, OUT_N) * (v(GAIN0) + 2 * v(GAIN1) + 4 * v(GAIN2) + 8 * v(GAIN3)) / v(VDD)
.ends

.subckt summing_load OUT_P OUT_N VDD VSS
RLP VDD OUT_P 150
RLN VDD OUT_N 150
.ends
