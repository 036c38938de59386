# Two rows

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "vdd_shift"
figure = "supply.fshift_pct"
unit = "%"

[[spec]]
name = "ring_mismatch"
min = -3
max = 2.5
