# Error-budget model parameters for the datasheet tests, in the structure that
# `python -m ishmarg.model collect` writes. The points are ideal columns, the slow one
# with a wide offset so that its failure probability is visible.

[point.ss_m40C]
process = "ss"
temp = -40.0
vdd = 1.08
supply_min = 1.0
supply_max = 1.4
offset_systematic_mv = 6.0
offset_sigma_mv = 25.0
noise_mv = 0.4
column_margin_mv = 90.0
run = "tests, slow cold column"
fit_supply_v = [1.0, 1.4]

[point.ss_m40C.fits]

[point.ss_m40C.fits.read0]
k = 1.2500000000000002e-05
vt = 0.4
alpha = 1.0
knee = 1e-06
lam = 0.0

[point.ss_m40C.fits.replica_on]
k = 1.2500000000000002e-05
vt = 0.4
alpha = 1.0
knee = 1e-06
lam = 0.0

[point.ss_m40C.fits.leak0]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.ss_m40C.fits.read1]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.ss_m40C.fits.replica_off]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.ss_m40C.fits.replica1_on]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.ss_m40C.window]
read1_s = [5e-09, 5e-09]
read0_s = [5e-09, 5e-09]

[point.ss_m40C.capacitance]
drop_v = [0.0, 0.4, 0.8]
rbl_f = [[1.5e-13, 1.5e-13, 1.5e-13], [1.5e-13, 1.5e-13, 1.5e-13]]
vref_f = [[2.1e-12, 2.1e-12, 2.1e-12], [2.1e-12, 2.1e-12, 2.1e-12]]

[point.ss_m40C.lag]
rbl_s = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
vref_s = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]

[point.ss_m40C.kick]
read1_mv = 0.0
read0_mv = 0.0

[point.ss_m40C.restore]
swing_mv = [300.0, 300.0]
rbl_mv = [0.0, 0.0]
input_mv = [0.0, 0.0]

[point.tt_27C]
process = "tt"
temp = 27.0
vdd = 1.2
supply_min = 0.9
supply_max = 1.4
offset_systematic_mv = 4.0
offset_sigma_mv = 5.0
noise_mv = 0.3
column_margin_mv = 210.0
run = "tests, typical column"
fit_supply_v = [0.9, 1.4]

[point.tt_27C.fits]

[point.tt_27C.fits.read0]
k = 1.2500000000000002e-05
vt = 0.4
alpha = 1.0
knee = 1e-06
lam = 0.0

[point.tt_27C.fits.replica_on]
k = 1.2500000000000002e-05
vt = 0.4
alpha = 1.0
knee = 1e-06
lam = 0.0

[point.tt_27C.fits.leak0]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.tt_27C.fits.read1]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.tt_27C.fits.replica_off]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.tt_27C.fits.replica1_on]
i0 = 1e-40
eta = 0.0
gamma = 0.0
vthermal = 0.03

[point.tt_27C.window]
read1_s = [5e-09, 5e-09]
read0_s = [5e-09, 5e-09]

[point.tt_27C.capacitance]
drop_v = [0.0, 0.4, 0.8]
rbl_f = [[1e-13, 1e-13, 1e-13], [1e-13, 1e-13, 1e-13]]
vref_f = [[1.4e-12, 1.4e-12, 1.4e-12], [1.4e-12, 1.4e-12, 1.4e-12]]

[point.tt_27C.lag]
rbl_s = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
vref_s = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]

[point.tt_27C.kick]
read1_mv = 0.0
read0_mv = 0.0

[point.tt_27C.restore]
swing_mv = [300.0, 300.0]
rbl_mv = [1.0, 0.0]
input_mv = [4.0, 0.0]
