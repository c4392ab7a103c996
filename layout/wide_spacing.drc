# Wide-metal spacing of the design rules (M1.e, M1.f, Mn.e, Mn.f): a line beside a wide line, over a
# long parallel run, keeps the larger space. Both lines may be wide. The kit's deck checks these
# with each metal against its own wide part, where a line's own edge shields it, so it misses two
# wide lines side by side; this check is transparent.
#
#   klayout -b -r layout/wide_spacing.drc -rd gds=GDS -rd report=LYRDB
# Prints one line per rule with its count of gaps; ends with an error if any gap is found.

source($gds)
report("wide-metal spacing", $report)
deep

# layer, rule, wide above (um), space (um), parallel run above (um)
RULES = [
  [[8, 0], "M1.e", 0.3, 0.22, 1.0], [[8, 0], "M1.f", 10.0, 0.6, 10.0],
  [[10, 0], "M2.e", 0.39, 0.24, 1.0], [[10, 0], "M2.f", 10.0, 0.6, 10.0],
  [[30, 0], "M3.e", 0.39, 0.24, 1.0], [[30, 0], "M3.f", 10.0, 0.6, 10.0],
  [[50, 0], "M4.e", 0.39, 0.24, 1.0], [[50, 0], "M4.f", 10.0, 0.6, 10.0],
  [[67, 0], "M5.e", 0.39, 0.24, 1.0], [[67, 0], "M5.f", 10.0, 0.6, 10.0],
]

total = 0
RULES.each do |layer, rule, wide, space, run|
  metal = input(*layer).merged
  # lines wider than the limit: what survives shrinking by half of it
  wide_part = metal.sized(-(wide / 2).um).sized((wide / 2).um) & metal
  pairs = metal.sep(wide_part, space.um, projection, projection_limits((run + 0.001).um, nil), transparent)
  # a gap between two wide lines is found from both sides: one marker per gap
  gaps = pairs.polygons.merged
  gaps.output(rule, "#{rule}: space under #{space} um beside a line wider than #{wide} um over more than #{run} um")
  puts "#{rule}: #{gaps.count}"
  total += gaps.count
end

raise "wide-metal spacing: #{total} gaps" if total > 0
