v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=WD}
C {opin.sym} -300 -360 0 0 {name=p2 lab=WBL}
C {opin.sym} -300 -320 0 0 {name=p3 lab=WBLB}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {16 pass-gate junctions and 12 fF of wire} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=WD}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2x for PMOS mobility} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 220 0 0 {name=l10 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same load as WBLB} -60 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 220 0 0 {name=l14 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 320 250 0 1 {name=l15 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 320 220 0 1 {name=l16 sig_type=std_logic lab=VDD}
