include = "tests/cases/results.limits.toml"

[[spec]]
name = "offset"
figure = "bench.offset_mv"
max = 8
unit = "mV"
