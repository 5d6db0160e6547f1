[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 5
unit = "ns"

[[spec]]
name = "level"
figure = "bench.level"
min = 1.7

[[spec]]
name = "weight"
figure = "bench.weight"
min = 0.15
max = 0.25
