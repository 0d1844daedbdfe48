[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "inv_vil"
figure = "thesis_inv.vil"
cell = "ev_inv_1"
min = 0.40
max = 0.55

[[spec]]
name = "inv_vih_goal"
figure = "thesis_inv.vih"
cell = "ev_inv_1"
max = 0.58
stretch = true
