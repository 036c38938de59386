# No corner at all

[[spec]]
name = "kcco_min"
figure = "kcco.kcco_ghz_per_a"
min = 500
