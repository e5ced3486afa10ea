* ishmarg_sa_slice, extracted by Magic
.subckt ishmarg_sa_slice RBL VREF TAP TAPB SE PREG DONE Q VDD VSS
X0 RBL PREG VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 VREF PREG VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 RBL TAPB inp VDD sg13_lv_pmos w=0.6u l=0.13u
X3 RBL TAP inp VSS sg13_lv_nmos w=0.3u l=0.13u
X4 outp SE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X5 VDD SE outn VDD sg13_lv_pmos w=0.3u l=0.13u
X6 outp outn VDD VDD sg13_lv_pmos w=2u l=0.2u
X7 VDD outp outn VDD sg13_lv_pmos
+ w=2u l=0.2u
X8 dn outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X9 dn outp VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X10 Q dn VDD VDD sg13_lv_pmos w=2u l=0.13u
X11 inp VSS cap_cmim w=4.5u l=6u
C0 outp VDD 0.4f
C1 outp VSS 1.1f
.ends
