[[spec]]
name = "inv_trise"
figure = "thesis_inv.trise_ns"
cell = "ev_inv_1"
unit = "ns"
