v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pc_bias: beta multiplier, cascode lines and VTH} -600 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -560 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -980 0 0 {name=p2 lab=VSS}
C {opin.sym} -560 -960 0 0 {name=p3 lab=VBP}
C {opin.sym} -560 -940 0 0 {name=p4 lab=VCP}
C {opin.sym} -560 -920 0 0 {name=p5 lab=VCN}
C {opin.sym} -560 -900 0 0 {name=p6 lab=VTH}
C {opin.sym} -560 -880 0 0 {name=p7 lab=VTHR}
T {Beta multiplier} -600 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -700 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -730 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -480 -670 0 0 {name=l2 lab=VN}
C {lab_pin.sym} -520 -700 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -480 -700 0 0 {name=l4 lab=VDD}
T {VBP unit, mirrors M4 into M1} -450 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -730 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -80 -670 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -120 -700 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} -80 -700 0 0 {name=l8 lab=VDD}
T {VBP unit, copied 1:1 by every load} -50 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -450 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -480 0 0 {name=l9 lab=VN}
C {lab_pin.sym} -480 -420 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -520 -450 0 0 {name=l11 lab=VN}
C {lab_pin.sym} -480 -450 0 0 {name=l12 lab=VSS}
T {weak inversion, so I_REF is near PTAT/R} -450 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -450 0 0 {name=M2A l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -480 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} -80 -420 0 0 {name=l14 lab=S2}
C {lab_pin.sym} -120 -450 0 0 {name=l15 lab=VN}
C {lab_pin.sym} -80 -450 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -450 0 0 {name=M2B l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -480 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 80 -420 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 40 -450 0 0 {name=l19 lab=VN}
C {lab_pin.sym} 80 -450 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -450 0 0 {name=M2C l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -480 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 240 -420 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 200 -450 0 0 {name=l23 lab=VN}
C {lab_pin.sym} 240 -450 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -450 0 0 {name=M2D l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -480 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 400 -420 0 0 {name=l26 lab=S2}
C {lab_pin.sym} 360 -450 0 0 {name=l27 lab=VN}
C {lab_pin.sym} 400 -450 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -450 0 0 {name=M2E l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -480 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 560 -420 0 0 {name=l30 lab=S2}
C {lab_pin.sym} 520 -450 0 0 {name=l31 lab=VN}
C {lab_pin.sym} 560 -450 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -450 0 0 {name=M2F l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 720 -420 0 0 {name=l34 lab=S2}
C {lab_pin.sym} 680 -450 0 0 {name=l35 lab=VN}
C {lab_pin.sym} 720 -450 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -450 0 0 {name=M2G l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -480 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 880 -420 0 0 {name=l38 lab=S2}
C {lab_pin.sym} 840 -450 0 0 {name=l39 lab=VN}
C {lab_pin.sym} 880 -450 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -450 0 0 {name=M2H l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -480 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 1040 -420 0 0 {name=l42 lab=S2}
C {lab_pin.sym} 1000 -450 0 0 {name=l43 lab=VN}
C {lab_pin.sym} 1040 -450 0 0 {name=l44 lab=VSS}
T {M2A to M2H: K = 8 whole M1 units, because VT shifts with width} -100 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -250 0 0 {name=R1 w=0.5u l=10.2u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} -100 -280 0 0 {name=l45 lab=S2}
C {lab_pin.sym} -100 -220 0 0 {name=l46 lab=VSS}
T {4 segments set I_REF, 3.55 uA at tt} -70 -270 0 0 0.2 0.2 {}
T {Start-up} -600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=M8 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -480 30 0 0 {name=l48 lab=X1}
C {lab_pin.sym} -520 0 0 0 {name=l49 lab=VCN}
C {lab_pin.sym} -480 0 0 0 {name=l50 lab=VDD}
T {pull-up, about 10 nA once VCN is up} -450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 160 0 0 {name=M9 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 130 0 0 {name=l51 lab=X1}
C {lab_pin.sym} -480 190 0 0 {name=l52 lab=X}
C {lab_pin.sym} -520 160 0 0 {name=l53 lab=VCN}
C {lab_pin.sym} -480 160 0 0 {name=l54 lab=VDD}
T {second half of the pull-up} -450 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l55 lab=X}
C {lab_pin.sym} -80 130 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l57 lab=VN}
C {lab_pin.sym} -80 100 0 0 {name=l58 lab=VSS}
T {outsinks the pull-up once VN is up} -50 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 320 130 0 0 {name=l60 lab=VN}
C {lab_pin.sym} 280 100 0 0 {name=l61 lab=X}
C {lab_pin.sym} 320 100 0 0 {name=l62 lab=VSS}
T {injects from VBP into VN while X is high} 350 80 0 0 0.2 0.2 {}
T {VCP line} -600 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -500 450 0 0 {name=R2 w=0.5u l=10.2u model=rppd body=VSS spiceprefix=X b=10 m=1}
C {lab_pin.sym} -500 420 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -500 480 0 0 {name=l64 lab=SP}
T {11 segments, I_REF drop near 0.2 V} -470 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 600 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 570 0 0 {name=l65 lab=SP}
C {lab_pin.sym} -480 630 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} -520 600 0 0 {name=l67 lab=VCP}
C {lab_pin.sym} -480 600 0 0 {name=l68 lab=VDD}
T {replica of the PMOS cascode unit} -450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 760 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 730 0 0 {name=l69 lab=VCP}
C {lab_pin.sym} -480 790 0 0 {name=l70 lab=SC}
C {lab_pin.sym} -520 760 0 0 {name=l71 lab=VCN}
C {lab_pin.sym} -480 760 0 0 {name=l72 lab=VSS}
T {copies the VCN branch current} -450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -480 900 0 0 {name=R3 w=0.5u l=10.2u model=rppd body=VSS spiceprefix=X b=10 m=1}
C {lab_pin.sym} -480 870 0 0 {name=l73 lab=SC}
C {lab_pin.sym} -480 930 0 0 {name=l74 lab=VSS}
T {same as R4} -450 880 0 0 0.2 0.2 {}
T {VCN line} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=M14 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 120 480 0 0 {name=l76 lab=VCN}
C {lab_pin.sym} 80 450 0 0 {name=l77 lab=VBP}
C {lab_pin.sym} 120 450 0 0 {name=l78 lab=VDD}
T {VBP unit, I_REF} 150 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 650 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 620 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} 120 680 0 0 {name=l80 lab=SN}
C {lab_pin.sym} 80 650 0 0 {name=l81 lab=VCN}
C {lab_pin.sym} 120 650 0 0 {name=l82 lab=VSS}
T {replica of the NMOS cascode unit} 150 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 850 0 0 {name=R4 w=0.5u l=10.2u model=rppd body=VSS spiceprefix=X b=10 m=1}
C {lab_pin.sym} 120 820 0 0 {name=l83 lab=SN}
C {lab_pin.sym} 120 880 0 0 {name=l84 lab=VSS}
T {11 segments, M15 source near 0.2 V} 150 830 0 0 0.2 0.2 {}
T {VTH divider} 600 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 700 450 0 0 {name=R5 w=0.5u l=22.2u model=rhigh body=VSS spiceprefix=X b=12 m=1}
C {lab_pin.sym} 700 420 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 700 480 0 0 {name=l86 lab=VTH}
T {13 segments of 22.2 um against 245 um below, VTH = 0.458 VDD, 0.8 uA} 730 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 650 0 0 {name=R6 w=0.5u l=21u model=rhigh body=VSS spiceprefix=X b=10 m=1}
C {lab_pin.sym} 700 620 0 0 {name=l87 lab=VTHR}
C {lab_pin.sym} 700 680 0 0 {name=l88 lab=VSS}
T {11 segments of 21 um} 730 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 550 0 0 {name=R6A w=0.5u l=13.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 520 0 0 {name=l331 lab=VTH}
C {lab_pin.sym} 1000 580 0 0 {name=l332 lab=VTHR}
T {VTHR = VTH - 0.025 VDD: VINT settles about half a packet under VTH} 1030 530 0 0 0.2 0.2 {}
T {Decoupling} 1500 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -700 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -730 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1600 -670 0 0 {name=l90 lab=VDD}
T {0.5 pF MIM. A PMOS gate cap is depleted at start-up.} 1630 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=C2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 0 {name=l91 lab=VCP}
C {lab_pin.sym} 1600 -470 0 0 {name=l92 lab=VDD}
T {0.25 pF} 1630 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=C3 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l93 lab=VCN}
C {lab_pin.sym} 1600 -270 0 0 {name=l94 lab=VSS}
T {0.25 pF} 1630 -320 0 0 0.2 0.2 {}
T {VTH decoupling, 11 pF. PMOS and NMOS gate leakage pull VTH in opposite directions, and the 5:4 split holds the net near 6 nA at ff_hot.} 1500 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=M16 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1570 30 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 1530 0 0 0 {name=l97 lab=VTH}
C {lab_pin.sym} 1570 0 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 0 0 0 {name=M17 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 -30 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1730 30 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1690 0 0 0 {name=l101 lab=VTH}
C {lab_pin.sym} 1730 0 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1870 0 0 0 {name=M18 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1890 -30 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1890 30 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1850 0 0 0 {name=l105 lab=VTH}
C {lab_pin.sym} 1890 0 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 0 0 0 {name=M19 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 -30 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2050 30 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 2010 0 0 0 {name=l109 lab=VTH}
C {lab_pin.sym} 2050 0 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2190 0 0 0 {name=M20 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2210 -30 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2210 30 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 2170 0 0 0 {name=l113 lab=VTH}
C {lab_pin.sym} 2210 0 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M21 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 170 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1570 230 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1530 200 0 0 {name=l117 lab=VTH}
C {lab_pin.sym} 1570 200 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 200 0 0 {name=M22 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 170 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1730 230 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1690 200 0 0 {name=l121 lab=VTH}
C {lab_pin.sym} 1730 200 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1870 200 0 0 {name=M23 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1890 170 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1890 230 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1850 200 0 0 {name=l125 lab=VTH}
C {lab_pin.sym} 1890 200 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 200 0 0 {name=M24 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 170 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2050 230 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2010 200 0 0 {name=l129 lab=VTH}
C {lab_pin.sym} 2050 200 0 0 {name=l130 lab=VSS}
T {VTHR decoupling, 5 pF, PMOS and NMOS in equal parts so that their gate leakage cancels. It takes the charge of VINT's node at each frame start.} 2350 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M25 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l334 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l335 lab=VTHR}
C {lab_pin.sym} 2420 0 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=M26 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 2580 30 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 2540 0 0 0 {name=l339 lab=VTHR}
C {lab_pin.sym} 2580 0 0 0 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M27 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 2420 230 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 2380 200 0 0 {name=l343 lab=VTHR}
C {lab_pin.sym} 2420 200 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 200 0 0 {name=M28 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 170 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 2580 230 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 2540 200 0 0 {name=l347 lab=VTHR}
C {lab_pin.sym} 2580 200 0 0 {name=l348 lab=VSS}
T {Wire loads} 1500 350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1550 450 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1550 420 0 0 {name=l131 lab=VN}
C {lab_pin.sym} 1550 480 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 450 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 420 0 0 {name=l133 lab=S2}
C {lab_pin.sym} 1700 480 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1850 450 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1850 420 0 0 {name=l135 lab=X}
C {lab_pin.sym} 1850 480 0 0 {name=l136 lab=VSS}
