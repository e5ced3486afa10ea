# Datasheet test configuration of the drawn slice
name = "ishmarg_sa_slice"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "sa_offset"
figure = "sa_offset.offset_mv"
max = 5
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt"]
about = "Sense-amplifier input offset sigma, untrimmed, extracted slice"
