* Magic rc extraction of the summing_load cell, as written by `signoff run` (build/signoff/phase_shifter/netlists/summing_load.spice)
* summing_load, extracted by Magic
.subckt summing_load OUT_P OUT_N VDD VSS
X0 VDD OUT_P VSS rppd l=2.05u w=1u b=0
X1 VDD OUT_N VSS rppd l=2.05u w=1u b=0
X2 VDD OUT_P VSS rppd l=2.05u w=1u b=0
X3 VDD OUT_N VSS rppd l=2.05u w=1u b=0
X4 VDD OUT_P VSS rppd l=2.05u w=1u b=0
X5 VDD OUT_N VSS rppd l=2.05u w=1u b=0
X6 VDD OUT_N VSS rppd l=2.05u w=1u b=0
X7 VSS VSS VSS rppd l=2.05u w=1u b=0
X8 VSS VSS VSS rppd l=2.05u w=1u b=0
X9 VDD OUT_P VSS rppd l=2.05u w=1u b=0
Cw0 OUT_N OUT_P 2.02761e-15
Cw1 OUT_N VDD 8.061e-17
Cw2 OUT_N VSS 1.61901e-15
Cw3 OUT_N net_12_0 3.811e-17
Cw4 OUT_N net_14_0 3.811e-17
Cw5 OUT_N net_4_0 3.811e-17
Cw6 OUT_N net_6_0 3.811e-17
Cw7 OUT_P VDD 2.1792e-16
Cw8 OUT_P VSS 1.19311e-15
Cw9 OUT_P net_10_0 4.661e-17
Cw10 OUT_P net_12_0 8.51e-18
Cw11 OUT_P net_14_0 8.51e-18
Cw12 OUT_P net_16_0 4.661e-17
Cw13 OUT_P net_2_0 4.661e-17
Cw14 OUT_P net_4_0 8.51e-18
Cw15 OUT_P net_6_0 8.51e-18
Cw16 OUT_P net_8_0 4.661e-17
Cw17 VDD VSS 2.53444e-15
Cw18 VDD net_10_0 4.661e-17
Cw19 VDD net_12_0 4.661e-17
Cw20 VDD net_14_0 4.661e-17
Cw21 VDD net_16_0 4.661e-17
Cw22 VDD net_2_0 4.661e-17
Cw23 VDD net_4_0 4.661e-17
Cw24 VDD net_6_0 4.661e-17
Cw25 VDD net_8_0 4.661e-17
Cw26 VSS net_0_0 4.2099e-16
Cw27 VSS net_10_0 3.0169e-16
Cw28 VSS net_12_0 3.0241e-16
Cw29 VSS net_14_0 3.0303e-16
Cw30 VSS net_16_0 3.0499e-16
Cw31 VSS net_18_0 4.2099e-16
Cw32 VSS net_2_0 3.0499e-16
Cw33 VSS net_4_0 3.0303e-16
Cw34 VSS net_6_0 3.0241e-16
Cw35 VSS net_8_0 3.0169e-16
Cw36 net_0_0 net_2_0 2.452e-17
Cw37 net_10_0 net_12_0 2.452e-17
Cw38 net_10_0 net_8_0 2.452e-17
Cw39 net_12_0 net_14_0 2.452e-17
Cw40 net_14_0 net_16_0 2.452e-17
Cw41 net_16_0 net_18_0 2.452e-17
Cw42 net_2_0 net_4_0 2.452e-17
Cw43 net_4_0 net_6_0 2.452e-17
Cw44 net_6_0 net_8_0 2.452e-17
Rfloat0 net_0_0 0 1e15
Rfloat1 net_10_0 0 1e15
Rfloat2 net_12_0 0 1e15
Rfloat3 net_14_0 0 1e15
Rfloat4 net_16_0 0 1e15
Rfloat5 net_18_0 0 1e15
Rfloat6 net_2_0 0 1e15
Rfloat7 net_4_0 0 1e15
Rfloat8 net_6_0 0 1e15
Rfloat9 net_8_0 0 1e15
.ends summing_load
