[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "inv_vth"
figure = "thesis_inv.vth"
cell = "ev_inv_1"
min = 0.40
max = 0.60

[[spec]]
name = "inv_vth_narrow"
figure = "thesis_inv.vth"
cell = "ev_inv_1"
min = 0.45
max = 0.55
