* Q outputs for the read-back checker tests
* Rising edges at 10 ns to 50 ns. Q settles 1 ns after each edge.
.param vdd=1.2

VQ0 q0 0 PWL(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ1 q1 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ2 q2 0 PWL(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0)
VQ3 q3 0 PWL(0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ4 q4 0 PWL(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0)
VQ5 q5 0 PWL(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0)
VQ6 q6 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ7 q7 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ8 q8 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ9 q9 0 PWL(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0)
VQ10 q10 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ11 q11 0 PWL(0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ12 q12 0 PWL(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0)
VQ13 q13 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ14 q14 0 PWL(0 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
VQ15 q15 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 60n
wrdata clean.waves v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
