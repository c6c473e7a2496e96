# GR.2: the inner ntap band of inv_2 10 nm narrower than the ring width for 1 um
base = "inv_2"

[[cut]]
layer = "Activ"
box   = [0.70, 2.73, 1.70, 2.80]

[expect]
gr1 = 0
gr2 = 1
gr3 = 0
