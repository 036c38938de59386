# Two rows

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "vdd_shift"
figure = "supply.fshift_pct"
max = 3
unit = "%"

[[spec]]
name = "ring_mismatch"
min = -3
max = 2.5
