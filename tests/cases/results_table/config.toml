include = "tests/cases/results_table/limits.toml"

[[spec]]
name = "ramp_trip_to_off"
figure = "ramp_timing.trip_to_off_ns"
max = 0.3
unit = "ns"
