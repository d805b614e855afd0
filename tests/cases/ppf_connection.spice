* ppf subcircuit as xschem netlists it, for the connection tests
.subckt ppf IN_P IN_N PPF0 PPF1 PPF2 I_P I_N Q_P Q_N VDD VSS
*.PININFO IN_P:I IN_N:I PPF0:I PPF1:I PPF2:I I_P:O I_N:O Q_P:O Q_N:O VDD:B VSS:B
XR1 IN_P I_P VSS rppd w=1u l=6.7u m=4 b=0
XRL10 IN_P X10 VSS rppd w=0.5u l=5.7u m=1 b=0
XM10 X10 G10 I_P VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRG10 PPF0 G10 VSS rhigh w=0.5u l=10u m=1 b=0
XRL11 IN_P X11 VSS rppd w=0.5u l=5.7u m=2 b=0
XM11 X11 G11 I_P VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=2
XRG11 PPF1 G11 VSS rhigh w=0.5u l=10u m=1 b=0
XRL12 IN_P X12 VSS rppd w=0.5u l=5.7u m=4 b=0
XM12 X12 G12 I_P VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=4
XRG12 PPF2 G12 VSS rhigh w=0.5u l=10u m=1 b=0
XR2 VSS Q_P VSS rppd w=1u l=6.7u m=4 b=0
XRL20 VSS X20 VSS rppd w=0.5u l=5.7u m=1 b=0
XM20 X20 G20 Q_P VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRG20 PPF0 G20 VSS rhigh w=0.5u l=10u m=1 b=0
XRL21 VSS X21 VSS rppd w=0.5u l=5.7u m=2 b=0
XM21 X21 G21 Q_P VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=2
XRG21 PPF1 G21 VSS rhigh w=0.5u l=10u m=1 b=0
XRL22 VSS X22 VSS rppd w=0.5u l=5.7u m=4 b=0
XM22 X22 G22 Q_P VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=4
XRG22 PPF2 G22 VSS rhigh w=0.5u l=10u m=1 b=0
XR3 IN_N I_N VSS rppd w=1u l=6.7u m=4 b=0
XRL30 IN_N X30 VSS rppd w=0.5u l=5.7u m=1 b=0
XM30 X30 G30 I_N VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRG30 PPF0 G30 VSS rhigh w=0.5u l=10u m=1 b=0
XRL31 IN_N X31 VSS rppd w=0.5u l=5.7u m=2 b=0
XM31 X31 G31 I_N VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=2
XRG31 PPF1 G31 VSS rhigh w=0.5u l=10u m=1 b=0
XRL32 IN_N X32 VSS rppd w=0.5u l=5.7u m=4 b=0
XM32 X32 G32 I_N VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=4
XRG32 PPF2 G32 VSS rhigh w=0.5u l=10u m=1 b=0
XR4 VSS Q_N VSS rppd w=1u l=6.7u m=4 b=0
XRL40 VSS X40 VSS rppd w=0.5u l=5.7u m=1 b=0
XM40 X40 G40 Q_N VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRG40 PPF0 G40 VSS rhigh w=0.5u l=10u m=1 b=0
XRL41 VSS X41 VSS rppd w=0.5u l=5.7u m=2 b=0
XM41 X41 G41 Q_N VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=2
XRG41 PPF1 G41 VSS rhigh w=0.5u l=10u m=1 b=0
XRL42 VSS X42 VSS rppd w=0.5u l=5.7u m=4 b=0
XM42 X42 G42 Q_N VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=4
XRG42 PPF2 G42 VSS rhigh w=0.5u l=10u m=1 b=0
XC1 I_P VSS cap_cmim w=8.28u l=8.28u m=1
XC2 Q_P IN_P cap_cmim w=8.28u l=8.28u m=1
XC3 I_N VSS cap_cmim w=8.28u l=8.28u m=1
XC4 Q_N IN_N cap_cmim w=8.28u l=8.28u m=1
XRB1 IN_P VSS VSS rhigh w=0.5u l=10u m=1 b=0
XRB2 IN_N VSS VSS rhigh w=0.5u l=10u m=1 b=0
XMH10 X10 PPF0_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMH11 X11 PPF1_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XMH12 X12 PPF2_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=4
XMH20 X20 PPF0_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMH21 X21 PPF1_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XMH22 X22 PPF2_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=4
XMH30 X30 PPF0_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMH31 X31 PPF1_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XMH32 X32 PPF2_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=4
XMH40 X40 PPF0_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMH41 X41 PPF1_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=2
XMH42 X42 PPF2_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=4
XMI0P PPF0_N PPF0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI0N PPF0_N PPF0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI1P PPF1_N PPF1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI1N PPF1_N PPF1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMI2P PPF2_N PPF2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI2N PPF2_N PPF2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
