v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IN_P and IN_N sit at 0 V and must be AC-coupled outside the block through at least 8 pF per side.} -400 -1000 0 0 0.3 0.3 {}
T {The Q amplifier has HALF tied to VDD, so TRIM_Q sits half a step from TRIM_I.} -400 -970 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -870 0 0 {name=p2 lab=IN_N}
C {opin.sym} -400 -840 0 0 {name=p3 lab=OUT_P}
C {opin.sym} -400 -810 0 0 {name=p4 lab=OUT_N}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -750 0 0 {name=p6 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -400 -690 0 0 {name=p8 lab=PPF0}
C {ipin.sym} -400 -660 0 0 {name=p9 lab=PPF1}
C {ipin.sym} -400 -630 0 0 {name=p10 lab=PPF2}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=TRIM_I0}
C {ipin.sym} -400 -570 0 0 {name=p12 lab=TRIM_I1}
C {ipin.sym} -400 -540 0 0 {name=p13 lab=TRIM_I2}
C {ipin.sym} -400 -510 0 0 {name=p14 lab=TRIM_Q0}
C {ipin.sym} -400 -480 0 0 {name=p15 lab=TRIM_Q1}
C {ipin.sym} -400 -450 0 0 {name=p16 lab=TRIM_Q2}
C {ipin.sym} -400 -420 0 0 {name=p17 lab=SIGN_I}
C {ipin.sym} -400 -390 0 0 {name=p18 lab=SIGN_Q}
C {ipin.sym} -400 -360 0 0 {name=p19 lab=GAIN_I0}
C {ipin.sym} -400 -330 0 0 {name=p20 lab=GAIN_I1}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=GAIN_I2}
C {ipin.sym} -400 -270 0 0 {name=p22 lab=GAIN_I3}
C {ipin.sym} -400 -240 0 0 {name=p23 lab=GAIN_Q0}
C {ipin.sym} -400 -210 0 0 {name=p24 lab=GAIN_Q1}
C {ipin.sym} -400 -180 0 0 {name=p25 lab=GAIN_Q2}
C {ipin.sym} -400 -150 0 0 {name=p26 lab=GAIN_Q3}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -80 -30 0 0 {name=l_xbias_0 lab=IBIAS}
C {lab_pin.sym} 80 -30 0 1 {name=l_xbias_1 lab=VBG}
C {lab_pin.sym} 80 -10 0 1 {name=l_xbias_2 lab=VBV}
C {lab_pin.sym} 80 10 0 1 {name=l_xbias_3 lab=VDD}
C {lab_pin.sym} 80 30 0 1 {name=l_xbias_4 lab=VSS}
C {damp.sym} 400 200 0 0 {name=xdamp_i}
C {lab_pin.sym} 320 130 0 0 {name=l_xdamp_i_0 lab=I_P}
C {lab_pin.sym} 320 150 0 0 {name=l_xdamp_i_1 lab=I_N}
C {lab_pin.sym} 320 170 0 0 {name=l_xdamp_i_2 lab=TRIM_I0}
C {lab_pin.sym} 320 190 0 0 {name=l_xdamp_i_3 lab=TRIM_I1}
C {lab_pin.sym} 320 210 0 0 {name=l_xdamp_i_4 lab=TRIM_I2}
C {lab_pin.sym} 320 230 0 0 {name=l_xdamp_i_5 lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l_xdamp_i_6 lab=VBG}
C {lab_pin.sym} 320 270 0 0 {name=l_xdamp_i_7 lab=IBIAS}
C {lab_pin.sym} 480 130 0 1 {name=l_xdamp_i_8 lab=DI_P}
C {lab_pin.sym} 480 150 0 1 {name=l_xdamp_i_9 lab=DI_N}
C {lab_pin.sym} 480 170 0 1 {name=l_xdamp_i_10 lab=VDD}
C {lab_pin.sym} 480 190 0 1 {name=l_xdamp_i_11 lab=VSS}
C {quadrant_switch.sym} 800 200 0 0 {name=xqsw_i}
C {lab_pin.sym} 720 170 0 0 {name=l_xqsw_i_0 lab=DI_P}
C {lab_pin.sym} 720 190 0 0 {name=l_xqsw_i_1 lab=DI_N}
C {lab_pin.sym} 720 210 0 0 {name=l_xqsw_i_2 lab=SIGN_I}
C {lab_pin.sym} 880 170 0 1 {name=l_xqsw_i_3 lab=SI_P}
C {lab_pin.sym} 880 190 0 1 {name=l_xqsw_i_4 lab=SI_N}
C {lab_pin.sym} 880 210 0 1 {name=l_xqsw_i_5 lab=VDD}
C {lab_pin.sym} 720 230 0 0 {name=l_xqsw_i_7 lab=SIGN_I_N}
C {vga.sym} 1200 200 0 0 {name=xvga_i}
C {lab_pin.sym} 1120 140 0 0 {name=l_xvga_i_0 lab=SI_P}
C {lab_pin.sym} 1120 160 0 0 {name=l_xvga_i_1 lab=SI_N}
C {lab_pin.sym} 1120 180 0 0 {name=l_xvga_i_2 lab=GAIN_I0}
C {lab_pin.sym} 1120 200 0 0 {name=l_xvga_i_3 lab=GAIN_I1}
C {lab_pin.sym} 1120 220 0 0 {name=l_xvga_i_4 lab=GAIN_I2}
C {lab_pin.sym} 1120 240 0 0 {name=l_xvga_i_5 lab=GAIN_I3}
C {lab_pin.sym} 1120 260 0 0 {name=l_xvga_i_6 lab=VBV}
C {lab_pin.sym} 1280 140 0 1 {name=l_xvga_i_7 lab=OUT_P}
C {lab_pin.sym} 1280 160 0 1 {name=l_xvga_i_8 lab=OUT_N}
C {lab_pin.sym} 1280 180 0 1 {name=l_xvga_i_9 lab=VDD}
C {lab_pin.sym} 1280 200 0 1 {name=l_xvga_i_10 lab=VSS}
C {damp.sym} 400 700 0 0 {name=xdamp_q}
C {lab_pin.sym} 320 630 0 0 {name=l_xdamp_q_0 lab=Q_P}
C {lab_pin.sym} 320 650 0 0 {name=l_xdamp_q_1 lab=Q_N}
C {lab_pin.sym} 320 670 0 0 {name=l_xdamp_q_2 lab=TRIM_Q0}
C {lab_pin.sym} 320 690 0 0 {name=l_xdamp_q_3 lab=TRIM_Q1}
C {lab_pin.sym} 320 710 0 0 {name=l_xdamp_q_4 lab=TRIM_Q2}
C {lab_pin.sym} 320 730 0 0 {name=l_xdamp_q_5 lab=VDD}
C {lab_pin.sym} 320 750 0 0 {name=l_xdamp_q_6 lab=VBG}
C {lab_pin.sym} 320 770 0 0 {name=l_xdamp_q_7 lab=IBIAS}
C {lab_pin.sym} 480 630 0 1 {name=l_xdamp_q_8 lab=DQ_P}
C {lab_pin.sym} 480 650 0 1 {name=l_xdamp_q_9 lab=DQ_N}
C {lab_pin.sym} 480 670 0 1 {name=l_xdamp_q_10 lab=VDD}
C {lab_pin.sym} 480 690 0 1 {name=l_xdamp_q_11 lab=VSS}
C {quadrant_switch.sym} 800 700 0 0 {name=xqsw_q}
C {lab_pin.sym} 720 670 0 0 {name=l_xqsw_q_0 lab=DQ_P}
C {lab_pin.sym} 720 690 0 0 {name=l_xqsw_q_1 lab=DQ_N}
C {lab_pin.sym} 720 710 0 0 {name=l_xqsw_q_2 lab=SIGN_Q}
C {lab_pin.sym} 880 670 0 1 {name=l_xqsw_q_3 lab=SQ_P}
C {lab_pin.sym} 880 690 0 1 {name=l_xqsw_q_4 lab=SQ_N}
C {lab_pin.sym} 880 710 0 1 {name=l_xqsw_q_5 lab=VDD}
C {lab_pin.sym} 720 730 0 0 {name=l_xqsw_q_7 lab=SIGN_Q_N}
C {vga.sym} 1200 700 0 0 {name=xvga_q}
C {lab_pin.sym} 1120 640 0 0 {name=l_xvga_q_0 lab=SQ_P}
C {lab_pin.sym} 1120 660 0 0 {name=l_xvga_q_1 lab=SQ_N}
C {lab_pin.sym} 1120 680 0 0 {name=l_xvga_q_2 lab=GAIN_Q0}
C {lab_pin.sym} 1120 700 0 0 {name=l_xvga_q_3 lab=GAIN_Q1}
C {lab_pin.sym} 1120 720 0 0 {name=l_xvga_q_4 lab=GAIN_Q2}
C {lab_pin.sym} 1120 740 0 0 {name=l_xvga_q_5 lab=GAIN_Q3}
C {lab_pin.sym} 1120 760 0 0 {name=l_xvga_q_6 lab=VBV}
C {lab_pin.sym} 1280 640 0 1 {name=l_xvga_q_7 lab=OUT_P}
C {lab_pin.sym} 1280 660 0 1 {name=l_xvga_q_8 lab=OUT_N}
C {lab_pin.sym} 1280 680 0 1 {name=l_xvga_q_9 lab=VDD}
C {lab_pin.sym} 1280 700 0 1 {name=l_xvga_q_10 lab=VSS}
C {summing_load.sym} 1600 400 0 0 {name=xload}
C {lab_pin.sym} 1680 370 0 1 {name=l_xload_0 lab=OUT_P}
C {lab_pin.sym} 1680 390 0 1 {name=l_xload_1 lab=OUT_N}
C {lab_pin.sym} 1680 410 0 1 {name=l_xload_2 lab=VDD}
C {lab_pin.sym} 1680 430 0 1 {name=l_xload_3 lab=VSS}
C {ppf.sym} 0 400 0 0 {name=xppf}
C {lab_pin.sym} -80 350 0 0 {name=l_xppf_0 lab=IN_P}
C {lab_pin.sym} -80 370 0 0 {name=l_xppf_1 lab=IN_N}
C {lab_pin.sym} -80 390 0 0 {name=l_xppf_2 lab=PPF0}
C {lab_pin.sym} -80 410 0 0 {name=l_xppf_3 lab=PPF1}
C {lab_pin.sym} -80 430 0 0 {name=l_xppf_4 lab=PPF2}
C {lab_pin.sym} 80 350 0 1 {name=l_xppf_5 lab=I_P}
C {lab_pin.sym} 80 370 0 1 {name=l_xppf_6 lab=I_N}
C {lab_pin.sym} 80 390 0 1 {name=l_xppf_7 lab=Q_P}
C {lab_pin.sym} 80 410 0 1 {name=l_xppf_8 lab=Q_N}
C {lab_pin.sym} 80 430 0 1 {name=l_xppf_9 lab=VDD}
C {lab_pin.sym} 80 450 0 1 {name=l_xppf_10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MSI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l_msi1_0 lab=SIGN_I_N}
C {lab_pin.sym} 580 300 0 0 {name=l_msi1_1 lab=SIGN_I}
C {lab_pin.sym} 620 270 0 1 {name=l_msi1_2 lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l_msi1_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MSI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l_msi2_0 lab=SIGN_I_N}
C {lab_pin.sym} 580 400 0 0 {name=l_msi2_1 lab=SIGN_I}
C {lab_pin.sym} 620 430 0 1 {name=l_msi2_2 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l_msi2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MSQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l_msq1_0 lab=SIGN_Q_N}
C {lab_pin.sym} 580 800 0 0 {name=l_msq1_1 lab=SIGN_Q}
C {lab_pin.sym} 620 770 0 1 {name=l_msq1_2 lab=VDD}
C {lab_pin.sym} 620 800 0 1 {name=l_msq1_3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MSQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l_msq2_0 lab=SIGN_Q_N}
C {lab_pin.sym} 580 900 0 0 {name=l_msq2_1 lab=SIGN_Q}
C {lab_pin.sym} 620 930 0 1 {name=l_msq2_2 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l_msq2_3 lab=VSS}
