[[corner]]
name = "a"
process = "tt"
vdd = 1.2
temp = 27
params = {vref_target = 0.535}

[[corner]]
name = "b"
process = "ss"
vdd = 1.0
temp = -40
params = {vref_target = 0.54}

[[spec]]
name = "x"
figure = "op.iref_na"
max = 1
