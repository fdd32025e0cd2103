# two corners and four benches, for tests/test_crossings.py
[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.98
temp = -40

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "convert"
deck = "benches/convert.sp"

[[bench]]
name = "recovery"
deck = "benches/recovery.sp"

[[spec]]
name = "bias_startup"
figure = "startup.ibias_ratio"
min = 0.95
max = 1.05

[[spec]]
name = "conversion"
figure = "convert.max_error_lsb"
max = 2
unit = "LSB"

[[spec]]
name = "function_tt"
figure = "convert.max_error_lsb"
max = 2
unit = "LSB"
corners = ["tt"]
reason = "typical corner only"
