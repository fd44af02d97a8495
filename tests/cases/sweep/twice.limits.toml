kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "tt"
process = "ss"
temp = -40

[[spec]]
name = "supply_current"
figure = "op.supply_current_na"
max = 50
