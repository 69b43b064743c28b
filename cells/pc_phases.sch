v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=FIRE}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=FRST}
C {opin.sym} -600 -800 0 0 {name=p6 lab=CK}
C {opin.sym} -600 -780 0 0 {name=p7 lab=P1}
C {opin.sym} -600 -760 0 0 {name=p8 lab=P2}
C {opin.sym} -600 -740 0 0 {name=p9 lab=DMP}
C {opin.sym} -600 -720 0 0 {name=p10 lab=CMB}
C {opin.sym} -600 -700 0 0 {name=p11 lab=RUG}
C {opin.sym} -600 -680 0 0 {name=p12 lab=RUGB}
C {opin.sym} -600 -660 0 0 {name=p13 lab=RTH}
C {opin.sym} -600 -640 0 0 {name=p14 lab=RTHB}
C {opin.sym} -600 -620 0 0 {name=p15 lab=FB}
C {opin.sym} -600 -600 0 0 {name=p16 lab=FBB}
C {opin.sym} -600 -580 0 0 {name=p17 lab=PDS}
C {opin.sym} -600 -560 0 0 {name=p18 lab=DEC}
T {Switch-control phases} -600 -1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l20 lab=clk_int}
T {local clock} -40 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -200 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 40 -200 0 0 {name=l22 lab=CK}
T {comparator clock, about 5 fF} -40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=clk_int}
C {lab_pin.sym} 320 30 0 0 {name=l25 lab=delay_out_mid}
C {lab_pin.sym} 320 0 0 0 {name=l26 lab=VDD}
T {DEC clock delay, timed by its 7 um MIM load} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l27 lab=delay_out_mid}
C {lab_pin.sym} 280 150 0 0 {name=l28 lab=clk_int}
C {lab_pin.sym} 320 180 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=l30 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 530 0 0 0 {name=l32 lab=delay_out_mid}
C {lab_pin.sym} 570 30 0 0 {name=l33 lab=delay_out}
C {lab_pin.sym} 570 0 0 0 {name=l34 lab=VDD}
T {same as the first stage} 590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 120 0 0 {name=l35 lab=delay_out}
C {lab_pin.sym} 530 150 0 0 {name=l36 lab=delay_out_mid}
C {lab_pin.sym} 570 180 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 570 150 0 0 {name=l38 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 590 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l39 lab=delay_out}
C {lab_pin.sym} 940 0 0 0 {name=l40 lab=dec_clock}
T {sharp edge for the flip-flop} 860 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1300 -250 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 -270 0 0 {name=l41 lab=FRST}
C {lab_pin.sym} 1240 -230 0 0 {name=l42 lab=FIRE}
C {lab_pin.sym} 1360 -250 0 0 {name=l43 lab=dec_in}
T {FIRE and not FRST} 1260 -210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 0 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1210 -20 0 0 {name=l44 lab=dec_clock}
C {lab_pin.sym} 1210 0 0 0 {name=l45 lab=dec_in}
C {lab_pin.sym} 1210 20 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1390 -20 0 0 {name=l47 lab=dec_q}
C {lab_pin.sym} 1390 0 0 0 {name=l48 lab=dec_qn}
T {DEC register, reset tied off} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 0 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 0 0 0 {name=l49 lab=dec_q}
C {lab_pin.sym} 1640 0 0 0 {name=l50 lab=DEC}
T {to the frame counter} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l52 lab=dec_clock}
C {lab_pin.sym} 320 530 0 0 {name=l53 lab=phase_clock_mid}
C {lab_pin.sym} 320 500 0 0 {name=l54 lab=VDD}
T {P2 rises about 2 ns after DEC settles} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l55 lab=phase_clock_mid}
C {lab_pin.sym} 280 650 0 0 {name=l56 lab=dec_clock}
C {lab_pin.sym} 320 680 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 320 650 0 0 {name=l58 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 500 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 470 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 530 500 0 0 {name=l60 lab=phase_clock_mid}
C {lab_pin.sym} 570 530 0 0 {name=l61 lab=phase_clock}
C {lab_pin.sym} 570 500 0 0 {name=l62 lab=VDD}
T {same as the first stage} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 650 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 620 0 0 {name=l63 lab=phase_clock}
C {lab_pin.sym} 530 650 0 0 {name=l64 lab=phase_clock_mid}
C {lab_pin.sym} 570 680 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 570 650 0 0 {name=l66 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 590 630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 500 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 500 0 0 {name=l67 lab=phase_clock}
C {lab_pin.sym} 940 500 0 0 {name=l68 lab=phase_clock_n}
T {phase clock complement} 860 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 400 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 380 0 0 {name=l69 lab=phase_clock}
C {lab_pin.sym} 1240 420 0 0 {name=l70 lab=p2_late}
C {lab_pin.sym} 1360 400 0 0 {name=l71 lab=p1_raw}
T {P1 waits for P2 low} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 400 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 400 0 0 {name=l72 lab=p1_raw}
C {lab_pin.sym} 1640 400 0 0 {name=l73 lab=P1}
T {drives 10 fF to 20 fF} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 650 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 630 0 0 {name=l74 lab=phase_clock_n}
C {lab_pin.sym} 1240 670 0 0 {name=l75 lab=p1_late}
C {lab_pin.sym} 1360 650 0 0 {name=l76 lab=p2_raw}
T {P2 waits for P1 low} 1260 690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 650 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 650 0 0 {name=l77 lab=p2_raw}
C {lab_pin.sym} 1640 650 0 0 {name=l78 lab=P2}
T {drives 10 fF to 20 fF} 1560 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l80 lab=P1}
C {lab_pin.sym} 320 1030 0 0 {name=l81 lab=p1_late_mid}
C {lab_pin.sym} 320 1000 0 0 {name=l82 lab=VDD}
T {non-overlap delay, 0.6 ns at least} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1150 0 0 {name=M10 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1120 0 0 {name=l83 lab=p1_late_mid}
C {lab_pin.sym} 280 1150 0 0 {name=l84 lab=P1}
C {lab_pin.sym} 320 1180 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 320 1150 0 0 {name=l86 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1000 0 0 {name=M11 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 970 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 530 1000 0 0 {name=l88 lab=p1_late_mid}
C {lab_pin.sym} 570 1030 0 0 {name=l89 lab=p1_late}
C {lab_pin.sym} 570 1000 0 0 {name=l90 lab=VDD}
T {same as the first stage} 590 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1150 0 0 {name=M12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1120 0 0 {name=l91 lab=p1_late}
C {lab_pin.sym} 530 1150 0 0 {name=l92 lab=p1_late_mid}
C {lab_pin.sym} 570 1180 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 570 1150 0 0 {name=l94 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 590 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l96 lab=P2}
C {lab_pin.sym} 820 1030 0 0 {name=l97 lab=p2_late_mid}
C {lab_pin.sym} 820 1000 0 0 {name=l98 lab=VDD}
T {non-overlap delay, 0.6 ns at least} 840 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1150 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 0 {name=l99 lab=p2_late_mid}
C {lab_pin.sym} 780 1150 0 0 {name=l100 lab=P2}
C {lab_pin.sym} 820 1180 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 820 1150 0 0 {name=l102 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1000 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 970 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1030 1000 0 0 {name=l104 lab=p2_late_mid}
C {lab_pin.sym} 1070 1030 0 0 {name=l105 lab=p2_late}
C {lab_pin.sym} 1070 1000 0 0 {name=l106 lab=VDD}
T {same as the first stage} 1090 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1150 0 0 {name=M16 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1120 0 0 {name=l107 lab=p2_late}
C {lab_pin.sym} 1030 1150 0 0 {name=l108 lab=p2_late_mid}
C {lab_pin.sym} 1070 1180 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1070 1150 0 0 {name=l110 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 1090 1130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1300 1000 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 980 0 0 {name=l111 lab=P2}
C {lab_pin.sym} 1240 1020 0 0 {name=l112 lab=dec_q}
C {lab_pin.sym} 1360 1000 0 0 {name=l113 lab=DMP}
T {DMP = P2 and DEC} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1300 1250 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 1230 0 0 {name=l114 lab=P1}
C {lab_pin.sym} 1240 1270 0 0 {name=l115 lab=dec_qn}
C {lab_pin.sym} 1360 1250 0 0 {name=l116 lab=CMB}
T {CMB = P1 or not DEC, held high through the gaps when DEC is low} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1600 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1580 0 0 {name=l117 lab=FRST}
C {lab_pin.sym} -60 1620 0 0 {name=l118 lab=clk_int}
C {lab_pin.sym} 60 1600 0 0 {name=l119 lab=rug_n}
T {RUG = FRST and CLK} -40 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1600 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 1600 0 0 {name=l120 lab=rug_n}
C {lab_pin.sym} 340 1600 0 0 {name=l121 lab=RUG}
T {RUG driver} 260 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 550 1600 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 1600 0 0 {name=l122 lab=RUG}
C {lab_pin.sym} 590 1600 0 0 {name=l123 lab=RUGB}
T {opens after RUG opens} 510 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 280 1900 0 0 {name=l125 lab=RUG}
C {lab_pin.sym} 320 1930 0 0 {name=l126 lab=rug_late_mid}
C {lab_pin.sym} 320 1900 0 0 {name=l127 lab=VDD}
T {RTH opens 0.6 ns or more after RUG} 340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2050 0 0 {name=M18 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2020 0 0 {name=l128 lab=rug_late_mid}
C {lab_pin.sym} 280 2050 0 0 {name=l129 lab=RUG}
C {lab_pin.sym} 320 2080 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 320 2050 0 0 {name=l131 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1900 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1870 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 530 1900 0 0 {name=l133 lab=rug_late_mid}
C {lab_pin.sym} 570 1930 0 0 {name=l134 lab=rug_late}
C {lab_pin.sym} 570 1900 0 0 {name=l135 lab=VDD}
T {same as the first stage} 590 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2050 0 0 {name=M20 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2020 0 0 {name=l136 lab=rug_late}
C {lab_pin.sym} 530 2050 0 0 {name=l137 lab=rug_late_mid}
C {lab_pin.sym} 570 2080 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 570 2050 0 0 {name=l139 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 590 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 900 1900 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 1880 0 0 {name=l140 lab=RUG}
C {lab_pin.sym} 840 1920 0 0 {name=l141 lab=rug_late}
C {lab_pin.sym} 960 1900 0 0 {name=l142 lab=RTH}
T {RTH = RUG with a late fall} 860 1940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1900 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 1900 0 0 {name=l143 lab=RTH}
C {lab_pin.sym} 1240 1900 0 0 {name=l144 lab=RTHB}
T {RTH complement} 1160 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 280 2300 0 0 {name=l146 lab=RTH}
C {lab_pin.sym} 320 2330 0 0 {name=l147 lab=rth_late_mid}
C {lab_pin.sym} 320 2300 0 0 {name=l148 lab=VDD}
T {FB closes 0.6 ns or more after RTH opens} 340 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2450 0 0 {name=M22 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2420 0 0 {name=l149 lab=rth_late_mid}
C {lab_pin.sym} 280 2450 0 0 {name=l150 lab=RTH}
C {lab_pin.sym} 320 2480 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 320 2450 0 0 {name=l152 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 2300 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 2270 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 530 2300 0 0 {name=l154 lab=rth_late_mid}
C {lab_pin.sym} 570 2330 0 0 {name=l155 lab=rth_late}
C {lab_pin.sym} 570 2300 0 0 {name=l156 lab=VDD}
T {same as the first stage} 590 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2450 0 0 {name=M24 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2420 0 0 {name=l157 lab=rth_late}
C {lab_pin.sym} 530 2450 0 0 {name=l158 lab=rth_late_mid}
C {lab_pin.sym} 570 2480 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 570 2450 0 0 {name=l160 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 590 2430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 2300 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 2280 0 0 {name=l161 lab=FRST}
C {lab_pin.sym} 840 2320 0 0 {name=l162 lab=rth_late}
C {lab_pin.sym} 960 2300 0 0 {name=l163 lab=FB}
T {FB opens with FRST, half a period before RTH closes} 860 2340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 2300 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 2300 0 0 {name=l164 lab=FB}
C {lab_pin.sym} 1240 2300 0 0 {name=l165 lab=FBB}
T {FB complement} 1160 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 280 2700 0 0 {name=l167 lab=RUG}
C {lab_pin.sym} 320 2730 0 0 {name=l168 lab=start_half_mid}
C {lab_pin.sym} 320 2700 0 0 {name=l169 lab=VDD}
T {PDS length, 14 ns to 30 ns over the corners} 340 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2850 0 0 {name=M26 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2820 0 0 {name=l170 lab=start_half_mid}
C {lab_pin.sym} 280 2850 0 0 {name=l171 lab=RUG}
C {lab_pin.sym} 320 2880 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 320 2850 0 0 {name=l173 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 2700 0 0 {name=M27 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 2670 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 530 2700 0 0 {name=l175 lab=start_half_mid}
C {lab_pin.sym} 570 2730 0 0 {name=l176 lab=start_half}
C {lab_pin.sym} 570 2700 0 0 {name=l177 lab=VDD}
T {same as the first stage} 590 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2850 0 0 {name=M28 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 2820 0 0 {name=l178 lab=start_half}
C {lab_pin.sym} 530 2850 0 0 {name=l179 lab=start_half_mid}
C {lab_pin.sym} 570 2880 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 570 2850 0 0 {name=l181 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 590 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=M29 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 780 2700 0 0 {name=l183 lab=start_half}
C {lab_pin.sym} 820 2730 0 0 {name=l184 lab=start_end_mid}
C {lab_pin.sym} 820 2700 0 0 {name=l185 lab=VDD}
T {PDS length} 840 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2850 0 0 {name=M30 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2820 0 0 {name=l186 lab=start_end_mid}
C {lab_pin.sym} 780 2850 0 0 {name=l187 lab=start_half}
C {lab_pin.sym} 820 2880 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 820 2850 0 0 {name=l189 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 840 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2700 0 0 {name=M31 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 2670 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1030 2700 0 0 {name=l191 lab=start_end_mid}
C {lab_pin.sym} 1070 2730 0 0 {name=l192 lab=start_end}
C {lab_pin.sym} 1070 2700 0 0 {name=l193 lab=VDD}
T {same as the first stage} 1090 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2850 0 0 {name=M32 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 2820 0 0 {name=l194 lab=start_end}
C {lab_pin.sym} 1030 2850 0 0 {name=l195 lab=start_end_mid}
C {lab_pin.sym} 1070 2880 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1070 2850 0 0 {name=l197 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 1090 2830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1400 2700 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 2680 0 0 {name=l198 lab=start_end}
C {lab_pin.sym} 1340 2720 0 0 {name=l199 lab=RUG}
C {lab_pin.sym} 1460 2700 0 0 {name=l200 lab=PDS}
T {PDS = RUG and not late RUG} 1360 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l201 lab=clk_int}
C {lab_pin.sym} 0 3230 0 0 {name=l202 lab=VSS}
T {estimated wire} 20 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3170 0 0 {name=l203 lab=dec_clock}
C {lab_pin.sym} 300 3230 0 0 {name=l204 lab=VSS}
T {estimated wire} 320 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3170 0 0 {name=l205 lab=phase_clock}
C {lab_pin.sym} 600 3230 0 0 {name=l206 lab=VSS}
T {estimated wire} 620 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 3170 0 0 {name=l207 lab=dec_q}
C {lab_pin.sym} 900 3230 0 0 {name=l208 lab=VSS}
T {estimated wire} 920 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3200 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 0 {name=l209 lab=dec_qn}
C {lab_pin.sym} 1200 3230 0 0 {name=l210 lab=VSS}
T {estimated wire} 1220 3190 0 0 0.2 0.2 {}
T {Delay-stage loads: 5 fF of wire on each node, and a MIM capacitor that sets the stage delay. Long-L stages with wire loads alone lifted their outputs up to 0.44 V above VDD through their gate-drain capacitance at each clock edge; short-L stages driving a fixed MIM load stay within the rails.} -600 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 3450 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -600 3420 0 0 {name=l400 lab=delay_out_mid}
C {lab_pin.sym} -600 3480 0 0 {name=l401 lab=VSS}
T {wire load, 5 fF} -580 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 3450 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 3420 0 0 {name=l402 lab=delay_out}
C {lab_pin.sym} -300 3480 0 0 {name=l403 lab=VSS}
T {wire load, 5 fF} -280 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3450 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3420 0 0 {name=l404 lab=phase_clock_mid}
C {lab_pin.sym} 0 3480 0 0 {name=l405 lab=VSS}
T {wire load, 5 fF} 20 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3450 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 3420 0 0 {name=l406 lab=p1_late_mid}
C {lab_pin.sym} 300 3480 0 0 {name=l407 lab=VSS}
T {wire load, 5 fF} 320 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3450 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 3420 0 0 {name=l408 lab=p1_late}
C {lab_pin.sym} 600 3480 0 0 {name=l409 lab=VSS}
T {wire load, 5 fF} 620 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3450 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3420 0 0 {name=l410 lab=p2_late_mid}
C {lab_pin.sym} 900 3480 0 0 {name=l411 lab=VSS}
T {wire load, 5 fF} 920 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3450 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3420 0 0 {name=l412 lab=p2_late}
C {lab_pin.sym} 1200 3480 0 0 {name=l413 lab=VSS}
T {wire load, 5 fF} 1220 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3450 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 3420 0 0 {name=l414 lab=rug_late_mid}
C {lab_pin.sym} 1500 3480 0 0 {name=l415 lab=VSS}
T {wire load, 5 fF} 1520 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 3450 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 3420 0 0 {name=l416 lab=rug_late}
C {lab_pin.sym} 1800 3480 0 0 {name=l417 lab=VSS}
T {wire load, 5 fF} 1820 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3450 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 3420 0 0 {name=l418 lab=rth_late_mid}
C {lab_pin.sym} 2100 3480 0 0 {name=l419 lab=VSS}
T {wire load, 5 fF} 2120 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 3450 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 3420 0 0 {name=l420 lab=rth_late}
C {lab_pin.sym} 2400 3480 0 0 {name=l421 lab=VSS}
T {wire load, 5 fF} 2420 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 3450 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 3420 0 0 {name=l422 lab=start_half_mid}
C {lab_pin.sym} 2700 3480 0 0 {name=l423 lab=VSS}
T {wire load, 5 fF} 2720 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 3450 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 3420 0 0 {name=l424 lab=start_half}
C {lab_pin.sym} 3000 3480 0 0 {name=l425 lab=VSS}
T {wire load, 5 fF} 3020 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 3450 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 3420 0 0 {name=l426 lab=start_end_mid}
C {lab_pin.sym} 3300 3480 0 0 {name=l427 lab=VSS}
T {wire load, 5 fF} 3320 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 3450 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 3420 0 0 {name=l428 lab=start_end}
C {lab_pin.sym} 3600 3480 0 0 {name=l429 lab=VSS}
T {wire load, 5 fF} 3620 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 3700 0 0 {name=C30 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -600 3670 0 0 {name=l500 lab=delay_out_mid}
C {lab_pin.sym} -600 3730 0 0 {name=l501 lab=VSS}
T {7 um square, about 75 fF: sets the DEC clock delay, after the slowest comparator decision} -580 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 3700 0 0 {name=C31 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} -300 3670 0 0 {name=l502 lab=delay_out}
C {lab_pin.sym} -300 3730 0 0 {name=l503 lab=VSS}
T {7 um square, about 75 fF: sets the DEC clock delay, after the slowest comparator decision} -280 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3700 0 0 {name=C32 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3670 0 0 {name=l504 lab=phase_clock_mid}
C {lab_pin.sym} 0 3730 0 0 {name=l505 lab=VSS}
T {4 um square, about 25 fF: the 2 ns P2 delay after DEC} 20 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3700 0 0 {name=C33 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3670 0 0 {name=l506 lab=phase_clock}
C {lab_pin.sym} 300 3730 0 0 {name=l507 lab=VSS}
T {4 um square, about 25 fF: the 2 ns P2 delay after DEC} 320 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3700 0 0 {name=C34 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3670 0 0 {name=l508 lab=p1_late_mid}
C {lab_pin.sym} 600 3730 0 0 {name=l509 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 620 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3700 0 0 {name=C35 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3670 0 0 {name=l510 lab=p1_late}
C {lab_pin.sym} 900 3730 0 0 {name=l511 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 920 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3700 0 0 {name=C36 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3670 0 0 {name=l512 lab=p2_late_mid}
C {lab_pin.sym} 1200 3730 0 0 {name=l513 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 1220 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3700 0 0 {name=C37 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 3670 0 0 {name=l514 lab=p2_late}
C {lab_pin.sym} 1500 3730 0 0 {name=l515 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 1520 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3700 0 0 {name=C38 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 3670 0 0 {name=l516 lab=rug_late_mid}
C {lab_pin.sym} 1800 3730 0 0 {name=l517 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 1820 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3700 0 0 {name=C39 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3670 0 0 {name=l518 lab=rug_late}
C {lab_pin.sym} 2100 3730 0 0 {name=l519 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 2120 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3700 0 0 {name=C40 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 3670 0 0 {name=l520 lab=rth_late_mid}
C {lab_pin.sym} 2400 3730 0 0 {name=l521 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 2420 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 3700 0 0 {name=C41 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 3670 0 0 {name=l522 lab=rth_late}
C {lab_pin.sym} 2700 3730 0 0 {name=l523 lab=VSS}
T {3.5 um square, about 20 fF: the non-overlap delay} 2720 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 3700 0 0 {name=C42 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 3670 0 0 {name=l524 lab=start_half_mid}
C {lab_pin.sym} 3000 3730 0 0 {name=l525 lab=VSS}
T {8.5 um square, about 0.11 pF: PDS of about 20 ns, ten time constants of the start switch, inside the 50 ns reset} 3020 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 3700 0 0 {name=C43 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 3670 0 0 {name=l526 lab=start_half}
C {lab_pin.sym} 3300 3730 0 0 {name=l527 lab=VSS}
T {8.5 um square, about 0.11 pF: PDS of about 20 ns, ten time constants of the start switch, inside the 50 ns reset} 3320 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 3700 0 0 {name=C44 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 3670 0 0 {name=l528 lab=start_end_mid}
C {lab_pin.sym} 3600 3730 0 0 {name=l529 lab=VSS}
T {8.5 um square, about 0.11 pF: PDS of about 20 ns, ten time constants of the start switch, inside the 50 ns reset} 3620 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 3700 0 0 {name=C45 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 3670 0 0 {name=l530 lab=start_end}
C {lab_pin.sym} 3900 3730 0 0 {name=l531 lab=VSS}
T {8.5 um square, about 0.11 pF: PDS of about 20 ns, ten time constants of the start switch, inside the 50 ns reset} 3920 3690 0 0 0.2 0.2 {}
