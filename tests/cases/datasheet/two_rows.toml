# Datasheet table case: one measured row and one with no bench yet
[[spec]]
name = "period"
figure = "period.period_ns"
min = 75
max = 125
unit = "ns"

[[spec]]
name = "rate_fast"
figure = "system_fast.rate_mbps"
min = 9
max = 11
unit = "Mb/s"
