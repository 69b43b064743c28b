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
C {ipin.sym} -600 -540 0 0 {name=p19 lab=RESTORE}
C {opin.sym} -600 -520 0 0 {name=p20 lab=YIN}
C {opin.sym} -600 -500 0 0 {name=p21 lab=YCM}
T {Switch-control phases} -600 -1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=CK}
T {comparator and phase clock, about 10 fF} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=capture_ramp}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VDD}
T {quick reset when CLK falls} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l7 lab=capture_ramp}
C {lab_pin.sym} 320 180 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 320 150 0 0 {name=l10 lab=VSS}
T {weak pull-down, timed by its MIM load} 340 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l11 lab=capture_ramp}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=dec_clock}
T {sharp edge for the flip-flop and the phases} 560 40 0 0 0.2 0.2 {}
T {DEC is captured 2.5 ns (ff_hot) to 5.8 ns (ss_cold) after CLK rises, later than the slowest comparator decision} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1000 -250 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -270 0 0 {name=l13 lab=FRST}
C {lab_pin.sym} 940 -230 0 0 {name=l14 lab=FIRE}
C {lab_pin.sym} 1060 -250 0 0 {name=l15 lab=dec_in}
T {FIRE and not FRST} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 0 0 0 {name=l16 lab=dec_clock}
C {lab_pin.sym} 1040 0 0 0 {name=l17 lab=dec_clock_n}
T {clock complement for the flip-flop} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=M13 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l18 lab=master}
C {lab_pin.sym} 1320 -120 0 0 {name=l19 lab=dec_in}
C {lab_pin.sym} 1280 -150 0 0 {name=l20 lab=dec_clock_n}
C {lab_pin.sym} 1320 -150 0 0 {name=l21 lab=VSS}
T {master input gate, conducts while dec_clock is low} 1340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M14 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=dec_in}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=master}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=dec_clock}
C {lab_pin.sym} 1320 0 0 0 {name=l25 lab=VDD}
T {master input gate, PMOS half} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=M15 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1620 -120 0 0 {name=l27 lab=master_n}
C {lab_pin.sym} 1580 -150 0 0 {name=l28 lab=master}
C {lab_pin.sym} 1620 -150 0 0 {name=l29 lab=VDD}
T {master inverter} 1640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M16 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l30 lab=master_n}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=master}
C {lab_pin.sym} 1620 0 0 0 {name=l33 lab=VSS}
T {master inverter} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1920 -120 0 0 {name=l35 lab=master_fb}
C {lab_pin.sym} 1880 -150 0 0 {name=l36 lab=master_n}
C {lab_pin.sym} 1920 -150 0 0 {name=l37 lab=VDD}
T {weak keeper inverter of the master} 1940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l38 lab=master_fb}
C {lab_pin.sym} 1920 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l40 lab=master_n}
C {lab_pin.sym} 1920 0 0 0 {name=l41 lab=VSS}
T {weak keeper inverter of the master} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l42 lab=master_fb}
C {lab_pin.sym} 2220 -120 0 0 {name=l43 lab=master}
C {lab_pin.sym} 2180 -150 0 0 {name=l44 lab=dec_clock}
C {lab_pin.sym} 2220 -150 0 0 {name=l45 lab=VSS}
T {master keeper gate, conducts while dec_clock is high} 2240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l46 lab=master}
C {lab_pin.sym} 2220 30 0 0 {name=l47 lab=master_fb}
C {lab_pin.sym} 2180 0 0 0 {name=l48 lab=dec_clock_n}
C {lab_pin.sym} 2220 0 0 0 {name=l49 lab=VDD}
T {master keeper gate, PMOS half} 2240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=M21 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l50 lab=slave}
C {lab_pin.sym} 1320 280 0 0 {name=l51 lab=master_n}
C {lab_pin.sym} 1280 250 0 0 {name=l52 lab=dec_clock}
C {lab_pin.sym} 1320 250 0 0 {name=l53 lab=VSS}
T {slave input gate, conducts while dec_clock is high} 1340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M22 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l54 lab=master_n}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=slave}
C {lab_pin.sym} 1280 400 0 0 {name=l56 lab=dec_clock_n}
C {lab_pin.sym} 1320 400 0 0 {name=l57 lab=VDD}
T {slave input gate, PMOS half} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M23 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1620 280 0 0 {name=l59 lab=DEC}
C {lab_pin.sym} 1580 250 0 0 {name=l60 lab=slave}
C {lab_pin.sym} 1620 250 0 0 {name=l61 lab=VDD}
T {output inverter, drives DMP, CMB and the counter like a kit inv_1} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M24 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l62 lab=DEC}
C {lab_pin.sym} 1620 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=slave}
C {lab_pin.sym} 1620 400 0 0 {name=l65 lab=VSS}
T {output inverter, NMOS half} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 250 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 220 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1920 280 0 0 {name=l67 lab=slave_fb}
C {lab_pin.sym} 1880 250 0 0 {name=l68 lab=DEC}
C {lab_pin.sym} 1920 250 0 0 {name=l69 lab=VDD}
T {weak keeper inverter of the slave} 1940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l70 lab=slave_fb}
C {lab_pin.sym} 1920 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=l72 lab=DEC}
C {lab_pin.sym} 1920 400 0 0 {name=l73 lab=VSS}
T {weak keeper inverter of the slave} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 0 {name=l74 lab=slave_fb}
C {lab_pin.sym} 2220 280 0 0 {name=l75 lab=slave}
C {lab_pin.sym} 2180 250 0 0 {name=l76 lab=dec_clock_n}
C {lab_pin.sym} 2220 250 0 0 {name=l77 lab=VSS}
T {slave keeper gate, conducts while dec_clock is low} 2240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l78 lab=slave}
C {lab_pin.sym} 2220 430 0 0 {name=l79 lab=slave_fb}
C {lab_pin.sym} 2180 400 0 0 {name=l80 lab=dec_clock}
C {lab_pin.sym} 2220 400 0 0 {name=l81 lab=VDD}
T {slave keeper gate, PMOS half} 2240 380 0 0 0.2 0.2 {}
T {DEC register: no reset, as DEC is written every period} 1300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 320 530 0 0 {name=l83 lab=settle_ramp}
C {lab_pin.sym} 280 500 0 0 {name=l84 lab=dec_clock}
C {lab_pin.sym} 320 500 0 0 {name=l85 lab=VDD}
T {settled: DEC has left the flip-flop} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l86 lab=settle_ramp}
C {lab_pin.sym} 320 680 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 280 650 0 0 {name=l88 lab=dec_clock}
C {lab_pin.sym} 320 650 0 0 {name=l89 lab=VSS}
T {L = 0.5 um, timed by its MIM load} 340 630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 500 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 500 0 0 {name=l90 lab=settle_ramp}
C {lab_pin.sym} 640 500 0 0 {name=l91 lab=settled}
T {settled, 0.7 ns to 2.6 ns after dec_clock} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 320 930 0 0 {name=l93 lab=guard_ramp}
C {lab_pin.sym} 280 900 0 0 {name=l94 lab=settled}
C {lab_pin.sym} 320 900 0 0 {name=l95 lab=VDD}
T {quick reset when settled falls} 340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=l96 lab=guard_ramp}
C {lab_pin.sym} 320 1080 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 280 1050 0 0 {name=l98 lab=settled}
C {lab_pin.sym} 320 1050 0 0 {name=l99 lab=VSS}
T {guard: the non-overlap delay, timed by its MIM load} 340 1030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 900 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 900 0 0 {name=l100 lab=guard_ramp}
C {lab_pin.sym} 640 900 0 0 {name=l101 lab=guard}
T {guard rises 1 ns to 2.2 ns after settled, falls with it} 560 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 500 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 480 0 0 {name=l102 lab=dec_clock}
C {lab_pin.sym} 940 520 0 0 {name=l103 lab=settled}
C {lab_pin.sym} 1060 500 0 0 {name=l104 lab=P1}
T {P1 falls with dec_clock, rises with CMB after settled falls} 960 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 750 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 730 0 0 {name=l105 lab=dec_clock}
C {lab_pin.sym} 940 770 0 0 {name=l106 lab=guard}
C {lab_pin.sym} 1060 750 0 0 {name=l107 lab=P2}
T {P2 rises after guard, falls with dec_clock} 960 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 1000 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 980 0 0 {name=l108 lab=P2}
C {lab_pin.sym} 940 1020 0 0 {name=l109 lab=DEC}
C {lab_pin.sym} 1060 1000 0 0 {name=l110 lab=DMP}
T {DMP = P2 and DEC} 960 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 1250 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 1230 0 0 {name=l111 lab=DEC}
C {lab_pin.sym} 940 1270 0 0 {name=l112 lab=settled}
C {lab_pin.sym} 1060 1250 0 0 {name=l113 lab=CMB}
T {CMB opens once DEC has settled, closes after DMP opens} 960 1290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1600 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1580 0 0 {name=l114 lab=FRST}
C {lab_pin.sym} -60 1620 0 0 {name=l115 lab=CK}
C {lab_pin.sym} 60 1600 0 0 {name=l116 lab=rug_n}
T {first half of a period with FRST} -40 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 1600 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 1580 0 0 {name=l117 lab=restoring}
C {lab_pin.sym} 240 1620 0 0 {name=l201 lab=FBB}
C {lab_pin.sym} 360 1600 0 0 {name=l118 lab=RUG}
T {RUG: unity gain through the restore periods, once FB has opened, and in reset, so that the operating point is defined} 260 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1600 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 1600 0 0 {name=l119 lab=RUG}
C {lab_pin.sym} 640 1600 0 0 {name=l120 lab=RUGB}
T {switches after RUG} 560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 320 1930 0 0 {name=l122 lab=rth_ramp}
C {lab_pin.sym} 280 1900 0 0 {name=l123 lab=RUG}
C {lab_pin.sym} 320 1900 0 0 {name=l124 lab=VDD}
T {RTH opens 1.3 ns or more after RUG} 340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2050 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2020 0 0 {name=l125 lab=rth_ramp}
C {lab_pin.sym} 320 2080 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 280 2050 0 0 {name=l127 lab=RUG}
C {lab_pin.sym} 320 2050 0 0 {name=l128 lab=VSS}
T {RTH closes with RUG} 340 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1900 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 1900 0 0 {name=l129 lab=rth_ramp}
C {lab_pin.sym} 640 1900 0 0 {name=l130 lab=rth_restore}
T {RUG with a late fall} 560 1940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 1900 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 1900 0 0 {name=l131 lab=RTH}
C {lab_pin.sym} 940 1900 0 0 {name=l132 lab=RTHB}
T {RTH complement} 860 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 320 2330 0 0 {name=l134 lab=fb_ramp}
C {lab_pin.sym} 280 2300 0 0 {name=l135 lab=rth_restore}
C {lab_pin.sym} 320 2300 0 0 {name=l136 lab=VDD}
T {FB closes 1.3 ns or more after RTH opens} 340 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2450 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2420 0 0 {name=l137 lab=fb_ramp}
C {lab_pin.sym} 320 2480 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 280 2450 0 0 {name=l139 lab=rth_restore}
C {lab_pin.sym} 320 2450 0 0 {name=l140 lab=VSS}
T {fb_ramp falls with RTH} 340 2430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 700 2300 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 2280 0 0 {name=l141 lab=restoring}
C {lab_pin.sym} 640 2320 0 0 {name=l142 lab=fb_ramp}
C {lab_pin.sym} 760 2300 0 0 {name=l143 lab=FB}
T {FB opens for the restore periods, before RUG closes} 660 2340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 2300 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 2300 0 0 {name=l144 lab=FB}
C {lab_pin.sym} 1040 2300 0 0 {name=l145 lab=FBB}
T {FB complement} 960 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 320 2730 0 0 {name=l147 lab=start_ramp}
C {lab_pin.sym} 280 2700 0 0 {name=l148 lab=RUG}
C {lab_pin.sym} 320 2700 0 0 {name=l149 lab=VDD}
T {quick reset when RUG falls} 340 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2850 0 0 {name=M12 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2820 0 0 {name=l150 lab=start_ramp}
C {lab_pin.sym} 320 2880 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 280 2850 0 0 {name=l152 lab=RUG}
C {lab_pin.sym} 320 2850 0 0 {name=l153 lab=VSS}
T {long L: PDS of 16 ns to 27 ns over the corners} 340 2830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 2700 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 2680 0 0 {name=l154 lab=RUG}
C {lab_pin.sym} 640 2720 0 0 {name=l155 lab=start_ramp}
C {lab_pin.sym} 760 2700 0 0 {name=l156 lab=PDS}
T {PDS = RUG until start_ramp falls} 660 2740 0 0 0.2 0.2 {}
T {Each delay stage drives a MIM capacitor that sets its delay, so its node does not leave the rails on the clock edges.} -600 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l157 lab=dec_clock}
C {lab_pin.sym} 0 3230 0 0 {name=l158 lab=VSS}
T {estimated wire} 20 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3170 0 0 {name=l159 lab=settled}
C {lab_pin.sym} 300 3230 0 0 {name=l160 lab=VSS}
T {estimated wire} 320 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3170 0 0 {name=l161 lab=guard}
C {lab_pin.sym} 600 3230 0 0 {name=l162 lab=VSS}
T {estimated wire} 620 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 3170 0 0 {name=l163 lab=DEC}
C {lab_pin.sym} 900 3230 0 0 {name=l164 lab=VSS}
T {estimated wire} 920 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3200 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 0 {name=l165 lab=dec_clock_n}
C {lab_pin.sym} 1200 3230 0 0 {name=l166 lab=VSS}
T {estimated wire} 1220 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 3450 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -600 3420 0 0 {name=l167 lab=capture_ramp}
C {lab_pin.sym} -600 3480 0 0 {name=l168 lab=VSS}
T {wire load, 5 fF} -580 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 3450 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 3420 0 0 {name=l169 lab=settle_ramp}
C {lab_pin.sym} -300 3480 0 0 {name=l170 lab=VSS}
T {wire load, 5 fF} -280 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3450 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3420 0 0 {name=l171 lab=guard_ramp}
C {lab_pin.sym} 0 3480 0 0 {name=l172 lab=VSS}
T {wire load, 5 fF} 20 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3450 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 3420 0 0 {name=l173 lab=rth_ramp}
C {lab_pin.sym} 300 3480 0 0 {name=l174 lab=VSS}
T {wire load, 5 fF} 320 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3450 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 3420 0 0 {name=l175 lab=fb_ramp}
C {lab_pin.sym} 600 3480 0 0 {name=l176 lab=VSS}
T {wire load, 5 fF} 620 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3450 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3420 0 0 {name=l177 lab=start_ramp}
C {lab_pin.sym} 900 3480 0 0 {name=l178 lab=VSS}
T {wire load, 5 fF} 920 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 3700 0 0 {name=C20 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -600 3670 0 0 {name=l179 lab=capture_ramp}
C {lab_pin.sym} -600 3730 0 0 {name=l180 lab=VSS}
T {10 um square, about 0.15 pF: sets the capture delay} -580 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 3700 0 0 {name=C21 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -300 3670 0 0 {name=l181 lab=settle_ramp}
C {lab_pin.sym} -300 3730 0 0 {name=l182 lab=VSS}
T {5 um square, about 38 fF: DEC settles before CMB opens} -280 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3700 0 0 {name=C22 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3670 0 0 {name=l183 lab=guard_ramp}
C {lab_pin.sym} 0 3730 0 0 {name=l184 lab=VSS}
T {6 um square, about 55 fF: the non-overlap gap} 20 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3700 0 0 {name=C23 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 3670 0 0 {name=l185 lab=rth_ramp}
C {lab_pin.sym} 300 3730 0 0 {name=l186 lab=VSS}
T {5 um square, about 38 fF: RUG opens before RTH} 320 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 3700 0 0 {name=C24 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 3670 0 0 {name=l187 lab=fb_ramp}
C {lab_pin.sym} 600 3730 0 0 {name=l188 lab=VSS}
T {5 um square, about 38 fF: RTH opens before FB closes} 620 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3700 0 0 {name=C25 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 3670 0 0 {name=l189 lab=start_ramp}
C {lab_pin.sym} 900 3730 0 0 {name=l190 lab=VSS}
T {10 um square, about 0.15 pF: with M12 sets the PDS length, inside the 50 ns reset} 920 3690 0 0 0.2 0.2 {}
T {Frame start: y detached, C_f cleared to V_CM - VTHR with VINT held on VTHR} 1200 1480 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 1600 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 1580 0 0 {name=l202 lab=rug_n}
C {lab_pin.sym} 1240 1620 0 0 {name=l203 lab=RESTORE}
C {lab_pin.sym} 1360 1600 0 0 {name=l204 lab=detach}
T {detach = FRST and CLK outside restore periods} 1260 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M29 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1620 1630 0 0 {name=l206 lab=detach_ramp}
C {lab_pin.sym} 1580 1600 0 0 {name=l207 lab=detach}
C {lab_pin.sym} 1620 1600 0 0 {name=l208 lab=VDD}
T {as M3, both edges timed by the MIM load} 1640 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1750 0 0 {name=M30 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 0 {name=l209 lab=detach_ramp}
C {lab_pin.sym} 1620 1780 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1580 1750 0 0 {name=l211 lab=detach}
C {lab_pin.sym} 1620 1750 0 0 {name=l212 lab=VSS}
T {as M4} 1640 1730 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 1600 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1860 1600 0 0 {name=l213 lab=detach_ramp}
C {lab_pin.sym} 1940 1600 0 0 {name=l214 lab=detach_late}
T {detach_late, about 1 ns to 2.5 ns after detach} 1860 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 1900 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 1880 0 0 {name=l215 lab=detach}
C {lab_pin.sym} 1240 1920 0 0 {name=l216 lab=detach_late}
C {lab_pin.sym} 1360 1900 0 0 {name=l217 lab=YIN}
T {YIN opens with detach, closes after YCM has opened} 1260 1940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 1900 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1880 0 0 {name=l218 lab=detach}
C {lab_pin.sym} 1540 1920 0 0 {name=l219 lab=detach_late}
C {lab_pin.sym} 1660 1900 0 0 {name=l220 lab=YCM}
T {YCM closes after YIN has opened} 1560 1940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1300 2150 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 2130 0 0 {name=l221 lab=rth_restore}
C {lab_pin.sym} 1240 2170 0 0 {name=l222 lab=detach_late}
C {lab_pin.sym} 1360 2150 0 0 {name=l223 lab=RTH}
T {RTH: x on VTHR in either reset, after y has left IN} 1260 2190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 2150 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 2130 0 0 {name=l224 lab=FRST}
C {lab_pin.sym} 1540 2170 0 0 {name=l225 lab=RESTORE}
C {lab_pin.sym} 1660 2150 0 0 {name=l226 lab=restoring}
T {FB stays closed through the detach} 1560 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3450 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3420 0 0 {name=l227 lab=detach_ramp}
C {lab_pin.sym} 1200 3480 0 0 {name=l228 lab=VSS}
T {wire load, 5 fF} 1220 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3700 0 0 {name=C26 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3670 0 0 {name=l229 lab=detach_ramp}
C {lab_pin.sym} 1200 3730 0 0 {name=l230 lab=VSS}
T {5 um square, about 38 fF: the gaps between YIN, YCM and RTH} 1220 3690 0 0 0.2 0.2 {}
