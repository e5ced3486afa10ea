v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -520 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=A1}
C {opin.sym} -300 -440 0 0 {name=p3 lab=P0}
C {opin.sym} -300 -400 0 0 {name=p4 lab=P1}
C {opin.sym} -300 -360 0 0 {name=p5 lab=P2}
C {opin.sym} -300 -320 0 0 {name=p6 lab=P3}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {complement for two NAND2 loads} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=PN0}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {series pair: 2x unit} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MN0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 sig_type=std_logic lab=S0}
C {lab_pin.sym} 280 220 0 0 {name=l22 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 320 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MP0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 220 0 0 {name=l26 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=PN0}
C {lab_pin.sym} 620 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MP0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 220 0 0 {name=l30 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 920 250 0 1 {name=l31 sig_type=std_logic lab=PN0}
C {lab_pin.sym} 920 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=P0}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=PN0}
C {lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {8 NAND3 inputs and 8 fF of wire} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MPO0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 440 0 0 {name=l38 sig_type=std_logic lab=PN0}
C {lab_pin.sym} 320 470 0 1 {name=l39 sig_type=std_logic lab=P0}
C {lab_pin.sym} 320 440 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 580 440 0 0 {name=l42 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 620 470 0 1 {name=l43 sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {series pair: 2x unit} 540 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l45 sig_type=std_logic lab=S1}
C {lab_pin.sym} 880 440 0 0 {name=l46 sig_type=std_logic lab=A0}
C {lab_pin.sym} 920 470 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 660 0 0 {name=l54 sig_type=std_logic lab=A0}
C {lab_pin.sym} 320 690 0 1 {name=l55 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 320 660 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l57 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 660 0 0 {name=l58 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 620 690 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MPO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 660 0 0 {name=l62 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 920 690 0 1 {name=l63 sig_type=std_logic lab=P1}
C {lab_pin.sym} 920 660 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l65 sig_type=std_logic lab=PN2}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 910 0 1 {name=l67 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 880 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {series pair: 2x unit} -60 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l69 sig_type=std_logic lab=S2}
C {lab_pin.sym} 280 880 0 0 {name=l70 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 320 910 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 880 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MP2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l74 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 910 0 1 {name=l75 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 620 880 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MP2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 880 0 0 {name=l78 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 920 910 0 1 {name=l79 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 920 880 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l81 sig_type=std_logic lab=P2}
C {lab_pin.sym} -20 1100 0 0 {name=l82 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 20 1130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MPO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l86 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 320 1130 0 1 {name=l87 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1100 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MN3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l89 sig_type=std_logic lab=PN3}
C {lab_pin.sym} 580 1100 0 0 {name=l90 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 1130 0 1 {name=l91 sig_type=std_logic lab=S3}
C {lab_pin.sym} 620 1100 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {series pair: 2x unit} 540 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MN3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l93 sig_type=std_logic lab=S3}
C {lab_pin.sym} 880 1100 0 0 {name=l94 sig_type=std_logic lab=A0}
C {lab_pin.sym} 920 1130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l98 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 1350 0 1 {name=l99 sig_type=std_logic lab=PN3}
C {lab_pin.sym} 20 1320 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=MP3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1320 0 0 {name=l102 sig_type=std_logic lab=A0}
C {lab_pin.sym} 320 1350 0 1 {name=l103 sig_type=std_logic lab=PN3}
C {lab_pin.sym} 320 1320 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MNO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l105 sig_type=std_logic lab=P3}
C {lab_pin.sym} 580 1320 0 0 {name=l106 sig_type=std_logic lab=PN3}
C {lab_pin.sym} 620 1350 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1320 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1320 0 0 {name=MPO3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1320 0 0 {name=l110 sig_type=std_logic lab=PN3}
C {lab_pin.sym} 920 1350 0 1 {name=l111 sig_type=std_logic lab=P3}
C {lab_pin.sym} 920 1320 0 1 {name=l112 sig_type=std_logic lab=VDD}
