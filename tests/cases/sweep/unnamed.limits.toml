kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
figure = "op.supply_current_na"
max = 50

[[spec]]
name = "reference_current"
figure = "op.iref_na"
min = 0.7
