v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ishmarg sense timer} -1200 -1160 0 0 0.5 0.5 {}
C {ipin.sym} -1200 -1000 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1200 -960 0 0 {name=p2 lab=RDF}
C {ipin.sym} -1200 -920 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -1200 -880 0 0 {name=p4 lab=DONE}
C {opin.sym} -1200 -840 0 0 {name=p5 lab=TAP}
C {opin.sym} -1200 -800 0 0 {name=p6 lab=TAPB}
C {opin.sym} -1200 -760 0 0 {name=p7 lab=SE}
C {opin.sym} -1200 -720 0 0 {name=p8 lab=PREG}
C {iopin.sym} -1200 -680 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1200 -640 0 0 {name=p10 lab=VSS}
T {Completion detector, DN = not DONE against a weak load, SET = not DN} -900 -780 0 0 0.3 0.3 {}
T {MXP draws current only while DONE is high, which ends once the slices reset.} -900 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -660 0 0 {name=MXP l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -690 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 -660 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -630 0 1 {name=l3 sig_type=std_logic lab=DN}
C {lab_pin.sym} -880 -660 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {weak load, trip rises with the PMOS corner} -960 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -660 0 0 {name=MXN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -690 0 1 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} -500 -660 0 0 {name=l6 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -460 -630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {trips at 0.54 to 0.78 V over the corners} -540 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -660 0 0 {name=MYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -690 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -660 0 0 {name=l10 sig_type=std_logic lab=DN}
C {lab_pin.sym} -40 -630 0 1 {name=l11 sig_type=std_logic lab=SET}
C {lab_pin.sym} -40 -660 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {squares the slow DONE edge} -120 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -660 0 0 {name=MYN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -690 0 1 {name=l13 sig_type=std_logic lab=SET}
C {lab_pin.sym} 340 -660 0 0 {name=l14 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -630 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -660 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum} 300 -615 0 0 0.2 0.2 {}
T {State bit, BIT = not (CLK or BITB), BITB = not (SET or BIT)} -900 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -280 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -310 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 -280 0 0 {name=l18 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -880 -250 0 1 {name=l19 sig_type=std_logic lab=BM1}
C {lab_pin.sym} -880 -280 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {minimum, static} -960 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -280 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -310 0 1 {name=l21 sig_type=std_logic lab=BM1}
C {lab_pin.sym} -500 -280 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -460 -250 0 1 {name=l23 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -460 -280 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum, static} -540 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -280 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -310 0 1 {name=l25 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -80 -280 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -40 -250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -280 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {clears while CLK is high} -120 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -280 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -310 0 1 {name=l29 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 340 -280 0 0 {name=l30 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 380 -250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -280 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum} 300 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -280 0 0 {name=MDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -280 0 0 {name=l34 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 800 -250 0 1 {name=l35 sig_type=std_logic lab=BM2}
C {lab_pin.sym} 800 -280 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {minimum, static} 720 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -280 0 0 {name=MDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l37 sig_type=std_logic lab=BM2}
C {lab_pin.sym} 1180 -280 0 0 {name=l38 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1220 -250 0 1 {name=l39 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 1220 -280 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {minimum, static} 1140 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -60 0 0 {name=MDN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -90 0 1 {name=l41 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -920 -60 0 0 {name=l42 sig_type=std_logic lab=SET}
C {lab_pin.sym} -880 -30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -60 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sets fast into the SEB stack} -960 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -60 0 0 {name=MDN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -90 0 1 {name=l45 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -500 -60 0 0 {name=l46 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -460 -30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 -60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum} -540 -15 0 0 0.2 0.2 {}
T {Enable, ENB = not (RDF and BITB)} -900 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 320 0 0 {name=MEP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 290 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 320 0 0 {name=l50 sig_type=std_logic lab=RDF}
C {lab_pin.sym} -880 350 0 1 {name=l51 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -880 320 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {minimum, settles in the high phase} -960 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 320 0 0 {name=MEP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 290 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 320 0 0 {name=l54 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -460 350 0 1 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -460 320 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {ends the window} -540 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 320 0 0 {name=MEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 290 0 1 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -80 320 0 0 {name=l58 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -40 350 0 1 {name=l59 sig_type=std_logic lab=ENM}
C {lab_pin.sym} -40 320 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum stack} -120 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l61 sig_type=std_logic lab=ENM}
C {lab_pin.sym} 340 320 0 0 {name=l62 sig_type=std_logic lab=RDF}
C {lab_pin.sym} 380 350 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 320 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum stack} 300 365 0 0 0.2 0.2 {}
T {Window, W = not (CLK or ENB)} -900 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 700 0 0 {name=MWP1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 670 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 700 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -880 730 0 1 {name=l67 sig_type=std_logic lab=WM}
C {lab_pin.sym} -880 700 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {stack, W rises on the falling edge} -960 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 700 0 0 {name=MWP2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 670 0 1 {name=l69 sig_type=std_logic lab=WM}
C {lab_pin.sym} -500 700 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -460 730 0 1 {name=l71 sig_type=std_logic lab=W}
C {lab_pin.sym} -460 700 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {CLK next to the output} -540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 700 0 0 {name=MWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 670 0 1 {name=l73 sig_type=std_logic lab=W}
C {lab_pin.sym} -80 700 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -40 730 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 700 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {backstop, not timed} -120 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 700 0 0 {name=MWN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l77 sig_type=std_logic lab=W}
C {lab_pin.sym} 340 700 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 730 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 700 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {ends the window} 300 745 0 0 0.2 0.2 {}
T {Sense enable drivers, SE = W and BITB} -900 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1080 0 0 {name=MSBP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1050 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1080 0 0 {name=l82 sig_type=std_logic lab=W}
C {lab_pin.sym} -880 1110 0 1 {name=l83 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -880 1080 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {ends SE as CLK rises} -960 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1080 0 0 {name=MSBP2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1050 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 1080 0 0 {name=l86 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -460 1110 0 1 {name=l87 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -460 1080 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {ends SE as the bit sets, skips W} -540 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1080 0 0 {name=MSBN1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1050 0 1 {name=l89 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -80 1080 0 0 {name=l90 sig_type=std_logic lab=W}
C {lab_pin.sym} -40 1110 0 1 {name=l91 sig_type=std_logic lab=SBM}
C {lab_pin.sym} -40 1080 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {stack, SEB falls fast} -120 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1080 0 0 {name=MSBN2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1050 0 1 {name=l93 sig_type=std_logic lab=SBM}
C {lab_pin.sym} 340 1080 0 0 {name=l94 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 380 1110 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1080 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {stack, BITB static at the falling edge} 300 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1080 0 0 {name=MSEP l=0.13u w=10u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1050 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1080 0 0 {name=l98 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 800 1110 0 1 {name=l99 sig_type=std_logic lab=SE}
C {lab_pin.sym} 800 1080 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {SE line, 0.26 ns from CLK at ss_cold} 720 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=MSEN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 1 {name=l101 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1180 1080 0 0 {name=l102 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 1220 1110 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1080 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {window end at 0.9 V} 1140 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1300 0 0 {name=MSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1270 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1300 0 0 {name=l106 sig_type=std_logic lab=SE}
C {lab_pin.sym} -880 1330 0 1 {name=l107 sig_type=std_logic lab=SEI}
C {lab_pin.sym} -880 1300 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {SE copy for TAPB} -960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1300 0 0 {name=MSIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1270 0 1 {name=l109 sig_type=std_logic lab=SEI}
C {lab_pin.sym} -500 1300 0 0 {name=l110 sig_type=std_logic lab=SE}
C {lab_pin.sym} -460 1330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {minimum} -540 1345 0 0 0.2 0.2 {}
T {Isolation drivers, TAP = not (W or SE), TAPB = not (SEB and SEI)} -900 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1680 0 0 {name=MTP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 1650 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 1680 0 0 {name=l114 sig_type=std_logic lab=W}
C {lab_pin.sym} -880 1710 0 1 {name=l115 sig_type=std_logic lab=TM}
C {lab_pin.sym} -880 1680 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {stack, closing not timed} -960 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 1680 0 0 {name=MTP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 1650 0 1 {name=l117 sig_type=std_logic lab=TM}
C {lab_pin.sym} -500 1680 0 0 {name=l118 sig_type=std_logic lab=SE}
C {lab_pin.sym} -460 1710 0 1 {name=l119 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -460 1680 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {TAP closes only after SE falls} -540 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1680 0 0 {name=MTN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1650 0 1 {name=l121 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -80 1680 0 0 {name=l122 sig_type=std_logic lab=W}
C {lab_pin.sym} -40 1710 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 1680 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {TAP line, 43 fF, opens fast} -120 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1680 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1650 0 1 {name=l125 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 340 1680 0 0 {name=l126 sig_type=std_logic lab=SE}
C {lab_pin.sym} 380 1710 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1680 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {holds TAP low while SE falls} 300 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1680 0 0 {name=MIP1 l=0.13u w=14u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1680 0 0 {name=l130 sig_type=std_logic lab=SEB}
C {lab_pin.sym} 800 1710 0 1 {name=l131 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 800 1680 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {TAPB line, gates the slices' tails, as strong as SE} 720 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1680 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1680 0 0 {name=l134 sig_type=std_logic lab=SEI}
C {lab_pin.sym} 1220 1710 0 1 {name=l135 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1220 1680 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {minimum} 1140 1725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1900 0 0 {name=MIN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 1870 0 1 {name=l137 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} -920 1900 0 0 {name=l138 sig_type=std_logic lab=SEI}
C {lab_pin.sym} -880 1930 0 1 {name=l139 sig_type=std_logic lab=IM}
C {lab_pin.sym} -880 1900 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {closes after SE falls} -960 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1900 0 0 {name=MIN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 1870 0 1 {name=l141 sig_type=std_logic lab=IM}
C {lab_pin.sym} -500 1900 0 0 {name=l142 sig_type=std_logic lab=SEB}
C {lab_pin.sym} -460 1930 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 1900 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {stack} -540 1945 0 0 0.2 0.2 {}
T {Precharge gate, PREG = PRE_N or HOLD, HOLD = not (ENB or SE)} -900 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2280 0 0 {name=MHP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2250 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2280 0 0 {name=l146 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -880 2310 0 1 {name=l147 sig_type=std_logic lab=HM}
C {lab_pin.sym} -880 2280 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {minimum stack} -960 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 2280 0 0 {name=MHP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2250 0 1 {name=l149 sig_type=std_logic lab=HM}
C {lab_pin.sym} -500 2280 0 0 {name=l150 sig_type=std_logic lab=SE}
C {lab_pin.sym} -460 2310 0 1 {name=l151 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -460 2280 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {minimum stack} -540 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 2280 0 0 {name=MHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 2250 0 1 {name=l153 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -80 2280 0 0 {name=l154 sig_type=std_logic lab=SE}
C {lab_pin.sym} -40 2310 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 2280 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {precharge on soon after SE} -120 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2280 0 0 {name=MHN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2250 0 1 {name=l157 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 340 2280 0 0 {name=l158 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 2310 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2280 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {minimum} 300 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2280 0 0 {name=MGP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2250 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 2280 0 0 {name=l162 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 800 2310 0 1 {name=l163 sig_type=std_logic lab=GM}
C {lab_pin.sym} 800 2280 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {stack} 720 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2280 0 0 {name=MGP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2250 0 1 {name=l165 sig_type=std_logic lab=GM}
C {lab_pin.sym} 1180 2280 0 0 {name=l166 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 2310 0 1 {name=l167 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} 1220 2280 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {HOLD falls last in a read} 1140 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 2500 0 0 {name=MGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 2470 0 1 {name=l169 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} -920 2500 0 0 {name=l170 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} -880 2530 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 2500 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {precharge off early} -960 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 2500 0 0 {name=MGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 2470 0 1 {name=l173 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} -500 2500 0 0 {name=l174 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -460 2530 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 2500 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {minimum} -540 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 2500 0 0 {name=MPGP l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 2470 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 2500 0 0 {name=l178 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} -40 2530 0 1 {name=l179 sig_type=std_logic lab=PREG}
C {lab_pin.sym} -40 2500 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {PREG line, 67 fF, off before the word line} -120 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2500 0 0 {name=MPGN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2470 0 1 {name=l181 sig_type=std_logic lab=PREG}
C {lab_pin.sym} 340 2500 0 0 {name=l182 sig_type=std_logic lab=PREGB}
C {lab_pin.sym} 380 2530 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2500 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {precharge on, not timed} 300 2545 0 0 0.2 0.2 {}
T {DONE pull-up, mirrored from a replica slice pair while SE is high and the bit is clear} -900 2800 0 0 0.3 0.3 {}
T {The latched BITB cuts the pull-up. A cut by SET or DN let DONE hover at the trip while one slice held it low.} -900 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 2920 0 0 {name=MRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 2890 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 2920 0 0 {name=l186 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -880 2950 0 1 {name=l187 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -880 2920 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {mirror diode} -960 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 2920 0 0 {name=MRS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 2890 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 2920 0 0 {name=l190 sig_type=std_logic lab=SE}
C {lab_pin.sym} -460 2950 0 1 {name=l191 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -460 2920 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {pull-up off outside the window} -540 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 2920 0 0 {name=MRS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 2890 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 2920 0 0 {name=l194 sig_type=std_logic lab=BITB}
C {lab_pin.sym} -40 2950 0 1 {name=l195 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -40 2920 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {pull-up off once the bit sets} -120 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2920 0 0 {name=MRN1 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2890 0 1 {name=l197 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 340 2920 0 0 {name=l198 sig_type=std_logic lab=SE}
C {lab_pin.sym} 380 2950 0 1 {name=l199 sig_type=std_logic lab=RM}
C {lab_pin.sym} 380 2920 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {replica pair, long for little current} 300 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2920 0 0 {name=MRN2 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2890 0 1 {name=l201 sig_type=std_logic lab=RM}
C {lab_pin.sym} 760 2920 0 0 {name=l202 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 800 2950 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2920 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {replica pair, long for little current} 720 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2920 0 0 {name=MPU l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2920 0 0 {name=l206 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1220 2950 0 1 {name=l207 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1220 2920 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {one undecided slice holds DONE below the trip} 1140 2965 0 0 0.2 0.2 {}
