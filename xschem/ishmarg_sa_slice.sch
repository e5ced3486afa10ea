v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ishmarg sense slice} -1200 -1160 0 0 0.5 0.5 {}
C {ipin.sym} -1200 -900 0 0 {name=p1 lab=RBL}
C {ipin.sym} -1200 -860 0 0 {name=p2 lab=VREF}
C {ipin.sym} -1200 -820 0 0 {name=p3 lab=PRE_N}
C {ipin.sym} -1200 -780 0 0 {name=p4 lab=CLKS}
C {ipin.sym} -1200 -740 0 0 {name=p5 lab=RDF}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=Q}
C {iopin.sym} -1200 -660 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1200 -620 0 0 {name=p8 lab=VSS}
T {Precharge, gated by PREG} -900 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -1000 0 0 {name=MPRE l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 -1000 0 0 {name=l2 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -880 -970 0 1 {name=l3 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -880 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {RBL and INP from 0 V} -960 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -1000 0 0 {name=MPREF l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -1030 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -1000 0 0 {name=l6 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -460 -970 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -460 -1000 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1/16 of VREF, 3 ns at ss_cold} -540 -955 0 0 0.2 0.2 {}
T {Input gates and hold capacitors} -900 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -600 0 0 {name=MNPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -630 0 1 {name=l9 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -920 -600 0 0 {name=l10 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -880 -570 0 1 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tracks a low RBL} -960 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -600 0 0 {name=MPPASS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -630 0 1 {name=l13 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -500 -600 0 0 {name=l14 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -460 -570 0 1 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} -460 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {restores INP to VDD} -540 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -600 0 0 {name=MNTAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -630 0 1 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -80 -600 0 0 {name=l18 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -40 -570 0 1 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} -40 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as RBL pass} -120 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -600 0 0 {name=MPTAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -630 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 340 -600 0 0 {name=l22 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 380 -570 0 1 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as RBL pass} 300 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=CINP model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 800 -570 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {at least 2x input gate} 720 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 -600 0 0 {name=CINN model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 -570 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {at least 2x input gate} 1140 -555 0 0 0.2 0.2 {}
T {StrongARM latch} -900 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -200 0 0 {name=MINP l=0.7u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -230 0 1 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} -920 -200 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -170 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -880 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {area for offset} -960 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -200 0 0 {name=MINN l=0.7u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -230 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} -500 -200 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} -460 -170 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -460 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {area for offset} -540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -200 0 0 {name=MLNP l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -230 0 1 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 -200 0 0 {name=l38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -40 -170 0 1 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} -40 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {area, sees little gain} -120 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MLNN l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 -200 0 0 {name=l42 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -170 0 1 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 -200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {area, sees little gain} 300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MLPP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -200 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 -170 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 -200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {long L for dL mismatch} 720 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MLPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {long L for dL mismatch} 1140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -200 0 0 {name=MTAIL l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -230 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1600 -200 0 0 {name=l54 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1640 -170 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {weak, low pair overdrive} 1560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -200 0 0 {name=MTAILD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -230 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 -200 0 0 {name=l58 sig_type=std_logic lab=SED}
C {lab_pin.sym} 2060 -170 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {strong, after integration} 1980 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 20 0 0 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -10 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 20 0 0 {name=l62 sig_type=std_logic lab=SE}
C {lab_pin.sym} -880 50 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -880 20 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {reset} -960 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 20 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -10 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 20 0 0 {name=l66 sig_type=std_logic lab=SE}
C {lab_pin.sym} -460 50 0 1 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -460 20 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {reset} -540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 20 0 0 {name=MRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -10 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=l70 sig_type=std_logic lab=SE}
C {lab_pin.sym} -40 50 0 1 {name=l71 sig_type=std_logic lab=XP}
C {lab_pin.sym} -40 20 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {reset} -120 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 20 0 0 {name=MRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -10 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 20 0 0 {name=l74 sig_type=std_logic lab=SE}
C {lab_pin.sym} 380 50 0 1 {name=l75 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 20 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {reset} 300 65 0 0 0.2 0.2 {}
T {Output inverters, Q driver and its keeper} -900 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 420 0 0 {name=MBN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 390 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 420 0 0 {name=l78 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -880 450 0 1 {name=l79 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 420 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {skewed low, trips after regeneration} -960 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 420 0 0 {name=MBN1N l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 390 0 1 {name=l81 sig_type=std_logic lab=DN}
C {lab_pin.sym} -500 420 0 0 {name=l82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -460 450 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 420 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {low threshold, 2.6x PMOS} -540 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 420 0 0 {name=MBP1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 420 0 0 {name=l94 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 450 0 1 {name=l95 sig_type=std_logic lab=DP}
C {lab_pin.sym} 800 420 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {same as OUTN side} 720 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MBP1N l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l97 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1180 420 0 0 {name=l98 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 450 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same as OUTN side} 1140 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 640 0 0 {name=MDBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 610 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 640 0 0 {name=l110 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 670 0 1 {name=l111 sig_type=std_logic lab=DNB}
C {lab_pin.sym} -880 640 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {DNB, gate of the Q pull-up} -960 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 640 0 0 {name=MKN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 610 0 1 {name=l117 sig_type=std_logic lab=Q}
C {lab_pin.sym} -80 640 0 0 {name=l118 sig_type=std_logic lab=QK}
C {lab_pin.sym} -40 670 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 640 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {weak keeper, MQP overdrives it} -120 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=MDBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 1 {name=l121 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 340 640 0 0 {name=l122 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 670 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 640 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {DNB falls in the access path} 300 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=MKP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 640 0 0 {name=l126 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 670 0 1 {name=l127 sig_type=std_logic lab=QK}
C {lab_pin.sym} 800 640 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {keeper sense, minimum} 720 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MKP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l130 sig_type=std_logic lab=QK}
C {lab_pin.sym} 1220 670 0 1 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 640 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {weak keeper, MQN overdrives it} 1140 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 640 0 0 {name=MKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 610 0 1 {name=l133 sig_type=std_logic lab=QK}
C {lab_pin.sym} 1600 640 0 0 {name=l134 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1640 670 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 640 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {keeper sense, minimum} 1560 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 860 0 0 {name=MQP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 830 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 860 0 0 {name=l142 sig_type=std_logic lab=DNB}
C {lab_pin.sym} -880 890 0 1 {name=l143 sig_type=std_logic lab=Q}
C {lab_pin.sym} -880 860 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {Q pull-up, 20 fF load} -960 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 860 0 0 {name=MQN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 830 0 1 {name=l145 sig_type=std_logic lab=Q}
C {lab_pin.sym} -500 860 0 0 {name=l146 sig_type=std_logic lab=DP}
C {lab_pin.sym} -460 890 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 860 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {Q pull-down, 20 fF load} -540 905 0 0 0.2 0.2 {}
T {Isolation window and sense enable} -900 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1260 0 0 {name=MDP1 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1230 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1260 0 0 {name=l150 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} -880 1290 0 1 {name=l151 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} -880 1260 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {delay chain, about 1 ns pulse} -960 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1260 0 0 {name=MDN1 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1230 0 1 {name=l153 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} -500 1260 0 0 {name=l154 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} -460 1290 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1260 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {delay chain, about 1 ns pulse} -540 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1260 0 0 {name=MDP2 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1230 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1260 0 0 {name=l158 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} -40 1290 0 1 {name=l159 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} -40 1260 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {delay chain} -120 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1260 0 0 {name=MDN2 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l161 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 340 1260 0 0 {name=l162 sig_type=std_logic lab=CLKD1}
C {lab_pin.sym} 380 1290 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1260 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {delay chain} 300 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1260 0 0 {name=MDP3 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1260 0 0 {name=l166 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 800 1290 0 1 {name=l167 sig_type=std_logic lab=CLKD3}
C {lab_pin.sym} 800 1260 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {delay chain} 720 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=MDN3 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l169 sig_type=std_logic lab=CLKD3}
C {lab_pin.sym} 1180 1260 0 0 {name=l170 sig_type=std_logic lab=CLKD2}
C {lab_pin.sym} 1220 1290 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1260 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {delay chain} 1140 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1260 0 0 {name=MDP4 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1230 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1260 0 0 {name=l174 sig_type=std_logic lab=CLKD3}
C {lab_pin.sym} 1640 1290 0 1 {name=l175 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1640 1260 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {delay chain, CLKD} 1560 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1260 0 0 {name=MDN4 l=1.1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1230 0 1 {name=l177 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 2020 1260 0 0 {name=l178 sig_type=std_logic lab=CLKD3}
C {lab_pin.sym} 2060 1290 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1260 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {delay chain, CLKD} 1980 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1480 0 0 {name=MDP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1450 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1480 0 0 {name=l182 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} -880 1510 0 1 {name=l183 sig_type=std_logic lab=CLKD_N}
C {lab_pin.sym} -880 1480 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {sharpens CLKD_N} -960 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1480 0 0 {name=MDN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1450 0 1 {name=l185 sig_type=std_logic lab=CLKD_N}
C {lab_pin.sym} -500 1480 0 0 {name=l186 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} -460 1510 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1480 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {sharpens CLKD_N} -540 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1480 0 0 {name=MWP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1450 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1480 0 0 {name=l190 sig_type=std_logic lab=CLKD_N}
C {lab_pin.sym} -40 1510 0 1 {name=l191 sig_type=std_logic lab=WM}
C {lab_pin.sym} -40 1480 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {NOR, TAPB, drives 4u of pass-gate PMOS} -120 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1480 0 0 {name=MWP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1450 0 1 {name=l193 sig_type=std_logic lab=WM}
C {lab_pin.sym} 340 1480 0 0 {name=l194 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 380 1510 0 1 {name=l195 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 380 1480 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {CLKS next to output} 300 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1480 0 0 {name=MWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1450 0 1 {name=l197 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 760 1480 0 0 {name=l198 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 800 1510 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1480 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {NOR pull-down} 720 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1480 0 0 {name=MWN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 1 {name=l201 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1180 1480 0 0 {name=l202 sig_type=std_logic lab=CLKD_N}
C {lab_pin.sym} 1220 1510 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1480 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1140 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1480 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1450 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1480 0 0 {name=l206 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1640 1510 0 1 {name=l207 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1640 1480 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {TAP} 1560 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1480 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1450 0 1 {name=l209 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 2020 1480 0 0 {name=l210 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 2060 1510 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1480 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {TAP} 1980 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1700 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1670 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1700 0 0 {name=l214 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -880 1730 0 1 {name=l215 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -880 1700 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {NAND, SEB} -960 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1700 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1670 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 1700 0 0 {name=l218 sig_type=std_logic lab=RDF}
C {lab_pin.sym} -460 1730 0 1 {name=l219 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -460 1700 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {NAND pull-up} -540 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1700 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1670 0 1 {name=l221 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -80 1700 0 0 {name=l222 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -40 1730 0 1 {name=l223 sig_type=std_logic lab=SEM}
C {lab_pin.sym} -40 1700 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {stack, SE early after TAPB} -120 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1700 0 0 {name=MSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1670 0 1 {name=l225 sig_type=std_logic lab=SEM}
C {lab_pin.sym} 340 1700 0 0 {name=l226 sig_type=std_logic lab=RDF}
C {lab_pin.sym} 380 1730 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1700 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {stack, SE early after TAPB} 300 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1700 0 0 {name=MEP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1700 0 0 {name=l230 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 800 1730 0 1 {name=l231 sig_type=std_logic lab=SE}
C {lab_pin.sym} 800 1700 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {SE, tail and resets} 720 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l233 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1180 1700 0 0 {name=l234 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 1220 1730 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1700 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {SE} 1140 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1700 0 0 {name=MXP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 1670 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1700 0 0 {name=l238 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1640 1730 0 1 {name=l239 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} 1640 1700 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {SED delay} 1560 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1700 0 0 {name=MXN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1670 0 1 {name=l241 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} 2020 1700 0 0 {name=l242 sig_type=std_logic lab=SE}
C {lab_pin.sym} 2060 1730 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1700 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {SED delay} 1980 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1920 0 0 {name=MXP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1890 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1920 0 0 {name=l246 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} -880 1950 0 1 {name=l247 sig_type=std_logic lab=SED}
C {lab_pin.sym} -880 1920 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {SED} -960 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1920 0 0 {name=MXN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1890 0 1 {name=l249 sig_type=std_logic lab=SED}
C {lab_pin.sym} -500 1920 0 0 {name=l250 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} -460 1950 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1920 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {SED} -540 1965 0 0 0.2 0.2 {}
T {Precharge gating, PREG = PRE_N or (RDF and CLKD and TAP)} -900 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2320 0 0 {name=MPBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2290 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2320 0 0 {name=l254 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} -880 2350 0 1 {name=l255 sig_type=std_logic lab=PREB}
C {lab_pin.sym} -880 2320 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {minimum inverter} -960 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 2320 0 0 {name=MPBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 2290 0 1 {name=l257 sig_type=std_logic lab=PREB}
C {lab_pin.sym} -500 2320 0 0 {name=l258 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} -460 2350 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 2320 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {minimum inverter} -540 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 2320 0 0 {name=MHP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 2290 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 2320 0 0 {name=l262 sig_type=std_logic lab=RDF}
C {lab_pin.sym} -40 2350 0 1 {name=l263 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} -40 2320 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {NAND3, HOLDB} -120 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2320 0 0 {name=MHP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2290 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 2320 0 0 {name=l266 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 380 2350 0 1 {name=l267 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 380 2320 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 300 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2320 0 0 {name=MHP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2290 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 2320 0 0 {name=l270 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 800 2350 0 1 {name=l271 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 800 2320 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {NAND3 pull-up} 720 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2320 0 0 {name=MHN1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2290 0 1 {name=l273 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1180 2320 0 0 {name=l274 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1220 2350 0 1 {name=l275 sig_type=std_logic lab=HM1}
C {lab_pin.sym} 1220 2320 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {stack, 3x unit} 1140 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2320 0 0 {name=MHN2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2290 0 1 {name=l277 sig_type=std_logic lab=HM1}
C {lab_pin.sym} 1600 2320 0 0 {name=l278 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 1640 2350 0 1 {name=l279 sig_type=std_logic lab=HM2}
C {lab_pin.sym} 1640 2320 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {stack, 3x unit} 1560 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2320 0 0 {name=MHN3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2290 0 1 {name=l281 sig_type=std_logic lab=HM2}
C {lab_pin.sym} 2020 2320 0 0 {name=l282 sig_type=std_logic lab=RDF}
C {lab_pin.sym} 2060 2350 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 2320 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {stack, 3x unit} 1980 2365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2540 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2510 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2540 0 0 {name=l286 sig_type=std_logic lab=PREB}
C {lab_pin.sym} -880 2570 0 1 {name=l287 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -880 2540 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {drives 4u of precharge gates} -960 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 2540 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2510 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 2540 0 0 {name=l290 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} -460 2570 0 1 {name=l291 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -460 2540 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {drives 4u of precharge gates} -540 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 2540 0 0 {name=MGN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 2510 0 1 {name=l293 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -80 2540 0 0 {name=l294 sig_type=std_logic lab=PREB}
C {lab_pin.sym} -40 2570 0 1 {name=l295 sig_type=std_logic lab=GM}
C {lab_pin.sym} -40 2540 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {stack, 2x unit} -120 2585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2540 0 0 {name=MGN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2510 0 1 {name=l297 sig_type=std_logic lab=GM}
C {lab_pin.sym} 340 2540 0 0 {name=l298 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 380 2570 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2540 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {stack, 2x unit} 300 2585 0 0 0.2 0.2 {}
