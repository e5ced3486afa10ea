v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -520 0 0 {name=p1 lab=PL}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=PH}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=WLE_RD}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=WLE_WR}
C {opin.sym} -300 -360 0 0 {name=p5 lab=RWL}
C {opin.sym} -300 -320 0 0 {name=p6 lab=WWL}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNRA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=RN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WLE_RD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SR1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {3 in series: 3x unit} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNRB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=SR1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PH}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNRC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=PL}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPRA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=WLE_RD}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=RN}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {parallel: one pulls up} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPRB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=PH}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=RN}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPRC l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l22 sig_type=std_logic lab=PL}
C {lab_pin.sym} 320 250 0 1 {name=l23 sig_type=std_logic lab=RN}
C {lab_pin.sym} 320 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l25 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 580 220 0 0 {name=l26 sig_type=std_logic lab=RN}
C {lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {RWL: 17+ read stacks, 19 fF wire} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MPR l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 220 0 0 {name=l30 sig_type=std_logic lab=RN}
C {lab_pin.sym} 920 250 0 1 {name=l31 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 920 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNWA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=WN}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=WLE_WR}
C {lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {3 in series: 3x unit} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MNWB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l37 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 280 440 0 0 {name=l38 sig_type=std_logic lab=PH}
C {lab_pin.sym} 320 470 0 1 {name=l39 sig_type=std_logic lab=SW2}
C {lab_pin.sym} 320 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MNWC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=SW2}
C {lab_pin.sym} 580 440 0 0 {name=l42 sig_type=std_logic lab=PL}
C {lab_pin.sym} 620 470 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MPWA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 440 0 0 {name=l46 sig_type=std_logic lab=WLE_WR}
C {lab_pin.sym} 920 470 0 1 {name=l47 sig_type=std_logic lab=WN}
C {lab_pin.sym} 920 440 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {parallel: one pulls up} 840 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPWB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=PH}
C {lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=WN}
C {lab_pin.sym} 20 660 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MPWC l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 660 0 0 {name=l54 sig_type=std_logic lab=PL}
C {lab_pin.sym} 320 690 0 1 {name=l55 sig_type=std_logic lab=WN}
C {lab_pin.sym} 320 660 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNW l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l57 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 580 660 0 0 {name=l58 sig_type=std_logic lab=WN}
C {lab_pin.sym} 620 690 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 660 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {WWL: 32 pass gates, 19 fF wire} 540 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MPW l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 660 0 0 {name=l62 sig_type=std_logic lab=WN}
C {lab_pin.sym} 920 690 0 1 {name=l63 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 920 660 0 1 {name=l64 sig_type=std_logic lab=VDD}
