v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ishmarg lean sense slice} -1200 -1160 0 0 0.5 0.5 {}
C {ipin.sym} -1200 -900 0 0 {name=p1 lab=RBL}
C {ipin.sym} -1200 -860 0 0 {name=p2 lab=VREF}
C {ipin.sym} -1200 -820 0 0 {name=p3 lab=TAP}
C {ipin.sym} -1200 -780 0 0 {name=p4 lab=TAPB}
C {ipin.sym} -1200 -740 0 0 {name=p5 lab=SE}
C {ipin.sym} -1200 -700 0 0 {name=p6 lab=PREG}
C {iopin.sym} -1200 -660 0 0 {name=p7 lab=DONE}
C {opin.sym} -1200 -620 0 0 {name=p8 lab=Q}
C {iopin.sym} -1200 -580 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1200 -540 0 0 {name=p10 lab=VSS}
T {Precharge, gate PREG} -900 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -1000 0 0 {name=MPRE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 -1000 0 0 {name=l2 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -880 -970 0 1 {name=l3 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -880 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {RBL and INP back in the low phase} -960 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -1000 0 0 {name=MPREF l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -1030 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -1000 0 0 {name=l6 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -460 -970 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -460 -1000 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1/16 of VREF, as MPRE} -540 -955 0 0 0.2 0.2 {}
T {Input gates and input capacitors} -900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -620 0 0 {name=MNPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -650 0 1 {name=l9 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -920 -620 0 0 {name=l10 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -880 -590 0 1 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -620 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {light on TAP, PMOS carries near VDD} -960 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -620 0 0 {name=MPPASS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -650 0 1 {name=l13 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -500 -620 0 0 {name=l14 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -460 -590 0 1 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} -460 -620 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {INP tracks RBL, light on TAPB} -540 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -620 0 0 {name=MNTAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -650 0 1 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -80 -620 0 0 {name=l18 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -40 -590 0 1 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} -40 -620 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {as MNPASS} -120 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -620 0 0 {name=MPTAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -650 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 340 -620 0 0 {name=l22 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 380 -590 0 1 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 -620 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {as MPPASS} 300 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -620 0 0 {name=CINP model=cap_cmim w=4.5u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -650 0 1 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 -590 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {small, the firing kick lowers the pair overdrive} 720 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -620 0 0 {name=CINN model=cap_cmim w=4.5u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -650 0 1 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 -590 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {as CINP} 1140 -575 0 0 0.2 0.2 {}
T {StrongARM latch} -900 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -240 0 0 {name=MINP l=0.3u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 1 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} -920 -240 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -210 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -880 -240 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {wide for low overdrive, area for offset} -960 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -240 0 0 {name=MINN l=0.3u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -270 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} -500 -240 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} -460 -210 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -460 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {wide for low overdrive, area for offset} -540 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -240 0 0 {name=MLNP l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -270 0 1 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 -240 0 0 {name=l38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -40 -210 0 1 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} -40 -240 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {largest offset share, area against energy} -120 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -240 0 0 {name=MLNN l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -270 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 -240 0 0 {name=l42 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -210 0 1 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 -240 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {largest offset share, area against energy} 300 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -240 0 0 {name=MLPP l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -240 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 -210 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 -240 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {ends the common-mode dip} 720 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MLPN l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -240 0 0 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 -210 0 1 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 -240 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {ends the common-mode dip} 1140 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -20 0 0 {name=MTAIL l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -50 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -920 -20 0 0 {name=l54 sig_type=std_logic lab=SE}
C {lab_pin.sym} -880 10 0 1 {name=l55 sig_type=std_logic lab=TAILM}
C {lab_pin.sym} -880 -20 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {speed against offset and SE load} -960 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -20 0 0 {name=MTAILB l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -50 0 1 {name=l57 sig_type=std_logic lab=TAILM}
C {lab_pin.sym} -500 -20 0 0 {name=l58 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -460 10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -20 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MTAIL, off until isolated} -540 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -20 0 0 {name=MRON l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -50 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -20 0 0 {name=l62 sig_type=std_logic lab=SE}
C {lab_pin.sym} -40 10 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -40 -20 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum, reset has ns to spare} -120 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -20 0 0 {name=MROP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -20 0 0 {name=l66 sig_type=std_logic lab=SE}
C {lab_pin.sym} 380 10 0 1 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -20 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {minimum, reset has ns to spare} 300 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -20 0 0 {name=MRXP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -50 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -20 0 0 {name=l70 sig_type=std_logic lab=SE}
C {lab_pin.sym} 800 10 0 1 {name=l71 sig_type=std_logic lab=XP}
C {lab_pin.sym} 800 -20 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum, clears the last decision} 720 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -20 0 0 {name=MRXN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -20 0 0 {name=l74 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1220 10 0 1 {name=l75 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 -20 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {minimum, clears the last decision} 1140 25 0 0 0.2 0.2 {}
T {Completion, DONE low until OUTP and OUTN differ} -900 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 360 0 0 {name=MDONE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 330 0 1 {name=l77 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -920 360 0 0 {name=l78 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -880 390 0 1 {name=l79 sig_type=std_logic lab=DONEM}
C {lab_pin.sym} -880 360 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {holds DONE against the pull-up} -960 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 360 0 0 {name=MDONE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 330 0 1 {name=l81 sig_type=std_logic lab=DONEM}
C {lab_pin.sym} -500 360 0 0 {name=l82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -460 390 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 360 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {holds DONE against the pull-up} -540 405 0 0 0.2 0.2 {}
T {Output inverters and Q driver} -900 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 740 0 0 {name=MBN1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 710 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 740 0 0 {name=l86 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -880 770 0 1 {name=l87 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 740 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {trips near half supply, below the dip} -960 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 740 0 0 {name=MBN1N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 710 0 1 {name=l89 sig_type=std_logic lab=DN}
C {lab_pin.sym} -500 740 0 0 {name=l90 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -460 770 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 740 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {trips near half supply, below the dip} -540 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 740 0 0 {name=MBP1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 710 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 740 0 0 {name=l94 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -40 770 0 1 {name=l95 sig_type=std_logic lab=DP}
C {lab_pin.sym} -40 740 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {as the OUTN side} -120 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 740 0 0 {name=MBP1N l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 710 0 1 {name=l97 sig_type=std_logic lab=DP}
C {lab_pin.sym} 340 740 0 0 {name=l98 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 770 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 740 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {as the OUTN side} 300 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 740 0 0 {name=MDBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 710 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 740 0 0 {name=l102 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 770 0 1 {name=l103 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 800 740 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {rises only at reset} 720 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MDBN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 710 0 1 {name=l105 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1180 740 0 0 {name=l106 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 770 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 740 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {DNB falls in the access path} 1140 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 960 0 0 {name=MQP l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 930 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 960 0 0 {name=l110 sig_type=std_logic lab=DNB}
C {lab_pin.sym} -880 990 0 1 {name=l111 sig_type=std_logic lab=Q}
C {lab_pin.sym} -880 960 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {Q pull-up, 20 fF load} -960 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 960 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 930 0 1 {name=l113 sig_type=std_logic lab=Q}
C {lab_pin.sym} -500 960 0 0 {name=l114 sig_type=std_logic lab=DP}
C {lab_pin.sym} -460 990 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 960 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {Q pull-down, 20 fF load} -540 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 960 0 0 {name=MKP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 930 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 960 0 0 {name=l118 sig_type=std_logic lab=Q}
C {lab_pin.sym} -40 990 0 1 {name=l119 sig_type=std_logic lab=QK}
C {lab_pin.sym} -40 960 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {keeper sense, minimum} -120 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l121 sig_type=std_logic lab=QK}
C {lab_pin.sym} 340 960 0 0 {name=l122 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 990 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 960 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {keeper sense, minimum} 300 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MKP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 960 0 0 {name=l126 sig_type=std_logic lab=QK}
C {lab_pin.sym} 800 990 0 1 {name=l127 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 960 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {weak keeper, MQN overdrives it} 720 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MKN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l129 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 960 0 0 {name=l130 sig_type=std_logic lab=QK}
C {lab_pin.sym} 1220 990 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {weak keeper, MQP overdrives it} 1140 1005 0 0 0.2 0.2 {}
