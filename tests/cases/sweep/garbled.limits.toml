kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "supply_current"
figure = "op.supply_current_na"
max 50
unit = "nA"
