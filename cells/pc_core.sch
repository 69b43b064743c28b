v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=PDB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=VCP}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=VCN}
C {opin.sym} -400 -420 0 0 {name=p10 lab=VINT}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=P1}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=DMP}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=CMB}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=RUG}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=RUGB}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=RTH}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=RTHB}
C {ipin.sym} -400 -240 0 0 {name=p19 lab=FB}
C {ipin.sym} -400 -220 0 0 {name=p20 lab=FBB}
C {ipin.sym} -400 -200 0 0 {name=p21 lab=PDS}
C {ipin.sym} -400 -180 0 0 {name=p22 lab=VTHR}
C {ipin.sym} -400 -160 0 0 {name=p23 lab=YIN}
C {ipin.sym} -400 -140 0 0 {name=p24 lab=YCM}
T {OTA load} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ML1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=load}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {VBP unit, six carry 24 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=ML2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=load}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VDD}
T {VBP unit, six carry 24 uA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=ML3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=load}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {VBP unit, six carry 24 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=ML4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=load}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
T {VBP unit, six carry 24 uA} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=ML5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=load}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
T {VBP unit, six carry 24 uA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=ML6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=load}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
T {VBP unit, six carry 24 uA} 1640 40 0 0 0.2 0.2 {}
T {OTA load cascode} -40 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MC1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=load}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VINT}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VDD}
T {two VCP units, shared drain} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MC2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l29 lab=load}
C {lab_pin.sym} 300 240 0 0 {name=l30 lab=VCP}
C {lab_pin.sym} 340 270 0 0 {name=l31 lab=VINT}
C {lab_pin.sym} 340 240 0 0 {name=l32 lab=VDD}
T {two VCP units, shared drain} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MC3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l33 lab=load}
C {lab_pin.sym} 620 240 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 660 270 0 0 {name=l35 lab=VINT}
C {lab_pin.sym} 660 240 0 0 {name=l36 lab=VDD}
T {two VCP units, shared drain} 680 280 0 0 0.2 0.2 {}
T {OTA cascode, upper} -40 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MKU1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l37 lab=VINT}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 20 510 0 0 {name=l39 lab=casc}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=VSS}
T {self-cascode top, 2x W/L of MK1, cascode gain} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=MKU2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l41 lab=VINT}
C {lab_pin.sym} 300 480 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 340 510 0 0 {name=l43 lab=casc}
C {lab_pin.sym} 340 480 0 0 {name=l44 lab=VSS}
T {self-cascode top, 2x W/L of MK1, cascode gain} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=MKU3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l45 lab=VINT}
C {lab_pin.sym} 620 480 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 660 510 0 0 {name=l47 lab=casc}
C {lab_pin.sym} 660 480 0 0 {name=l48 lab=VSS}
T {self-cascode top, 2x W/L of MK1, cascode gain} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MKU4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l49 lab=VINT}
C {lab_pin.sym} 940 480 0 0 {name=l50 lab=VCN}
C {lab_pin.sym} 980 510 0 0 {name=l51 lab=casc}
C {lab_pin.sym} 980 480 0 0 {name=l52 lab=VSS}
T {self-cascode top, 2x W/L of MK1, cascode gain} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MKU5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l53 lab=VINT}
C {lab_pin.sym} 1260 480 0 0 {name=l54 lab=VCN}
C {lab_pin.sym} 1300 510 0 0 {name=l55 lab=casc}
C {lab_pin.sym} 1300 480 0 0 {name=l56 lab=VSS}
T {self-cascode top, 2x W/L of MK1, cascode gain} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MKU6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l57 lab=VINT}
C {lab_pin.sym} 1580 480 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 1620 510 0 0 {name=l59 lab=casc}
C {lab_pin.sym} 1620 480 0 0 {name=l60 lab=VSS}
T {self-cascode top, 2x W/L of MK1, cascode gain} 1640 520 0 0 0.2 0.2 {}
T {OTA cascode, lower} -40 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MK1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l61 lab=casc}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=VCN}
C {lab_pin.sym} 20 750 0 0 {name=l63 lab=drain}
C {lab_pin.sym} 20 720 0 0 {name=l64 lab=VSS}
T {VCN unit, input drain at 0.2 V} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=MK2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l65 lab=casc}
C {lab_pin.sym} 300 720 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 340 750 0 0 {name=l67 lab=drain}
C {lab_pin.sym} 340 720 0 0 {name=l68 lab=VSS}
T {VCN unit, input drain at 0.2 V} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MK3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l69 lab=casc}
C {lab_pin.sym} 620 720 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 660 750 0 0 {name=l71 lab=drain}
C {lab_pin.sym} 660 720 0 0 {name=l72 lab=VSS}
T {VCN unit, input drain at 0.2 V} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MK4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l73 lab=casc}
C {lab_pin.sym} 940 720 0 0 {name=l74 lab=VCN}
C {lab_pin.sym} 980 750 0 0 {name=l75 lab=drain}
C {lab_pin.sym} 980 720 0 0 {name=l76 lab=VSS}
T {VCN unit, input drain at 0.2 V} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=MK5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l77 lab=casc}
C {lab_pin.sym} 1260 720 0 0 {name=l78 lab=VCN}
C {lab_pin.sym} 1300 750 0 0 {name=l79 lab=drain}
C {lab_pin.sym} 1300 720 0 0 {name=l80 lab=VSS}
T {VCN unit, input drain at 0.2 V} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MK6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l81 lab=casc}
C {lab_pin.sym} 1580 720 0 0 {name=l82 lab=VCN}
C {lab_pin.sym} 1620 750 0 0 {name=l83 lab=drain}
C {lab_pin.sym} 1620 720 0 0 {name=l84 lab=VSS}
T {VCN unit, input drain at 0.2 V} 1640 760 0 0 0.2 0.2 {}
T {OTA input} -40 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MU1 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l85 lab=drain}
C {lab_pin.sym} -20 960 0 0 {name=l86 lab=IN}
C {lab_pin.sym} 20 990 0 0 {name=l87 lab=low}
C {lab_pin.sym} 20 960 0 0 {name=l88 lab=VSS}
T {self-cascode top, 4x W/L of MI1, gain past 60 dB} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=MI1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 930 0 0 {name=l89 lab=low}
C {lab_pin.sym} 300 960 0 0 {name=l90 lab=IN}
C {lab_pin.sym} 340 990 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 340 960 0 0 {name=l92 lab=VSS}
T {weak inversion for gm1, short as MU1 shields it} 360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 960 0 0 {name=MU2 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 930 0 0 {name=l93 lab=drain}
C {lab_pin.sym} 620 960 0 0 {name=l94 lab=IN}
C {lab_pin.sym} 660 990 0 0 {name=l95 lab=low}
C {lab_pin.sym} 660 960 0 0 {name=l96 lab=VSS}
T {self-cascode top, 4x W/L of MI1, gain past 60 dB} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MI2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 0 {name=l97 lab=low}
C {lab_pin.sym} 940 960 0 0 {name=l98 lab=IN}
C {lab_pin.sym} 980 990 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 980 960 0 0 {name=l100 lab=VSS}
T {weak inversion for gm1, short as MU1 shields it} 1000 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MU3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l101 lab=drain}
C {lab_pin.sym} 1260 960 0 0 {name=l102 lab=IN}
C {lab_pin.sym} 1300 990 0 0 {name=l103 lab=low}
C {lab_pin.sym} 1300 960 0 0 {name=l104 lab=VSS}
T {self-cascode top, 4x W/L of MI1, gain past 60 dB} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MI3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l105 lab=low}
C {lab_pin.sym} 1580 960 0 0 {name=l106 lab=IN}
C {lab_pin.sym} 1620 990 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1620 960 0 0 {name=l108 lab=VSS}
T {weak inversion for gm1, short as MU1 shields it} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 960 0 0 {name=MU4 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 0 {name=l109 lab=drain}
C {lab_pin.sym} 1900 960 0 0 {name=l110 lab=IN}
C {lab_pin.sym} 1940 990 0 0 {name=l111 lab=low}
C {lab_pin.sym} 1940 960 0 0 {name=l112 lab=VSS}
T {self-cascode top, 4x W/L of MI1, gain past 60 dB} 1960 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 960 0 0 {name=MI4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 930 0 0 {name=l113 lab=low}
C {lab_pin.sym} 2220 960 0 0 {name=l114 lab=IN}
C {lab_pin.sym} 2260 990 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2260 960 0 0 {name=l116 lab=VSS}
T {weak inversion for gm1, short as MU1 shields it} 2280 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 960 0 0 {name=MU5 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 930 0 0 {name=l117 lab=drain}
C {lab_pin.sym} 2540 960 0 0 {name=l118 lab=IN}
C {lab_pin.sym} 2580 990 0 0 {name=l119 lab=low}
C {lab_pin.sym} 2580 960 0 0 {name=l120 lab=VSS}
T {self-cascode top, 4x W/L of MI1, gain past 60 dB} 2600 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 960 0 0 {name=MI5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 930 0 0 {name=l121 lab=low}
C {lab_pin.sym} 2860 960 0 0 {name=l122 lab=IN}
C {lab_pin.sym} 2900 990 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2900 960 0 0 {name=l124 lab=VSS}
T {weak inversion for gm1, short as MU1 shields it} 2920 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 960 0 0 {name=MU6 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l125 lab=drain}
C {lab_pin.sym} 3180 960 0 0 {name=l126 lab=IN}
C {lab_pin.sym} 3220 990 0 0 {name=l127 lab=low}
C {lab_pin.sym} 3220 960 0 0 {name=l128 lab=VSS}
T {self-cascode top, 4x W/L of MI1, gain past 60 dB} 3240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 960 0 0 {name=MI6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 930 0 0 {name=l129 lab=low}
C {lab_pin.sym} 3500 960 0 0 {name=l130 lab=IN}
C {lab_pin.sym} 3540 990 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3540 960 0 0 {name=l132 lab=VSS}
T {weak inversion for gm1, short as MU1 shields it} 3560 1000 0 0 0.2 0.2 {}
T {feedback capacitor} -40 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CF1 model=cap_cmim w=2.78u l=2.78u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l133 lab=y}
C {lab_pin.sym} 0 1230 0 0 {name=l134 lab=x}
T {cup unit, four make C_f, input plate y} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1200 0 0 {name=CF2 model=cap_cmim w=2.78u l=2.78u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l135 lab=y}
C {lab_pin.sym} 320 1230 0 0 {name=l136 lab=x}
T {cup unit, four make C_f} 360 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1200 0 0 {name=CF3 model=cap_cmim w=2.78u l=2.78u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l137 lab=y}
C {lab_pin.sym} 640 1230 0 0 {name=l138 lab=x}
T {cup unit, four make C_f} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CF4 model=cap_cmim w=2.78u l=2.78u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l139 lab=y}
C {lab_pin.sym} 960 1230 0 0 {name=l140 lab=x}
T {cup unit, four make C_f} 1000 1240 0 0 0.2 0.2 {}
T {FB and RTH gates, RTH forces VINT to VTHR while y is detached} -40 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MFBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l141 lab=x}
C {lab_pin.sym} -20 1440 0 0 {name=l142 lab=FB}
C {lab_pin.sym} 20 1470 0 0 {name=l143 lab=VINT}
C {lab_pin.sym} 20 1440 0 0 {name=l144 lab=VSS}
T {settles 48 fF in well under 1 ns} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MFBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 0 {name=l145 lab=x}
C {lab_pin.sym} 300 1440 0 0 {name=l146 lab=FBB}
C {lab_pin.sym} 340 1470 0 0 {name=l147 lab=VINT}
C {lab_pin.sym} 340 1440 0 0 {name=l148 lab=VDD}
T {covers the upper window} 360 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=MRTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 0 {name=l149 lab=x}
C {lab_pin.sym} 620 1440 0 0 {name=l150 lab=RTH}
C {lab_pin.sym} 660 1470 0 0 {name=l151 lab=VTHR}
C {lab_pin.sym} 660 1440 0 0 {name=l152 lab=VSS}
T {both halves weak at ss, still under 2 ns} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MRTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 0 {name=l153 lab=x}
C {lab_pin.sym} 940 1440 0 0 {name=l154 lab=RTHB}
C {lab_pin.sym} 980 1470 0 0 {name=l155 lab=VTHR}
C {lab_pin.sym} 980 1440 0 0 {name=l156 lab=VDD}
T {as MRTN} 1000 1480 0 0 0.2 0.2 {}
T {C_f input plate} 1280 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MSY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 0 {name=l301 lab=y}
C {lab_pin.sym} 1260 1440 0 0 {name=l302 lab=YIN}
C {lab_pin.sym} 1300 1470 0 0 {name=l303 lab=IN}
C {lab_pin.sym} 1300 1440 0 0 {name=l304 lab=VSS}
T {minimum width, its channel charge stays on C_f at each reattach} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l305 lab=y}
C {lab_pin.sym} 1580 1440 0 0 {name=l306 lab=YCM}
C {lab_pin.sym} 1620 1470 0 0 {name=l307 lab=vcm}
C {lab_pin.sym} 1620 1440 0 0 {name=l308 lab=VSS}
T {clears C_f to V_CM - VTHR, 50 ns for 48 fF} 1640 1480 0 0 0.2 0.2 {}
T {T-switch} -40 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l157 lab=IN}
C {lab_pin.sym} -20 1680 0 0 {name=l158 lab=RUG}
C {lab_pin.sym} 20 1710 0 0 {name=l159 lab=mid}
C {lab_pin.sym} 20 1680 0 0 {name=l160 lab=VSS}
T {small charge into IN} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1680 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1650 0 0 {name=l161 lab=mid}
C {lab_pin.sym} 300 1680 0 0 {name=l162 lab=RUG}
C {lab_pin.sym} 340 1710 0 0 {name=l163 lab=VINT}
C {lab_pin.sym} 340 1680 0 0 {name=l164 lab=VSS}
T {reset path, a few kohm is enough} 360 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l165 lab=mid}
C {lab_pin.sym} 620 1680 0 0 {name=l166 lab=RUGB}
C {lab_pin.sym} 660 1710 0 0 {name=l167 lab=vcm}
C {lab_pin.sym} 660 1680 0 0 {name=l168 lab=VSS}
T {holds MT1 at zero VDS when open} 680 1720 0 0 0.2 0.2 {}
T {cup} -40 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CCUP model=cap_cmim w=2.78u l=2.78u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l169 lab=pb}
C {lab_pin.sym} 0 1950 0 0 {name=l170 lab=pa}
T {one unit, bottom plate on pa} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1920 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1890 0 0 {name=l171 lab=pa}
C {lab_pin.sym} 300 1920 0 0 {name=l172 lab=P1}
C {lab_pin.sym} 340 1950 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 340 1920 0 0 {name=l174 lab=VSS}
T {settles 12 fF in under 1 ns} 360 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1920 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1890 0 0 {name=l175 lab=pa}
C {lab_pin.sym} 620 1920 0 0 {name=l176 lab=P2}
C {lab_pin.sym} 660 1950 0 0 {name=l177 lab=VREF}
C {lab_pin.sym} 660 1920 0 0 {name=l178 lab=VSS}
T {settles 12 fF in under 1 ns} 680 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1920 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 0 {name=l179 lab=pb}
C {lab_pin.sym} 940 1920 0 0 {name=l180 lab=CMB}
C {lab_pin.sym} 980 1950 0 0 {name=l181 lab=vcm}
C {lab_pin.sym} 980 1920 0 0 {name=l182 lab=VSS}
T {settles 12 fF in under 1 ns} 1000 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1920 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 0 {name=l183 lab=pb}
C {lab_pin.sym} 1260 1920 0 0 {name=l184 lab=DMP}
C {lab_pin.sym} 1300 1950 0 0 {name=l185 lab=IN}
C {lab_pin.sym} 1300 1920 0 0 {name=l186 lab=VSS}
T {small charge into IN} 1320 1960 0 0 0.2 0.2 {}
T {start switch} -40 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MS l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l187 lab=IN}
C {lab_pin.sym} -20 2160 0 0 {name=l188 lab=PDS}
C {lab_pin.sym} 20 2190 0 0 {name=l189 lab=PDB}
C {lab_pin.sym} 20 2160 0 0 {name=l190 lab=VSS}
T {about 1 ns with 5.1 pF, so PDS empties an overload in ten time constants} 40 2200 0 0 0.2 0.2 {}
T {V_CM replica} -40 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MVL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l192 lab=VBP}
C {lab_pin.sym} 20 2430 0 0 {name=l193 lab=vcm_load}
C {lab_pin.sym} 20 2400 0 0 {name=l194 lab=VDD}
T {one VBP unit} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=MVC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 0 {name=l195 lab=vcm_load}
C {lab_pin.sym} 300 2400 0 0 {name=l196 lab=VCP}
C {lab_pin.sym} 340 2430 0 0 {name=l197 lab=vcm_top}
C {lab_pin.sym} 340 2400 0 0 {name=l198 lab=VDD}
T {as MC1} 360 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MVKU l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l199 lab=vcm_top}
C {lab_pin.sym} 620 2400 0 0 {name=l200 lab=VCN}
C {lab_pin.sym} 660 2430 0 0 {name=l201 lab=vcm_casc}
C {lab_pin.sym} 660 2400 0 0 {name=l202 lab=VSS}
T {as MKU1} 680 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MVK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l203 lab=vcm_casc}
C {lab_pin.sym} 940 2400 0 0 {name=l204 lab=VCN}
C {lab_pin.sym} 980 2430 0 0 {name=l205 lab=vcm_drain}
C {lab_pin.sym} 980 2400 0 0 {name=l206 lab=VSS}
T {as MK1} 1000 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MVU l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l207 lab=vcm_drain}
C {lab_pin.sym} 1260 2400 0 0 {name=l208 lab=vcm}
C {lab_pin.sym} 1300 2430 0 0 {name=l209 lab=vcm_low}
C {lab_pin.sym} 1300 2400 0 0 {name=l210 lab=VSS}
T {as MU1} 1320 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MVI l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l211 lab=vcm_low}
C {lab_pin.sym} 1580 2400 0 0 {name=l212 lab=vcm}
C {lab_pin.sym} 1620 2430 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l214 lab=VSS}
T {as MI1} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2400 0 0 {name=MVF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1900 2400 0 0 {name=l216 lab=vcm_top}
C {lab_pin.sym} 1940 2430 0 0 {name=l217 lab=vcm}
C {lab_pin.sym} 1940 2400 0 0 {name=l218 lab=VSS}
T {follower, keeps the replica cascodes saturated} 1960 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2400 0 0 {name=MVS l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2370 0 0 {name=l219 lab=vcm}
C {lab_pin.sym} 2220 2400 0 0 {name=l220 lab=vcm}
C {lab_pin.sym} 2260 2430 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 2260 2400 0 0 {name=l222 lab=VSS}
T {follower sink, about I_REF/2} 2280 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2560 2400 0 0 {name=CVZ model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2560 2370 0 0 {name=l223 lab=vcm_top}
C {lab_pin.sym} 2560 2430 0 0 {name=l224 lab=VSS}
T {0.6 pF, dominant pole of the V_CM loop} 2600 2440 0 0 0.2 0.2 {}
T {PDB replica} -40 2560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MPL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l226 lab=VBP}
C {lab_pin.sym} 20 2670 0 0 {name=l227 lab=pdb_load}
C {lab_pin.sym} 20 2640 0 0 {name=l228 lab=VDD}
T {one VBP unit} 40 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2640 0 0 {name=MPC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2610 0 0 {name=l229 lab=pdb_load}
C {lab_pin.sym} 300 2640 0 0 {name=l230 lab=VCP}
C {lab_pin.sym} 340 2670 0 0 {name=l231 lab=PDB}
C {lab_pin.sym} 340 2640 0 0 {name=l232 lab=VDD}
T {as MC1} 360 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2640 0 0 {name=MPKU l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2610 0 0 {name=l233 lab=PDB}
C {lab_pin.sym} 620 2640 0 0 {name=l234 lab=VCN}
C {lab_pin.sym} 660 2670 0 0 {name=l235 lab=pdb_casc}
C {lab_pin.sym} 660 2640 0 0 {name=l236 lab=VSS}
T {as MKU1} 680 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2640 0 0 {name=MPK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 0 {name=l237 lab=pdb_casc}
C {lab_pin.sym} 940 2640 0 0 {name=l238 lab=VCN}
C {lab_pin.sym} 980 2670 0 0 {name=l239 lab=pdb_drain}
C {lab_pin.sym} 980 2640 0 0 {name=l240 lab=VSS}
T {as MK1} 1000 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=MPU l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 0 {name=l241 lab=pdb_drain}
C {lab_pin.sym} 1260 2640 0 0 {name=l242 lab=PDB}
C {lab_pin.sym} 1300 2670 0 0 {name=l243 lab=pdb_low}
C {lab_pin.sym} 1300 2640 0 0 {name=l244 lab=VSS}
T {as MU1} 1320 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2640 0 0 {name=MPI l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 0 {name=l245 lab=pdb_low}
C {lab_pin.sym} 1580 2640 0 0 {name=l246 lab=PDB}
C {lab_pin.sym} 1620 2670 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1620 2640 0 0 {name=l248 lab=VSS}
T {as MI1} 1640 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2640 0 0 {name=MDP1 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2610 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1900 2640 0 0 {name=l250 lab=PDB}
C {lab_pin.sym} 1940 2670 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 1940 2640 0 0 {name=l252 lab=VDD}
T {1.2 pF, two keep the loop margin} 1960 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2640 0 0 {name=MDP2 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2610 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 2220 2640 0 0 {name=l254 lab=PDB}
C {lab_pin.sym} 2260 2670 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 2260 2640 0 0 {name=l256 lab=VDD}
T {1.2 pF, two keep the loop margin} 2280 2680 0 0 0.2 0.2 {}
T {wire loads} -40 2800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=CWI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l257 lab=IN}
C {lab_pin.sym} 0 2910 0 0 {name=l258 lab=VSS}
T {summing node routing} 40 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2880 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2850 0 0 {name=l259 lab=VINT}
C {lab_pin.sym} 320 2910 0 0 {name=l260 lab=VSS}
T {output to comparator} 360 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2880 0 0 {name=CWX model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 2850 0 0 {name=l261 lab=x}
C {lab_pin.sym} 640 2910 0 0 {name=l262 lab=VSS}
T {C_f output plate} 680 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2880 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 2850 0 0 {name=l263 lab=pa}
C {lab_pin.sym} 960 2910 0 0 {name=l264 lab=VSS}
T {plate A} 1000 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2880 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 2850 0 0 {name=l265 lab=pb}
C {lab_pin.sym} 1280 2910 0 0 {name=l266 lab=VSS}
T {plate B} 1320 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2880 0 0 {name=CWV model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2850 0 0 {name=l267 lab=vcm}
C {lab_pin.sym} 1600 2910 0 0 {name=l268 lab=VSS}
T {V_CM line} 1640 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 2880 0 0 {name=CWY model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 2850 0 0 {name=l309 lab=y}
C {lab_pin.sym} 1920 2910 0 0 {name=l310 lab=VSS}
T {C_f input plate} 1960 2920 0 0 0.2 0.2 {}
