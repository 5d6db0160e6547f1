include = "tests/cases/results_limits.toml"

[[spec]]
name = "offset"
figure = "bench.offset_mv"
max = 8
unit = "mV"
