v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four diffpair units in a 2 x 2 common-centroid map, A and B on the diagonals, in a ring of twelve dummy units tied to VSS.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=IN_N}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUT_P}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUT_N}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=TAIL_A}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=TAIL_B}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {diffpair.sym} 0 0 0 0 {name=xa1}
C {lab_pin.sym} -80 -30 0 0 {name=l_xa1_0 lab=IN_P}
C {lab_pin.sym} -80 -10 0 0 {name=l_xa1_1 lab=IN_N}
C {lab_pin.sym} 80 -30 0 1 {name=l_xa1_2 lab=OUT_P}
C {lab_pin.sym} 80 -10 0 1 {name=l_xa1_3 lab=OUT_N}
C {lab_pin.sym} 80 10 0 1 {name=l_xa1_4 lab=TAIL_A}
C {lab_pin.sym} 80 30 0 1 {name=l_xa1_5 lab=VSS}
C {diffpair.sym} 300 0 0 0 {name=xa2}
C {lab_pin.sym} 220 -30 0 0 {name=l_xa2_0 lab=IN_P}
C {lab_pin.sym} 220 -10 0 0 {name=l_xa2_1 lab=IN_N}
C {lab_pin.sym} 380 -30 0 1 {name=l_xa2_2 lab=OUT_P}
C {lab_pin.sym} 380 -10 0 1 {name=l_xa2_3 lab=OUT_N}
C {lab_pin.sym} 380 10 0 1 {name=l_xa2_4 lab=TAIL_A}
C {lab_pin.sym} 380 30 0 1 {name=l_xa2_5 lab=VSS}
C {diffpair.sym} 600 0 0 0 {name=xb1}
C {lab_pin.sym} 520 -30 0 0 {name=l_xb1_0 lab=IN_P}
C {lab_pin.sym} 520 -10 0 0 {name=l_xb1_1 lab=IN_N}
C {lab_pin.sym} 680 -30 0 1 {name=l_xb1_2 lab=OUT_P}
C {lab_pin.sym} 680 -10 0 1 {name=l_xb1_3 lab=OUT_N}
C {lab_pin.sym} 680 10 0 1 {name=l_xb1_4 lab=TAIL_B}
C {lab_pin.sym} 680 30 0 1 {name=l_xb1_5 lab=VSS}
C {diffpair.sym} 900 0 0 0 {name=xb2}
C {lab_pin.sym} 820 -30 0 0 {name=l_xb2_0 lab=IN_P}
C {lab_pin.sym} 820 -10 0 0 {name=l_xb2_1 lab=IN_N}
C {lab_pin.sym} 980 -30 0 1 {name=l_xb2_2 lab=OUT_P}
C {lab_pin.sym} 980 -10 0 1 {name=l_xb2_3 lab=OUT_N}
C {lab_pin.sym} 980 10 0 1 {name=l_xb2_4 lab=TAIL_B}
C {lab_pin.sym} 980 30 0 1 {name=l_xb2_5 lab=VSS}
C {diffpair.sym} 0 300 0 0 {name=xd1}
C {lab_pin.sym} -80 270 0 0 {name=l_xd1_0 lab=VSS}
C {lab_pin.sym} -80 290 0 0 {name=l_xd1_1 lab=VSS}
C {lab_pin.sym} 80 270 0 1 {name=l_xd1_2 lab=VSS}
C {lab_pin.sym} 80 290 0 1 {name=l_xd1_3 lab=VSS}
C {lab_pin.sym} 80 310 0 1 {name=l_xd1_4 lab=VSS}
C {lab_pin.sym} 80 330 0 1 {name=l_xd1_5 lab=VSS}
C {diffpair.sym} 300 300 0 0 {name=xd2}
C {lab_pin.sym} 220 270 0 0 {name=l_xd2_0 lab=VSS}
C {lab_pin.sym} 220 290 0 0 {name=l_xd2_1 lab=VSS}
C {lab_pin.sym} 380 270 0 1 {name=l_xd2_2 lab=VSS}
C {lab_pin.sym} 380 290 0 1 {name=l_xd2_3 lab=VSS}
C {lab_pin.sym} 380 310 0 1 {name=l_xd2_4 lab=VSS}
C {lab_pin.sym} 380 330 0 1 {name=l_xd2_5 lab=VSS}
C {diffpair.sym} 600 300 0 0 {name=xd3}
C {lab_pin.sym} 520 270 0 0 {name=l_xd3_0 lab=VSS}
C {lab_pin.sym} 520 290 0 0 {name=l_xd3_1 lab=VSS}
C {lab_pin.sym} 680 270 0 1 {name=l_xd3_2 lab=VSS}
C {lab_pin.sym} 680 290 0 1 {name=l_xd3_3 lab=VSS}
C {lab_pin.sym} 680 310 0 1 {name=l_xd3_4 lab=VSS}
C {lab_pin.sym} 680 330 0 1 {name=l_xd3_5 lab=VSS}
C {diffpair.sym} 900 300 0 0 {name=xd4}
C {lab_pin.sym} 820 270 0 0 {name=l_xd4_0 lab=VSS}
C {lab_pin.sym} 820 290 0 0 {name=l_xd4_1 lab=VSS}
C {lab_pin.sym} 980 270 0 1 {name=l_xd4_2 lab=VSS}
C {lab_pin.sym} 980 290 0 1 {name=l_xd4_3 lab=VSS}
C {lab_pin.sym} 980 310 0 1 {name=l_xd4_4 lab=VSS}
C {lab_pin.sym} 980 330 0 1 {name=l_xd4_5 lab=VSS}
C {diffpair.sym} 0 500 0 0 {name=xd5}
C {lab_pin.sym} -80 470 0 0 {name=l_xd5_0 lab=VSS}
C {lab_pin.sym} -80 490 0 0 {name=l_xd5_1 lab=VSS}
C {lab_pin.sym} 80 470 0 1 {name=l_xd5_2 lab=VSS}
C {lab_pin.sym} 80 490 0 1 {name=l_xd5_3 lab=VSS}
C {lab_pin.sym} 80 510 0 1 {name=l_xd5_4 lab=VSS}
C {lab_pin.sym} 80 530 0 1 {name=l_xd5_5 lab=VSS}
C {diffpair.sym} 300 500 0 0 {name=xd6}
C {lab_pin.sym} 220 470 0 0 {name=l_xd6_0 lab=VSS}
C {lab_pin.sym} 220 490 0 0 {name=l_xd6_1 lab=VSS}
C {lab_pin.sym} 380 470 0 1 {name=l_xd6_2 lab=VSS}
C {lab_pin.sym} 380 490 0 1 {name=l_xd6_3 lab=VSS}
C {lab_pin.sym} 380 510 0 1 {name=l_xd6_4 lab=VSS}
C {lab_pin.sym} 380 530 0 1 {name=l_xd6_5 lab=VSS}
C {diffpair.sym} 600 500 0 0 {name=xd7}
C {lab_pin.sym} 520 470 0 0 {name=l_xd7_0 lab=VSS}
C {lab_pin.sym} 520 490 0 0 {name=l_xd7_1 lab=VSS}
C {lab_pin.sym} 680 470 0 1 {name=l_xd7_2 lab=VSS}
C {lab_pin.sym} 680 490 0 1 {name=l_xd7_3 lab=VSS}
C {lab_pin.sym} 680 510 0 1 {name=l_xd7_4 lab=VSS}
C {lab_pin.sym} 680 530 0 1 {name=l_xd7_5 lab=VSS}
C {diffpair.sym} 900 500 0 0 {name=xd8}
C {lab_pin.sym} 820 470 0 0 {name=l_xd8_0 lab=VSS}
C {lab_pin.sym} 820 490 0 0 {name=l_xd8_1 lab=VSS}
C {lab_pin.sym} 980 470 0 1 {name=l_xd8_2 lab=VSS}
C {lab_pin.sym} 980 490 0 1 {name=l_xd8_3 lab=VSS}
C {lab_pin.sym} 980 510 0 1 {name=l_xd8_4 lab=VSS}
C {lab_pin.sym} 980 530 0 1 {name=l_xd8_5 lab=VSS}
C {diffpair.sym} 0 700 0 0 {name=xd9}
C {lab_pin.sym} -80 670 0 0 {name=l_xd9_0 lab=VSS}
C {lab_pin.sym} -80 690 0 0 {name=l_xd9_1 lab=VSS}
C {lab_pin.sym} 80 670 0 1 {name=l_xd9_2 lab=VSS}
C {lab_pin.sym} 80 690 0 1 {name=l_xd9_3 lab=VSS}
C {lab_pin.sym} 80 710 0 1 {name=l_xd9_4 lab=VSS}
C {lab_pin.sym} 80 730 0 1 {name=l_xd9_5 lab=VSS}
C {diffpair.sym} 300 700 0 0 {name=xd10}
C {lab_pin.sym} 220 670 0 0 {name=l_xd10_0 lab=VSS}
C {lab_pin.sym} 220 690 0 0 {name=l_xd10_1 lab=VSS}
C {lab_pin.sym} 380 670 0 1 {name=l_xd10_2 lab=VSS}
C {lab_pin.sym} 380 690 0 1 {name=l_xd10_3 lab=VSS}
C {lab_pin.sym} 380 710 0 1 {name=l_xd10_4 lab=VSS}
C {lab_pin.sym} 380 730 0 1 {name=l_xd10_5 lab=VSS}
C {diffpair.sym} 600 700 0 0 {name=xd11}
C {lab_pin.sym} 520 670 0 0 {name=l_xd11_0 lab=VSS}
C {lab_pin.sym} 520 690 0 0 {name=l_xd11_1 lab=VSS}
C {lab_pin.sym} 680 670 0 1 {name=l_xd11_2 lab=VSS}
C {lab_pin.sym} 680 690 0 1 {name=l_xd11_3 lab=VSS}
C {lab_pin.sym} 680 710 0 1 {name=l_xd11_4 lab=VSS}
C {lab_pin.sym} 680 730 0 1 {name=l_xd11_5 lab=VSS}
C {diffpair.sym} 900 700 0 0 {name=xd12}
C {lab_pin.sym} 820 670 0 0 {name=l_xd12_0 lab=VSS}
C {lab_pin.sym} 820 690 0 0 {name=l_xd12_1 lab=VSS}
C {lab_pin.sym} 980 670 0 1 {name=l_xd12_2 lab=VSS}
C {lab_pin.sym} 980 690 0 1 {name=l_xd12_3 lab=VSS}
C {lab_pin.sym} 980 710 0 1 {name=l_xd12_4 lab=VSS}
C {lab_pin.sym} 980 730 0 1 {name=l_xd12_5 lab=VSS}
