[[spec]]
name = "penalty"
figure = "bench.penalty_pct"
max = 20
corners = ["tt", "ss"]

[[spec]]
name = "everywhere"
figure = "bench.level"
min = 0.9

[[spec]]
name = "text_max"
figure = "bench.other"
max = "20"
