# Datasheet test rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.08
temp = 105

[[spec]]
name = "read_margin"
figure = "read_margin.margin_mv"
min = 30
unit = "mV"
about = "Read margin, worst-leakage column"

[[spec]]
name = "access_time"
figure = "access.tcq_ns"
max = 6
unit = "ns"
corners = ["ss_cold"]
about = "Clock-to-data read access"

[[spec]]
name = "standby_leakage"
figure = "standby.idd_na"
max = 300
unit = "nA"
corners = ["tt"]
about = "Standby supply current of the whole macro"

[[spec]]
name = "read_energy"
figure = "energy.read_pj"
max = 4
unit = "pJ"
corners = ["tt"]
about = "Read energy per access at 100 MHz"

[[spec]]
name = "input_hold"
figure = "timing.errors"
max = 0
unit = "bits"
about = "Bits read back wrong with every input valid only from 1.0 ns before to 0.3 ns after the rising edge"

[[spec]]
name = "longest_high_read"
figure = "long_high.errors"
max = 0
unit = "bits"
corners = ["ff_hot"]
at = {temp = [-40, 105]}
about = "Reads of a 1 and a 0 with CLK held high for the stated longest time"

[[spec]]
name = "sense_pulses_read1"
figure = "read_margin.se_pulses_read1"
min = 1
max = 1
about = "SE pulses in the measured read of 1"

[[spec]]
name = "hold_snm_mean_tt"
figure = "hold_snm.snm_mv"
samples = 40
statistic = "mean"
corners = ["tt"]
at = {vdd = 1.08, temp = 105}
stretch = true
unit = "mV"
about = "Hold SNM mean, tt process, 1.08 V, 105 C"

[[spec]]
name = "hold_snm_sigma_tt"
figure = "hold_snm.snm_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]
at = {vdd = 1.08, temp = 105}
stretch = true
unit = "mV"
about = "Hold SNM sigma, tt process, 1.08 V, 105 C"

[[goal]]
figure = "hold_snm_6sigma_tt"
value = "spec.hold_snm_mean_tt - 6 * spec.hold_snm_sigma_tt"
min = 100

[[spec]]
name = "model_agreement"
figure = "model.margin_error_pct"
max = 15
unit = "%"
about = "Model read margin against the extracted column"
