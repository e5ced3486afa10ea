v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=RWL}
C {iopin.sym} -300 -320 0 0 {name=p2 lab=RBL}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPDL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {dummy, tied to the stored state} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MPDR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPUL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {dummy, tied to the stored state} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPUR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MPGL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {dummy, tied to the stored state} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MPGR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MRA l=2.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 580 220 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {read access: 2.2 um holds VREF above 0.6 V after 12 ns high at ff, 1.32 V, -40 C} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MRS l=2.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 220 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {read stack: matches RA} 840 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MKR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 470 0 1 {name=l35 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {keeper: holds X against RS leakage} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MKD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l37 sig_type=std_logic lab=K}
C {lab_pin.sym} 280 440 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 470 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 440 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {keeper: minimum} 240 485 0 0 0.2 0.2 {}
