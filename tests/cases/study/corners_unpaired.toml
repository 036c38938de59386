# A corner whose resistors and capacitors differ

[[corner]]
name = "odd"
process = "ss"
vdd = 1.1
temp = -40
res = "high"
cap = "low"
