# Space beside wide metal
# Run as: klayout -b -rd gds=FILE -rd rules=FILE -r layout/wide_space.drc
# where rules is the table of values of the kit's KLayout deck.

# The kit's deck measures rule Mn.e (Metal(n) lines closer than 0.24 um
# where one is wider than 0.39 um over a run of more than 1 um) from each
# line to the wide part of its own layer. In that form KLayout 0.30.8
# reports a narrow line beside a wide one but not two wide lines, so this
# check stands in for the rule on Metal1 to Metal5.

require "json"

# Read the inputs
raise "wide_space: no GDS given (-rd gds=FILE)" unless $gds
raise "wide_space: no GDS at #{$gds}" unless File.file?($gds)
raise "wide_space: no rule table given (-rd rules=FILE)" unless $rules
raise "wide_space: no rule table at #{$rules}" unless File.file?($rules)

rules = JSON.parse(File.read($rules)).fetch("drc_rules")
space = rules.fetch("Mn_e").to_f
wide = rules.fetch("Mn_e_w").to_f
run = rules.fetch("Mn_e_cr").to_f

source($gds)
flat
unit = dbu

# Check each metal, drawing purpose
# Rule Mn.f, beside lines wider than 10 um, cannot apply in a 6 um slice.
metals = { "Metal1" => 8, "Metal2" => 10, "Metal3" => 30, "Metal4" => 50, "Metal5" => 67 }
found = 0
metals.each do |name, number|
  metal = input(number, 0)
  wide_part = metal.sized(-wide / 2.0).sized(wide / 2.0)
  # A run of more than 1 um is 1.001 um or more on the 1 nm grid.
  close = metal.space(space.um, projection_limits((run + 0.001).um, nil))
  beside_wide = close.polygons.interacting(wide_part)
  count = beside_wide.data.size
  puts "wide_space: #{name}: #{count} pairs closer than #{space} um beside a line wider than #{wide} um over more than #{run} um"
  beside_wide.data.each do |marker|
    box = marker.bbox
    puts format("wide_space:   %s between (%.3f, %.3f) and (%.3f, %.3f)", name,
                box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)
  end
  found += count
end

# Fail on any pair
raise "wide_space: #{found} pairs break rule Mn.e" if found > 0
puts "wide_space: no pair breaks rule Mn.e"
