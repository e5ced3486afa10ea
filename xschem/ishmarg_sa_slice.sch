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
T {Precharge, on only once the inputs are isolated} -900 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -1000 0 0 {name=MPRE l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 -1000 0 0 {name=l2 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -880 -970 0 1 {name=l3 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -880 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {RBL from 0 V within the low phase} -960 -955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -1000 0 0 {name=MPREF l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -1030 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -1000 0 0 {name=l6 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -460 -970 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -460 -1000 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {1/16 of VREF, 3 ns at ss_cold} -540 -955 0 0 0.2 0.2 {}
T {Input gates and hold capacitors} -900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -620 0 0 {name=MNPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -650 0 1 {name=l9 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -920 -620 0 0 {name=l10 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -880 -590 0 1 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -620 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tracks a low RBL} -960 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -620 0 0 {name=MPPASS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -650 0 1 {name=l13 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -500 -620 0 0 {name=l14 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -460 -590 0 1 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} -460 -620 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {restores INP to VDD} -540 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -620 0 0 {name=MNTAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -650 0 1 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -80 -620 0 0 {name=l18 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -40 -590 0 1 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} -40 -620 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same as RBL pass} -120 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -620 0 0 {name=MPTAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -650 0 1 {name=l21 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 340 -620 0 0 {name=l22 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 380 -590 0 1 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 -620 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as RBL pass} 300 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -620 0 0 {name=CINP model=cap_cmim w=4.5u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -650 0 1 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 -590 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {2x the pair gate, 40 fF at sense} 720 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -620 0 0 {name=CINN model=cap_cmim w=4.5u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -650 0 1 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 -590 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {2x the pair gate, 40 fF at sense} 1140 -575 0 0 0.2 0.2 {}
T {StrongARM latch} -900 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -240 0 0 {name=MINP l=0.7u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 1 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} -920 -240 0 0 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -210 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -880 -240 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {area for offset, lower overdrive} -960 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -240 0 0 {name=MINN l=0.7u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -270 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} -500 -240 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} -460 -210 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -460 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {area for offset, lower overdrive} -540 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -240 0 0 {name=MLNP l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -270 0 1 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 -240 0 0 {name=l38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -40 -210 0 1 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} -40 -240 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {area for offset, short L for speed} -120 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -240 0 0 {name=MLNN l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -270 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 -240 0 0 {name=l42 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -210 0 1 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 -240 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {area for offset, short L for speed} 300 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -240 0 0 {name=MLPP l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -240 0 0 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 -210 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 -240 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {strong, ends the common-mode dip early} 720 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MLPN l=0.2u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -240 0 0 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 -210 0 1 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 -240 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {strong, ends the common-mode dip early} 1140 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -20 0 0 {name=MTAIL l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -50 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -920 -20 0 0 {name=l54 sig_type=std_logic lab=SE}
C {lab_pin.sym} -880 10 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -20 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {weak against the pair, low overdrive} -960 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -20 0 0 {name=MTAILD l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -50 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -500 -20 0 0 {name=l58 sig_type=std_logic lab=SED}
C {lab_pin.sym} -460 10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -20 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {strong, once X has fallen} -540 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -20 0 0 {name=MRON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -50 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -20 0 0 {name=l62 sig_type=std_logic lab=SE}
C {lab_pin.sym} -40 10 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -40 -20 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {reset, OUTN carries the latch gates} -120 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -20 0 0 {name=MROP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -20 0 0 {name=l66 sig_type=std_logic lab=SE}
C {lab_pin.sym} 380 10 0 1 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -20 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {reset, OUTP carries the latch gates} 300 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -20 0 0 {name=MRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -50 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -20 0 0 {name=l70 sig_type=std_logic lab=SE}
C {lab_pin.sym} 800 10 0 1 {name=l71 sig_type=std_logic lab=XP}
C {lab_pin.sym} 800 -20 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {reset} 720 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -20 0 0 {name=MRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -20 0 0 {name=l74 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1220 10 0 1 {name=l75 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 -20 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {reset} 1140 25 0 0 0.2 0.2 {}
T {Second tail gate, SED = SE and not (XP and XN)} -900 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 360 0 0 {name=MXDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 330 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 360 0 0 {name=l78 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -880 390 0 1 {name=l79 sig_type=std_logic lab=XDET}
C {lab_pin.sym} -880 360 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {load, on only while SE is high} -960 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 360 0 0 {name=MXDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 330 0 1 {name=l81 sig_type=std_logic lab=XDET}
C {lab_pin.sym} -500 360 0 0 {name=l82 sig_type=std_logic lab=XP}
C {lab_pin.sym} -460 390 0 1 {name=l83 sig_type=std_logic lab=XDM1}
C {lab_pin.sym} -460 360 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {ratio sets the trip near VDD - Vtn} -540 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 360 0 0 {name=MXDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 330 0 1 {name=l85 sig_type=std_logic lab=XDM1}
C {lab_pin.sym} -80 360 0 0 {name=l86 sig_type=std_logic lab=XN}
C {lab_pin.sym} -40 390 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 360 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {ratio sets the trip near VDD - Vtn} -120 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 360 0 0 {name=MXDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l89 sig_type=std_logic lab=XDET}
C {lab_pin.sym} 340 360 0 0 {name=l90 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 390 0 1 {name=l91 sig_type=std_logic lab=XDM2}
C {lab_pin.sym} 380 360 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {mirror stack, equal load on XP, XN} 300 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MXDN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 1 {name=l93 sig_type=std_logic lab=XDM2}
C {lab_pin.sym} 760 360 0 0 {name=l94 sig_type=std_logic lab=XP}
C {lab_pin.sym} 800 390 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 360 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {mirror stack, equal load on XP, XN} 720 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=MXIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 360 0 0 {name=l98 sig_type=std_logic lab=XDET}
C {lab_pin.sym} 1220 390 0 1 {name=l99 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} 1220 360 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {small, XDET stays light} 1140 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 580 0 0 {name=MXIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 550 0 1 {name=l101 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} -920 580 0 0 {name=l102 sig_type=std_logic lab=XDET}
C {lab_pin.sym} -880 610 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 580 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {small, XDET stays light} -960 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 580 0 0 {name=MSDP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 550 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 580 0 0 {name=l106 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -460 610 0 1 {name=l107 sig_type=std_logic lab=SDM}
C {lab_pin.sym} -460 580 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {NOR, drives the second tail} -540 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 580 0 0 {name=MSDP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 550 0 1 {name=l109 sig_type=std_logic lab=SDM}
C {lab_pin.sym} -80 580 0 0 {name=l110 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} -40 610 0 1 {name=l111 sig_type=std_logic lab=SED}
C {lab_pin.sym} -40 580 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {NOR, SEDB next to output} -120 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 580 0 0 {name=MSDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l113 sig_type=std_logic lab=SED}
C {lab_pin.sym} 340 580 0 0 {name=l114 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 380 610 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 580 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {SED falls with SE} 300 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 580 0 0 {name=MSDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l117 sig_type=std_logic lab=SED}
C {lab_pin.sym} 760 580 0 0 {name=l118 sig_type=std_logic lab=SEDB}
C {lab_pin.sym} 800 610 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 580 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NOR pull-down} 720 625 0 0 0.2 0.2 {}
T {Output inverters and Q driver} -900 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 960 0 0 {name=MBN1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 930 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 960 0 0 {name=l122 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -880 990 0 1 {name=l123 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 960 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {skewed low, trips after regeneration} -960 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 960 0 0 {name=MBN1N l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 930 0 1 {name=l125 sig_type=std_logic lab=DN}
C {lab_pin.sym} -500 960 0 0 {name=l126 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -460 990 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 960 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {strong NMOS, trips low} -540 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 960 0 0 {name=MBP1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 930 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 960 0 0 {name=l130 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -40 990 0 1 {name=l131 sig_type=std_logic lab=DP}
C {lab_pin.sym} -40 960 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {same as OUTN side} -120 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MBP1N l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l133 sig_type=std_logic lab=DP}
C {lab_pin.sym} 340 960 0 0 {name=l134 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 990 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 960 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {same as OUTN side} 300 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MDBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 960 0 0 {name=l138 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 990 0 1 {name=l139 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 800 960 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {DNB, gate of the Q pull-up} 720 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MDBN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l141 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1180 960 0 0 {name=l142 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 990 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 960 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {DNB falls in the access path} 1140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1180 0 0 {name=MQP l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1150 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1180 0 0 {name=l146 sig_type=std_logic lab=DNB}
C {lab_pin.sym} -880 1210 0 1 {name=l147 sig_type=std_logic lab=Q}
C {lab_pin.sym} -880 1180 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {Q pull-up, 20 fF load} -960 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1180 0 0 {name=MQN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1150 0 1 {name=l149 sig_type=std_logic lab=Q}
C {lab_pin.sym} -500 1180 0 0 {name=l150 sig_type=std_logic lab=DP}
C {lab_pin.sym} -460 1210 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1180 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {Q pull-down, 20 fF load} -540 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1180 0 0 {name=MKP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1150 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1180 0 0 {name=l154 sig_type=std_logic lab=Q}
C {lab_pin.sym} -40 1210 0 1 {name=l155 sig_type=std_logic lab=QK}
C {lab_pin.sym} -40 1180 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {keeper sense, minimum} -120 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1180 0 0 {name=MKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 1 {name=l157 sig_type=std_logic lab=QK}
C {lab_pin.sym} 340 1180 0 0 {name=l158 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 1210 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1180 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {keeper sense, minimum} 300 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1180 0 0 {name=MKP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1150 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1180 0 0 {name=l162 sig_type=std_logic lab=QK}
C {lab_pin.sym} 800 1210 0 1 {name=l163 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 1180 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {weak keeper, MQN overdrives it} 720 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1180 0 0 {name=MKN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 1 {name=l165 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 1180 0 0 {name=l166 sig_type=std_logic lab=QK}
C {lab_pin.sym} 1220 1210 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1180 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {weak keeper, MQP overdrives it} 1140 1225 0 0 0.2 0.2 {}
T {Completion bit, set when DN and DP differ, cleared by CLKS and TAP} -900 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1560 0 0 {name=MCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 1530 0 1 {name=l169 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -920 1560 0 0 {name=l170 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 1590 0 1 {name=l171 sig_type=std_logic lab=CS1}
C {lab_pin.sym} -880 1560 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {set, OUTN low and OUTP high} -960 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1560 0 0 {name=MCN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1530 0 1 {name=l173 sig_type=std_logic lab=CS1}
C {lab_pin.sym} -500 1560 0 0 {name=l174 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -460 1590 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1560 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {set, OUTN low and OUTP high} -540 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1560 0 0 {name=MCN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1530 0 1 {name=l177 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -80 1560 0 0 {name=l178 sig_type=std_logic lab=DP}
C {lab_pin.sym} -40 1590 0 1 {name=l179 sig_type=std_logic lab=CS2}
C {lab_pin.sym} -40 1560 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {set, OUTP low and OUTN high} -120 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MCN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l181 sig_type=std_logic lab=CS2}
C {lab_pin.sym} 340 1560 0 0 {name=l182 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 1590 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1560 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {set, OUTP low and OUTN high} 300 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1560 0 0 {name=MDIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1560 0 0 {name=l186 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 800 1590 0 1 {name=l187 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 800 1560 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {weak, the clear stack overdrives it} 720 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MDIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l189 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1180 1560 0 0 {name=l190 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1220 1590 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1560 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {holds DONE low} 1140 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1780 0 0 {name=MDFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1750 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1780 0 0 {name=l194 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -880 1810 0 1 {name=l195 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -880 1780 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {weak, set stacks overdrive it; clears DONEB at 0.9 V} -960 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1780 0 0 {name=MDFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1750 0 1 {name=l197 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -500 1780 0 0 {name=l198 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -460 1810 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1780 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {holds DONEB low} -540 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1780 0 0 {name=MCLR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1750 0 1 {name=l201 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -80 1780 0 0 {name=l202 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} -40 1810 0 1 {name=l203 sig_type=std_logic lab=CL1}
C {lab_pin.sym} -40 1780 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {clear while CLKS high} -120 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1780 0 0 {name=MCLR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1750 0 1 {name=l205 sig_type=std_logic lab=CL1}
C {lab_pin.sym} 340 1780 0 0 {name=l206 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 380 1810 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1780 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {and gates closed, so SE cannot glitch} 300 1825 0 0 0.2 0.2 {}
T {Window, TAPB = not CLKS and RDF and not (DONE and latch reset)} -900 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2160 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2130 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2160 0 0 {name=l210 sig_type=std_logic lab=RDF}
C {lab_pin.sym} -880 2190 0 1 {name=l211 sig_type=std_logic lab=WOFF}
C {lab_pin.sym} -880 2160 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {WOFF high outside a read} -960 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 2160 0 0 {name=MOP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2130 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 2160 0 0 {name=l214 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -460 2190 0 1 {name=l215 sig_type=std_logic lab=OP1}
C {lab_pin.sym} -460 2160 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {WOFF high once done and reset} -540 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 2160 0 0 {name=MOP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 2130 0 1 {name=l217 sig_type=std_logic lab=OP1}
C {lab_pin.sym} -80 2160 0 0 {name=l218 sig_type=std_logic lab=DN}
C {lab_pin.sym} -40 2190 0 1 {name=l219 sig_type=std_logic lab=OP2}
C {lab_pin.sym} -40 2160 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {WOFF high once done and reset} -120 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2160 0 0 {name=MOP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2130 0 1 {name=l221 sig_type=std_logic lab=OP2}
C {lab_pin.sym} 340 2160 0 0 {name=l222 sig_type=std_logic lab=DP}
C {lab_pin.sym} 380 2190 0 1 {name=l223 sig_type=std_logic lab=WOFF}
C {lab_pin.sym} 380 2160 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {WOFF high once done and reset} 300 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2130 0 1 {name=l225 sig_type=std_logic lab=WOFF}
C {lab_pin.sym} 760 2160 0 0 {name=l226 sig_type=std_logic lab=RDF}
C {lab_pin.sym} 800 2190 0 1 {name=l227 sig_type=std_logic lab=OM}
C {lab_pin.sym} 800 2160 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {minimum stack} 720 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l229 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1180 2160 0 0 {name=l230 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1220 2190 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2160 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {minimum} 1140 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 2380 0 0 {name=MON3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 2350 0 1 {name=l233 sig_type=std_logic lab=OM}
C {lab_pin.sym} -920 2380 0 0 {name=l234 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 2410 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 2380 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {minimum} -960 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 2380 0 0 {name=MON4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 2350 0 1 {name=l237 sig_type=std_logic lab=OM}
C {lab_pin.sym} -500 2380 0 0 {name=l238 sig_type=std_logic lab=DP}
C {lab_pin.sym} -460 2410 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 2380 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {minimum} -540 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 2380 0 0 {name=MWP1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 2350 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 2380 0 0 {name=l242 sig_type=std_logic lab=WOFF}
C {lab_pin.sym} -40 2410 0 1 {name=l243 sig_type=std_logic lab=WM}
C {lab_pin.sym} -40 2380 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {NOR, TAPB drives 4u of pass PMOS} -120 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2380 0 0 {name=MWP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2350 0 1 {name=l245 sig_type=std_logic lab=WM}
C {lab_pin.sym} 340 2380 0 0 {name=l246 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 380 2410 0 1 {name=l247 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 380 2380 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {CLKS next to output} 300 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2380 0 0 {name=MWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2350 0 1 {name=l249 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 760 2380 0 0 {name=l250 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 800 2410 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2380 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {NOR pull-down} 720 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2380 0 0 {name=MWN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 1 {name=l253 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1180 2380 0 0 {name=l254 sig_type=std_logic lab=WOFF}
C {lab_pin.sym} 1220 2410 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2380 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1140 2425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2600 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2570 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2600 0 0 {name=l258 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -880 2630 0 1 {name=l259 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -880 2600 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {TAP} -960 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 2600 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 2570 0 1 {name=l261 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -500 2600 0 0 {name=l262 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -460 2630 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 2600 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {TAP} -540 2645 0 0 0.2 0.2 {}
T {Sense enable, SE = TAPB and not DONE} -900 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2980 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2950 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2980 0 0 {name=l266 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -880 3010 0 1 {name=l267 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -880 2980 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {NAND pull-up} -960 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 2980 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2950 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 2980 0 0 {name=l270 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -460 3010 0 1 {name=l271 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -460 2980 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {NAND pull-up, ends SE} -540 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 2980 0 0 {name=MSN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 2950 0 1 {name=l273 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -80 2980 0 0 {name=l274 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -40 3010 0 1 {name=l275 sig_type=std_logic lab=SEM}
C {lab_pin.sym} -40 2980 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {stack, SE early after TAPB} -120 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2980 0 0 {name=MSN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2950 0 1 {name=l277 sig_type=std_logic lab=SEM}
C {lab_pin.sym} 340 2980 0 0 {name=l278 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 380 3010 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2980 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {stack, SE early after TAPB} 300 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2980 0 0 {name=MEP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2950 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 2980 0 0 {name=l282 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 800 3010 0 1 {name=l283 sig_type=std_logic lab=SE}
C {lab_pin.sym} 800 2980 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {SE, tail and resets} 720 3025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2980 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2950 0 1 {name=l285 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1180 2980 0 0 {name=l286 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 1220 3010 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2980 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {SE} 1140 3025 0 0 0.2 0.2 {}
T {Precharge gating, PREG = PRE_N or (RDF and TAP and not DONE)} -900 3280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 3360 0 0 {name=MHP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 3330 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 3360 0 0 {name=l290 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} -880 3390 0 1 {name=l291 sig_type=std_logic lab=HP}
C {lab_pin.sym} -880 3360 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {AOI31 pull-up} -960 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 3360 0 0 {name=MHP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 3330 0 1 {name=l293 sig_type=std_logic lab=HP}
C {lab_pin.sym} -500 3360 0 0 {name=l294 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -460 3390 0 1 {name=l295 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} -460 3360 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {AOI31 pull-up} -540 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 3360 0 0 {name=MHP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 3330 0 1 {name=l297 sig_type=std_logic lab=HP}
C {lab_pin.sym} -80 3360 0 0 {name=l298 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -40 3390 0 1 {name=l299 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} -40 3360 0 1 {name=l300 sig_type=std_logic lab=VDD}
T {AOI31 pull-up} -120 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3360 0 0 {name=MHP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3330 0 1 {name=l301 sig_type=std_logic lab=HP}
C {lab_pin.sym} 340 3360 0 0 {name=l302 sig_type=std_logic lab=RDF}
C {lab_pin.sym} 380 3390 0 1 {name=l303 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} 380 3360 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {AOI31 pull-up} 300 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3360 0 0 {name=MHN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3330 0 1 {name=l305 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} 760 3360 0 0 {name=l306 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 800 3390 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3360 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {precharge off at once} 720 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3360 0 0 {name=MHN1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 1 {name=l309 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} 1180 3360 0 0 {name=l310 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1220 3390 0 1 {name=l311 sig_type=std_logic lab=HM1}
C {lab_pin.sym} 1220 3360 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {stack, 3x unit} 1140 3405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 3580 0 0 {name=MHN2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 3550 0 1 {name=l313 sig_type=std_logic lab=HM1}
C {lab_pin.sym} -920 3580 0 0 {name=l314 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -880 3610 0 1 {name=l315 sig_type=std_logic lab=HM2}
C {lab_pin.sym} -880 3580 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {stack, 3x unit} -960 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 3580 0 0 {name=MHN3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 3550 0 1 {name=l317 sig_type=std_logic lab=HM2}
C {lab_pin.sym} -500 3580 0 0 {name=l318 sig_type=std_logic lab=RDF}
C {lab_pin.sym} -460 3610 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 3580 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {stack, 3x unit} -540 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 3580 0 0 {name=MPGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 3550 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 3580 0 0 {name=l322 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} -40 3610 0 1 {name=l323 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -40 3580 0 1 {name=l324 sig_type=std_logic lab=VDD}
T {precharge off before the word line} -120 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3580 0 0 {name=MPGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3550 0 1 {name=l325 sig_type=std_logic lab=PREG}
C {lab_pin.sym} 340 3580 0 0 {name=l326 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} 380 3610 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 3580 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {precharge on after isolation} 300 3625 0 0 0.2 0.2 {}
